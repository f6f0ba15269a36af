hawburstclock burst: trim in tester mode at 1.2 V and 27 C, then three strobes 1 us apart at the corner
* The whole circuit on transistors (benches/top_fixture.inc). First the trim search
* (benches/trim_search.inc) runs the ring free in tester mode at 1.2 V and 27 C and picks the
* code nearest 160 MHz on ph1. Then, with that code held, the corner's supply and temperature
* are restored and three strobes fall 1 us apart (a 1 MHz strobe rate). benches/burst_measure.py
* reads the waveforms and prints the figures of each burst; the average supply current over one
* whole strobe period (second strobe to third) is measured here.
* Every transient starts with init asserted and the ring at rest (en = 0 at the operating point).
.include benches/top_fixture.inc

.control
* The corner's supply and temperature, kept for the second part.
let vcorner = @vsup[dc]
set tcorner = $temp
* ---- Trim: tester mode at 1.2 V and 27 C, no strobe.
alterparam ttest_on = 10n
reset
alter vsup dc = 1.2
alter vio dc = 1.2
option temp = 27
set trim_node = ph1
set trim_vhigh = 1.2
set trim_tstep = 100p
set trim_tstop = 56n
set trim_from = 18n
.include benches/trim_search.inc
echo trim code $&trim_code at $&trim_fmhz MHz
* ---- Bursts at the corner, the code held: strobes at 50 ns, 1.05 us and 2.05 us.
alterparam ttest_on = 1
alterparam ts1 = 50n
alterparam ts2 = 1.05u
alterparam ts3 = 2.05u
reset
alter vsup dc = $&vcorner
alter vio dc = $&vcorner
option temp = $tcorner
.include benches/hold_code.inc
tran 100p 3.05u 0 1n
let iavg = 1
meas tran iavg avg i(vsup) from=1.05u to=2.05u
if iavg >= 0
  echo Error: the supply current was not measured
end
let iavg_ua = -iavg * 1e6
print iavg_ua
let code = trim_code
print code
set wr_singlescale
set wr_vecnames
wrdata burst.dat v(strobe) v(ph1) v(ph2) v(vsrc)
.endc
.end
