hawburstclock burst_close: strobes 260 ns apart, one inside a burst, one in the drain
* The whole circuit on transistors (benches/top_fixture.inc), trimmed in tester mode at 1.2 V
* and 27 C as in the burst bench, then at the corner:
*   1. one strobe, to measure when the burst's last ph2 pulse rises (d after its strobe);
*   2. strobes (each low for 40 ns) at 50 ns (burst A), 150 ns (inside A: ignored), 310 ns (260 ns after the first:
*      burst B at full latency) and 310 ns + d + 1 ns (in B's drain: burst C, which may start up
*      to seven stage delays late).
* benches/burst_measure.py judges bursts A, B and C; C's latency is printed as latency_late_ns.
.include benches/top_fixture.inc

.control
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
* ---- 1. One strobe at the corner: when does the last ph2 pulse rise?
alterparam ttest_on = 1
alterparam ts1 = 50n
alterparam tlow = 40n
reset
alter vsup dc = $&vcorner
alter vio dc = $&vcorner
option temp = $tcorner
.include benches/hold_code.inc
tran 100p 340n 0 1n
let vhalf = vcorner / 2
let tlast = -1
meas tran tlast when v(ph2)=$&vhalf rise=last
if tlast < 60e-9
  echo Error: no burst after a single strobe
end
let ts4v = 310e-9 + tlast - 50e-9 + 1e-9
* ---- 2. The close strobes.
alterparam ts2 = 150n
alterparam ts3 = 310n
alterparam ts4 = $&ts4v
let tend = ts4v + 300e-9
reset
alter vsup dc = $&vcorner
alter vio dc = $&vcorner
option temp = $tcorner
.include benches/hold_code.inc
tran 100p $&tend 0 1n
set wr_singlescale
set wr_vecnames
wrdata burst_close.dat v(strobe) v(ph1) v(ph2) v(vsrc)
.endc
.end
