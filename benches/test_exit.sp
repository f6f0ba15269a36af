hawburstclock test_exit: leaving tester mode at six points across one ring period
* The whole circuit on transistors (benches/top_fixture.inc) at the corner, code 16 (mid code;
* the timing of the test latch is relative to the ring, whatever its code), each run from
* power-up (benches/power_up.inc: init held to 2 us). Tester mode starts the ring from rest at
* 2.5 us; test falls 1.5 to 2.3 periods later, at six points spread over one ring period. The
* test latch lets test through only at rest or in the ph2 window, so the ring runs on to the
* counter's hold state and stops with whole pulses: every run gives a multiple of 32 pulses on
* each phase, all of full width, and nothing after the stop.
* benches/burst_measure.py --free judges each run (edges_mod32, width_ratio, after_stop_frac).
* (reset puts the sources back to the deck's values, so the code is set after each reset.)
.include benches/top_fixture.inc

.control
.include benches/power_up.inc
* ---- The ring period in tester mode at this corner.
alterparam ttest_on = 2.5u
reset
alter vcode4 dc = 1.2
tran 100p 2.56u 0 1n uic
let vhalf = vcorner / 2
let tper = -1
meas tran tper trig v(ph1) val=$&vhalf rise=2 targ v(ph1) val=$&vhalf rise=6
if tper <= 0
  echo Error: no ring period in tester mode
end
let period = tper / 4
print period
set per = "$&period"
set wr_singlescale
set wr_vecnames
foreach share 0 0.1667 0.3333 0.5 0.6667 0.8333
  let toff = 2.5e-6 + (1.5 + $share) * $per
  let tstop = toff + 32 * $per + 30e-9
  alterparam ttest_off = $&toff
  reset
  alter vcode4 dc = 1.2
  tran 100p $&tstop 0 1n uic
  wrdata test_exit_$share v(ph1) v(ph2) v(vsrc)
end
.endc
.end
