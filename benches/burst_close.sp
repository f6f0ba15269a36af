hawburstclock burst_close: strobes 260 ns apart, one inside a burst, one in the drain
* The whole circuit on transistors (benches/top_fixture.inc), trimmed in tester mode at 1.2 V
* and 27 C as in the burst bench, then at the corner, each run from power-up
* (benches/power_up.inc: init held to 2 us):
*   1. one strobe at 2.5 us, to measure when the burst's last ph2 pulse rises (d after it);
*   2. strobes (each low for 40 ns) at 2.5 us (burst A), 2.6 us (inside A: ignored), 2.76 us
*      (260 ns after the first: burst B at full latency) and 2.76 us + d + 1 ns (in B's drain:
*      burst C, which may start up to seven stage delays late).
* benches/burst_measure.py judges bursts A, B and C; C's latency is printed as latency_late_ns.
.include benches/top_fixture.inc

.control
set tcorner = $temp
* ---- Trim: tester mode at 1.2 V and 27 C, no strobe (the code is left held).
.include benches/trim_tester_mode.inc
* ---- 1. One strobe at the corner: when does the last ph2 pulse rise?
.include benches/power_up.inc
alterparam ttest_on = 1
alterparam ts1 = 2.5u
alterparam tlow = 40n
reset
option temp = $tcorner
.include benches/hold_code.inc
tran 100p 2.8u 0 1n uic
let vhalf = vcorner / 2
let tlast = -1
meas tran tlast when v(ph2)=$&vhalf rise=last
if tlast < 2.51e-6
  echo Error: no burst after a single strobe
  quit
end
let ts4v = 2.76e-6 + tlast - 2.5e-6 + 1e-9
let tend = ts4v + 300e-9
* ---- 2. The close strobes.
alterparam ts2 = 2.6u
alterparam ts3 = 2.76u
alterparam ts4 = $&ts4v
reset
option temp = $tcorner
.include benches/hold_code.inc
tran 100p $&tend 0 1n uic
set wr_singlescale
set wr_vecnames
wrdata burst_close.dat v(strobe) v(ph1) v(ph2) v(vsrc)
.endc
.end
