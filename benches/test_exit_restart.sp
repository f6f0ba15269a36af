hawburstclock test_exit restart: one exit from tester mode, from the state that benches/test_exit.sp wrote
* benches/test_exit.py adds the state as .ic lines (every node's voltage a few periods before
* the counter's hold cycle; the operating point holds the nodes there and solves the devices'
* inner nodes) and gives the exit's time and the record's end, counted from that state.
* With tcheck above zero the run writes every saved node to test_exit_check.raw at tcheck, then
* goes on to tend or, if tend equals tcheck, ends there; benches/test_exit.py then adds a .save
* line for each node of the state. A negative texit holds test low from the start, for a run that
* goes on from a state written after the exit.
* Supplies at the corner's level, init low, test high until the exit (100 ps edge), code 16 as
* in the state's run.
.include benches/top_fixture.inc
.save v(xdut.a) v(mark_n)
.param texit=1
.param tend=2
.param tcheck=0
vpar_exit texit_n 0 dc {texit}
rpar_exit texit_n 0 1meg
vpar_end tend_n 0 dc {tend}
rpar_end tend_n 0 1meg
vpar_check tcheck_n 0 dc {tcheck}
rpar_check tcheck_n 0 1meg
* A ramp that reaches 1 V at tcheck. Its corner puts a step exactly on tcheck, and the stop is
* on its value because a time written into a stop or tran command keeps only six digits. For the
* same reason a run that ends at tcheck is given 1 ns more and cut there by the stop.
vmark mark_n 0 pwl(0 0 1 0)
rmark mark_n 0 1meg

.control
setplot const
let vcorner = @vcorner[dc]
let texit = @vpar_exit[dc]
let tend = @vpar_end[dc]
let tcheck = @vpar_check[dc]
if tend <= 0 | tend <= texit | tcheck > tend | (tcheck > 0 & tcheck <= texit + 100e-12)
  echo Error: the exit, the check or the end of the record is out of order
  quit
end
alterparam vstart = $&vcorner
alterparam vlevel = $&vcorner
reset
alter vcode4 dc = 1.2
alter @vinit[pwl] = [ 0 0 1 0 ]
if texit < 0
  alter @vtest[pwl] = [ 0 0 1 0 ]
else
  let pwt = vector(6)
  let pwt[0] = 0
  let pwt[1] = 1.2
  let pwt[2] = texit
  let pwt[3] = 1.2
  let pwt[4] = texit + 100e-12
  let pwt[5] = 0
  alter @vtest[pwl] = pwt
end
option reltol=3e-4

* state at the check
if tcheck > 0
  let pwm = vector(4)
  let pwm[0] = 0
  let pwm[1] = 0
  let pwm[2] = tcheck
  let pwm[3] = 1
  alter @vmark[pwl] = pwm
  set filetype=binary
end
let trun = tend
if tcheck > 0
  stop when v(mark_n) > 0.9999999999
  if tcheck >= tend
    let trun = tend + 1e-9
  end
end
tran 100p $&trun 0 1n
if tcheck > 0
  write test_exit_check.raw
end
if tcheck > 0 & tcheck < tend
  delete all
  resume
end

set wr_singlescale
set wr_vecnames
wrdata test_exit_restart.dat v(test) v(ph1) v(ph2) v(vsrc)
quit
.endc
.end
