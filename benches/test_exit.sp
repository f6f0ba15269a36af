hawburstclock test_exit: leaving tester mode where the counter passes its hold state
* The whole circuit on transistors (benches/top_fixture.inc) at the corner, code 16 (mid code;
* the timing of the test latch is relative to the ring, whatever its code), from power-up
* (benches/power_up.inc: init held to 2 us). The test latch matters only when test_n changes
* while the counter passes its hold state, between the 32nd and the 33rd rise of a after test
* rises (design review R10): before and after it, run = 1 holds en whatever test_n does.
* One transient enters tester mode three times, each from rest, and leaves it at d32 plus three
* of the six offsets -0.5, -0.3, -0.1, +0.1, +0.3 and +0.5 periods, d32 being the time from
* test's rise to the 32nd rise of a: half = 1 takes +0.3, -0.5 and -0.1, half = 2 +0.5, -0.3
* and +0.1 (the configuration runs both halves, two runs, so that no single run is as long as
* all six exits). The first entry leaves after its 32nd rise of a, so the transient pauses
* there (ngspice's stop and resume), reads the ring period and d32, sets the three exits and
* the later entries in test's source, and goes on. Two earlier pauses, 100 ns after test rises
* and about three periods before the 32nd rise, foresee that rise from the rises so far, so
* that the third comes just after it. The latch passes test only at rest or in the ph2 window,
* so the ring stops at the counter's hold state after 32 or 64 cycles with whole pulses: every
* run gives a multiple of 32 pulses on each phase, all of full width, and nothing after the
* stop. The next entry (and the end of the record) comes 32.5 periods and 40 ns after the
* exit, past the 64th cycle's drain, so a restart would show.
* benches/burst_measure.py --tester --runs 3 judges each run (edges_mod32, width_ratio,
* after_stop_frac) and fails unless the record holds three runs.
.include benches/top_fixture.inc
* a, the counter's clock ahead of its buffer, for its 32nd rise
.save v(xdut.a)
* which three of the six exits this run takes (1 or 2), read by the control block
.param half=1
vpar half_n 0 dc {half}
rpar half_n 0 1meg

.control
.include benches/power_up.inc
setplot const
let hv = floor(@vpar[dc] + 0.5)
if hv <> 1 & hv <> 2
  echo Error: half is neither 1 nor 2
  quit
end
let share = vector(3)
if hv = 1
  let share[0] = 0.3
  let share[1] = -0.5
  let share[2] = -0.1
else
  let share[0] = 0.5
  let share[1] = -0.3
  let share[2] = 0.1
end

* ---- test's PWL (0 or 1.2 V, 100 ps edges): from (0, 0), four corners an entry. The first
* enters at 2.5 us; its exit and the later entries wait past the record until the pause.
let ton = 2.5e-6
let pwt = vector(26) * 0
let k = 0
let b = 0
while k < 3
  let b = 2 + 8 * k
  let pwt[b] = 20e-6 + 1e-6 * k
  let pwt[b + 2] = pwt[b] + 100e-12
  let pwt[b + 3] = 1.2
  let pwt[b + 4] = pwt[b] + 0.5e-6
  let pwt[b + 5] = 1.2
  let pwt[b + 6] = pwt[b + 4] + 100e-12
  let k = k + 1
end
let pwt[2] = ton
let pwt[4] = ton + 100e-12
reset
alter vcode4 dc = 1.2
alter @vtest[pwl] = pwt
let vhalf = vcorner / 2
option reltol=3e-4

* ---- Pause 1, 100 ns after test rises (14 periods or more): foresee the 32nd rise of a.
stop when time > 2.6u
tran 100p 5u 0 1n uic
delete all
let ta4 = -1
let ta12 = -1
meas tran ta4 when v(xdut.a)=$&vhalf rise=4 td=2.5u
meas tran ta12 when v(xdut.a)=$&vhalf rise=12 td=2.5u
if ta4 <= 2.5e-6 | ta12 <= ta4
  echo Error: fewer than 12 rises of a in the first 100 ns of tester mode
  quit
end
let ta32 = ta12 + 20 * (ta12 - ta4) / 8
let tpause = ta32 - 3 * (ta12 - ta4) / 8
if tpause < 2.61e-6
  echo Error: the 29th rise of a is foreseen within the first pause
  quit
end
stop when time > $&tpause
resume
delete all

* ---- Pause 2, about three periods before the 32nd rise: foresee it from the 20th and 28th.
let ta20 = -1
let ta28 = -1
meas tran ta20 when v(xdut.a)=$&vhalf rise=20 td=2.5u
meas tran ta28 when v(xdut.a)=$&vhalf rise=28 td=2.5u
if ta20 <= 2.5e-6 | ta28 <= ta20
  echo Error: fewer than 28 rises of a before the second pause
  quit
end
let tper = -1
meas tran tper trig v(ph1) val=$&vhalf rise=2 targ v(ph1) val=$&vhalf rise=6
if tper <= 0
  echo Error: no ring period in tester mode
  quit
end
let period = tper / 4
let ta32 = ta28 + 4 * (ta28 - ta20) / 8
let tpause = ta32 + 0.15 * period
stop when time > $&tpause
resume
delete all

* ---- Pause 3, just after the 32nd rise: d32, then the three exits and the later entries.
let ta32 = -1
meas tran ta32 when v(xdut.a)=$&vhalf rise=32 td=2.5u
if ta32 <= 2.5e-6
  echo Error: no 32nd rise of a after test rises
  quit
end
let d32 = ta32 - ton
print period
print d32
let toff = 0
let k = 0
while k < 3
  let toff = ton + d32 + share[k] * period
  let b = 2 + 8 * k
  let pwt[b] = ton
  let pwt[b + 2] = ton + 100e-12
  let pwt[b + 4] = toff
  let pwt[b + 6] = toff + 100e-12
  let ton = toff + 32.5 * period + 40e-9
  let k = k + 1
end
if pwt[6] < time[length(time) - 1] + 100e-12 | ton > 4.9e-6
  echo Error: the first exit falls before the pause, or the record would pass 4.9 us
  quit
end
alter @vtest[pwl] = pwt
* ngspice takes a PWL's next corner as a breakpoint only at its own corners, so the corners
* set at the pause would be no breakpoints: the idle steps of 1 ns then jumped over the next
* entry's rise and ngspice stopped with 'timestep too small' on vdd (typical). A stop at each
* new corner makes one.
let i = 6
let tcorner = 0
while i < 25
  let tcorner = pwt[i]
  stop when time > $&tcorner
  resume
  delete all
  let i = i + 2
end
let tend = ton
stop when time > $&tend
resume
delete all
set wr_singlescale
set wr_vecnames
wrdata test_exit.dat v(test) v(ph1) v(ph2) v(vsrc)
.endc
.end
