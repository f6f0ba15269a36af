hawburstclock burst: trim in tester mode at 1.2 V and 27 C, then three strobes 1 us apart at the corner
* The whole circuit on transistors (benches/top_fixture.inc). First the trim search
* (benches/trim_search.inc) runs the ring free in tester mode at 1.2 V and 27 C, each transient
* from the operating point with init asserted and the ring at rest, and picks the code nearest
* 160 MHz on ph1. Then, with that code held, the circuit powers up at the corner's supply and
* temperature (benches/power_up.inc: init held to 2 us) and three strobes fall 1 us apart, at
* 2.5, 3.5 and 4.5 us (a 1 MHz strobe rate). benches/burst_measure.py reads the waveforms and
* prints the figures of each burst; the average supply current over one whole strobe period
* (second strobe to third) is measured here.
.include benches/top_fixture.inc

.control
set tcorner = $temp
* ---- Trim: tester mode at 1.2 V and 27 C, no strobe (the code is left held).
.include benches/trim_tester_mode.inc
* ---- Bursts at the corner from power-up, the code held.
.include benches/power_up.inc
alterparam ttest_on = 1
alterparam ts1 = 2.5u
alterparam ts2 = 3.5u
alterparam ts3 = 4.5u
reset
option temp = $tcorner
.include benches/hold_code.inc
tran 100p 5.5u 0 1n uic
let iavg = 1
meas tran iavg avg i(vsup) from=3.5u to=4.5u
if iavg >= 0
  echo Error: the supply current was not measured
  quit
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
