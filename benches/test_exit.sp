hawburstclock test_exit: leaving tester mode at six points across one ring period
* The whole circuit on transistors (benches/top_fixture.inc) at the corner, code 16 (mid code;
* the timing of the test latch is relative to the ring, whatever its code), from power-up
* (benches/power_up.inc: init held to 2 us). A first transient finds the ring period in tester
* mode. Then one transient enters tester mode six times, each from rest: test rises, the ring
* starts, and test falls 1.5 to 2.3 periods later, at six points spread over one ring period.
* The test latch lets test through only at rest or in the ph2 window, so the ring runs on to
* the counter's hold state and stops with whole pulses: every run gives a multiple of 32 pulses
* on each phase, all of full width, and nothing after the stop. The next entry comes 32 periods
* and 30 ns after the exit, so a restart would show as pulses in that run.
* benches/burst_measure.py --tester --runs 6 judges each run (edges_mod32, width_ratio,
* after_stop_frac) and fails unless the record holds six runs.
* (reset puts the sources back to the deck's values, so the code is set after each reset.)
.include benches/top_fixture.inc

.control
.include benches/power_up.inc
setplot const
let period = 0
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
  quit
end
let const.period = tper / 4
print const.period
* ---- Six entries into tester mode in one transient. test's PWL (0 or 1.2 V, 100 ps edges):
* from (0, 0), four corners an entry: rise at ton, fall at toff = ton + (1.5 + share) periods.
setplot const
let share = vector(6) / 6
let pwt = vector(50) * 0
let ton = 2.5e-6
let toff = 0
let b = 0
let k = 0
while k < 6
  let toff = ton + (1.5 + share[k]) * period
  let b = 2 + 8 * k
  let pwt[b] = ton
  let pwt[b + 2] = ton + 100e-12
  let pwt[b + 3] = 1.2
  let pwt[b + 4] = toff
  let pwt[b + 5] = 1.2
  let pwt[b + 6] = toff + 100e-12
  let ton = toff + 32 * period + 30e-9
  let k = k + 1
end
let tstop = ton
reset
alter vcode4 dc = 1.2
alter @vtest[pwl] = pwt
tran 100p $&tstop 0 1n uic
set wr_singlescale
set wr_vecnames
wrdata test_exit.dat v(test) v(ph1) v(ph2) v(vsrc)
.endc
.end
