hawburstclock test_exit: leaving tester mode where the counter passes its hold state
* The whole circuit on transistors (benches/top_fixture.inc) at the corner, code 16 (mid code;
* the timing of the test latch is relative to the ring, whatever its code), from power-up
* (benches/power_up.inc: init held to 2 us). The test latch matters only when test_n changes
* while the counter passes its hold state, between the 32nd and the 33rd rise of a after test
* rises (design review R10): before and after it, run = 1 holds en whatever test_n does.
*   1. A first transient enters tester mode from rest and finds the ring period and the time
*      d32 from test's rise to the 32nd rise of a (the counter's return to its hold state). test
*      falls again 100 ns after it rises, well before the hold state at every corner (32 cycles
*      take 160 ns or more), so the ring stops there and idles instead of running on.
*   2. One transient enters tester mode three times, each from rest, and leaves it at d32 plus
*      three of the six offsets -0.5, -0.3, -0.1, +0.1, +0.3 and +0.5 periods: half = 1 takes
*      -0.5, -0.1 and +0.3, half = 2 the other three (the configuration runs both halves, two
*      runs, so that no single run is as long as all six exits). The latch passes test only at rest or in the ph2 window, so the
*      ring stops at the counter's hold state after 32 or 64 cycles with whole pulses: every
*      run gives a multiple of 32 pulses on each phase, all of full width, and nothing after the
*      stop. The next entry (and the end of the record) comes 32.5 periods and 40 ns after the
*      exit, past the 64th cycle's drain, so a restart would show.
* benches/burst_measure.py --tester --runs 3 judges each run (edges_mod32, width_ratio,
* after_stop_frac) and fails unless the record holds three runs.
* (reset puts the sources back to the deck's values, so the code is set after each reset.)
.include benches/top_fixture.inc
* a, the counter's clock ahead of its buffer, for the first transient's 32nd rise
.save v(xdut.a)
* which three of the six exits this run takes (1 or 2), read by the control block
.param half=1
vpar half_n 0 dc {half}
rpar half_n 0 1meg

.control
.include benches/power_up.inc
setplot const
let period = 0
let d32 = 0
* ---- 1. The ring period in tester mode at this corner, and the 32nd rise of a after test rises.
alterparam ttest_on = 2.5u
alterparam ttest_off = 2.6u
reset
alter vcode4 dc = 1.2
tran 100p 2.85u 0 1n uic
let vhalf = vcorner / 2
let tper = -1
meas tran tper trig v(ph1) val=$&vhalf rise=2 targ v(ph1) val=$&vhalf rise=6
if tper <= 0
  echo Error: no ring period in tester mode
  quit
end
let ta32 = -1
meas tran ta32 when v(xdut.a)=$&vhalf rise=32 td=2.5u
if ta32 <= 2.5e-6
  echo Error: no 32nd rise of a after test rises
  quit
end
let const.period = tper / 4
let const.d32 = ta32 - 2.5e-6
print const.period const.d32
* ---- 2. Three entries into tester mode in one transient. test's PWL (0 or 1.2 V, 100 ps edges):
* from (0, 0), four corners an entry: rise at ton, fall at toff = ton + d32 + (j/5 - 0.5)
* periods, j = 2k + half - 1 for the run's k = 0, 1, 2.
setplot const
let hv = @vpar[dc]
if hv <> 1 & hv <> 2
  echo Error: half is neither 1 nor 2
  quit
end
let share = (2 * vector(3) + hv - 1) / 5 - 0.5
let pwt = vector(26) * 0
let ton = 2.5e-6
let toff = 0
let b = 0
let k = 0
while k < 3
  let toff = ton + d32 + share[k] * period
  let b = 2 + 8 * k
  let pwt[b] = ton
  let pwt[b + 2] = ton + 100e-12
  let pwt[b + 3] = 1.2
  let pwt[b + 4] = toff
  let pwt[b + 5] = 1.2
  let pwt[b + 6] = toff + 100e-12
  let ton = toff + 32.5 * period + 40e-9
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
