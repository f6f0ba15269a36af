hawburstclock test_exit: tester mode entered from rest, its state written a few periods before the counter's hold cycle
* The whole circuit on transistors (benches/top_fixture.inc) at the corner, code 16 (mid code;
* the timing of the test latch is relative to the ring, whatever its code), from power-up
* (benches/power_up.inc: init held to 2 us). Test rises at 2.5 us. The test latch matters only
* when test_n changes while the counter passes its hold state, between the 32nd and the 33rd
* rise of a after test rises (design review R10): before and after it, run = 1 holds en
* whatever test_n does. So this deck runs the part that every exit shares, and
* benches/test_exit.py starts each of the six exits from the state written here.
* A pause 100 ns after test rises foresees the 32nd rise of a from the 4th and the 12th; at
* about 3.5 periods before it the run pauses again and writes every node's voltage
* (test_exit_state.raw, the record from 2.49 us on), then runs just past the 32nd rise to
* measure the period and d32, the time from test's rise to the 32nd rise of a.
.include benches/top_fixture.inc
.save all

.control
.include benches/power_up.inc
alterparam ttest_on = 2.5u
reset
alter vcode4 dc = 1.2
let ton = 2.5e-6
let vhalf = vcorner / 2
option reltol=3e-4

* ---- pause 1: foresee the 32nd rise
stop when time > 2.6u
tran 100p 3.5u 2.49u 1n uic
delete all
let ta4 = -1
let ta12 = -1
meas tran ta4 when v(xdut.a)=$&vhalf rise=4 td=2.5u
meas tran ta12 when v(xdut.a)=$&vhalf rise=12 td=2.5u
if ta4 <= 2.5e-6 | ta12 <= ta4
  echo Error: fewer than 12 rises of a in the first 100 ns of tester mode
  quit
end
let guess = (ta12 - ta4) / 8
let ta32 = ta12 + 20 * guess
let tstate = ta32 - 3.5 * guess
if tstate < 2.61e-6
  echo Error: the state would be written within the first pause
  quit
end

* ---- pause 2: the state
stop when time > $&tstate
resume
delete all
set filetype=binary
write test_exit_state.raw

* ---- pause 3: just after the 32nd rise
let tpast = ta32 + 0.5 * guess
stop when time > $&tpast
resume
delete all
let ta32 = -1
meas tran ta32 when v(xdut.a)=$&vhalf rise=32 td=2.5u
if ta32 <= tstate
  echo Error: no 32nd rise of a after the state was written
  quit
end
let tper = -1
meas tran tper trig v(ph1) val=$&vhalf rise=2 targ v(ph1) val=$&vhalf rise=6
if tper <= 0
  echo Error: no ring period in tester mode
  quit
end
let period = tper / 4
let d32 = ta32 - ton
print period
print d32
set wr_singlescale
set wr_vecnames
wrdata test_exit_seed.dat v(test) v(ph1) v(ph2) v(vsrc)
quit
.endc
.end
