hawburstclock burst_fine: one burst at a held time step, from the circuit's state before the strobe
* The burst bench's step (up to 1 ns at reltol 3e-4) read the first ph1 pulse's duty 0.3 points
* high at ss with wcs passives, 1.08 V and 85 C, and a 10 ps step through the power-up would cost
* an hour. So `benches/whole_circuit.py --restart` runs this deck twice: stage 1 powers up and
* writes every node at 2.49 us, stage 2 starts from those voltages (.ic) with its step held to tmax.
.include benches/top_fixture.inc
.param stage=1
.param tmax=10p
vpar_stage stage_n 0 dc {stage}
rpar_stage stage_n 0 1meg
vpar_tmax tmax_n 0 dc {tmax}
rpar_tmax tmax_n 0 1meg

.control
set tcorner = $temp
* ---- trim code, left on the code sources
.include benches/trim_code.inc
setplot const
let stage = floor(@vpar_stage[dc] + 0.5)
let tmax = @vpar_tmax[dc]
if stage <> 1 & stage <> 2
  echo Error: stage is neither 1 nor 2
  quit
end
if tmax < 1e-12 | tmax > 1e-9
  echo Error: tmax lies outside 1 ps to 1 ns
  quit
end

* ---- stage 1: power-up at the corner to the state
if stage = 1
.include benches/power_up.inc
  reset
  option temp = $tcorner
.include benches/hold_code.inc
  option reltol=3e-4
  save all
  tran 100p 2.49u 0 1n uic
  set filetype=binary
  write state.raw
  quit
end

* ---- stage 2: supplies at the corner, init low, the strobe's fall at 5 ns
let vcorner = @vcorner[dc]
alterparam vstart = $&vcorner
alterparam vlevel = $&vcorner
alterparam ts1 = 5n
reset
alter @vinit[pwl] = [ 0 0 1 0 ]
option temp = $tcorner
.include benches/hold_code.inc
option reltol=3e-4
* 260 ns after the strobe: the least strobe interval
tran 100p 265n 0 $&tmax
set wr_singlescale
set wr_vecnames
wrdata burst.dat v(strobe) v(ph1) v(ph2) v(vsrc)
.endc
.end
