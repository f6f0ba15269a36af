hawburstclock test_exit restart: one exit from tester mode, from the state that benches/test_exit.sp wrote
* benches/test_exit.py adds the state as .ic lines (every node's voltage a few periods before
* the counter's hold cycle; the operating point holds the nodes there and solves the devices'
* inner nodes) and gives the exit's time and the record's end, counted from that state.
* Supplies at the corner's level, init low, test high until the exit (100 ps edge), code 16 as
* in the state's run.
.include benches/top_fixture.inc
.save v(xdut.a)
.param texit=1
.param tend=2
vpar_exit texit_n 0 dc {texit}
rpar_exit texit_n 0 1meg
vpar_end tend_n 0 dc {tend}
rpar_end tend_n 0 1meg

.control
setplot const
let vcorner = @vcorner[dc]
let texit = @vpar_exit[dc]
let tend = @vpar_end[dc]
if texit <= 0 | tend <= texit
  echo Error: the exit or the end of the record is out of order
  quit
end
alterparam vstart = $&vcorner
alterparam vlevel = $&vcorner
reset
alter vcode4 dc = 1.2
alter @vinit[pwl] = [ 0 0 1 0 ]
let pwt = vector(6)
let pwt[0] = 0
let pwt[1] = 1.2
let pwt[2] = texit
let pwt[3] = 1.2
let pwt[4] = texit + 100e-12
let pwt[5] = 0
alter @vtest[pwl] = pwt
option reltol=3e-4
tran 100p $&tend 0 1n
set wr_singlescale
set wr_vecnames
wrdata test_exit_restart.dat v(test) v(ph1) v(ph2) v(vsrc)
quit
.endc
.end
