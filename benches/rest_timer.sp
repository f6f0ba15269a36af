hawburstclock rest_timer: the test latch's rest timer against the longest a-and-b overlap (R13)
* hbc_ctrl lets test through its latch at rest (a and b both high for longer than a timer: an
* rhigh resistor charging a MIM capacitor, abn -> tm -> rtn) or in the ph2 window (a = 1,
* b = 0). While the ring runs, a and b are both high for 3 of its 14 stage delays each period;
* were the timer shorter than that, the latch would open mid-cycle and a change of test could
* cut a pulse.
* The slowest ring (code 0) at the corner gives the longest overlap.
* Circuit: hbc_ctrl with hbc_core (bias, DAC at code 0, ring) and the phase block loading a and
* b as in the IP (spice/hawburstclock.spice), counter absent (q0 = q15 = 0: run = 0) and start_n
* high, so that test alone runs the ring. From the operating point at rest (test low, en low,
* a = b = 1, the timer run out), test rises at 20 ns through a kit buffer, the ring runs about
* eleven periods, test falls, and the ring stops at rest in the ph2 window of its cycle.
* Figures:
*   overlap_ns  longest time abn = NAND(a, b) stays low while the ring runs (periods 2 to 8,
*               half-supply crossings)
*   timer_ns    from abn's last fall (the ring at rest) to rtn's fall: the timer's delay
*   margin      timer_ns / overlap_ns (project row rest_timer_margin: at least 1.5)
.include spice/hbc_core.spice

vsup VDD 0 dc {vdd}
vq q0 0 dc 0
vstn start_n_s 0 dc {vdd}
xbst start_n start_n_s VDD 0 sg13g2_buf_1
* test: low, high at 20 ns, low again at 150 ns (eleven periods or more at code 0: 11.6 ns at
* the slowest corner)
vtest test_s 0 pwl(0 0 20n 0 20.1n {vdd} 150n {vdd} 150.1n 0)
xbtest test test_s VDD 0 sg13g2_buf_1
xctrl q0 q0 start_n test a b run idle en VDD 0 hbc_ctrl
* code 0: the slowest ring; start = idle = 0 (no burst start here)
xdut en 0 0 0 0 0 0 0 a b VDD 0 hbc_core
xph a b ph1 ph2 cclk VDD 0 hbc_phase
xcph1 ph1 0 cap_cmim w=12.85e-6 l=12.85e-6 m=1
xcph2 ph2 0 cap_cmim w=12.85e-6 l=12.85e-6 m=1
* estimated wire loads of the nets between blocks, as in spice/hawburstclock.spice
xw_cclk cclk 0 cparasitic c=55f
xw_a a 0 cparasitic c=10f
xw_b b 0 cparasitic c=10f
xw_en en 0 cparasitic c=5f
.save v(a) v(b) v(en) v(xctrl.abn) v(xctrl.rtn)

.control
* reltol 1e-3 and a 50 ps largest step (the configuration's 1e-4 and 10 ps before): the margin
* moved by at most 0.005 at the three corners and four crossings, in about a third of the time
option reltol=1e-3
setplot const
let vhalf = @vsup[dc] / 2
tran 50p 190n
let overlap = 0
let k = 2
while k <= 8
  let tf = -1
  let tr = -1
  meas tran tf when v(xctrl.abn)=$&vhalf fall=$&k
  let k1 = k + 1
  meas tran tr when v(xctrl.abn)=$&vhalf rise=$&k1
  if tf <= 0
    echo Error: abn has fewer than eight falls (the ring did not run)
    quit
  end
  if tr <= tf
    echo Error: abn did not rise after its fall $&k
    quit
  end
  if tr - tf > overlap
    let overlap = tr - tf
  end
  let k = k + 1
end
let tlast = -1
let trtn = -1
meas tran tlast when v(xctrl.abn)=$&vhalf fall=last
meas tran trtn when v(xctrl.rtn)=$&vhalf fall=last
if tlast < 150n
  echo Error: no fall of abn after test fell (the ring did not stop)
  quit
end
if trtn <= tlast
  echo Error: the timer did not run out after the ring stopped
  quit
end
let overlap_ns = overlap * 1e9
let timer_ns = (trtn - tlast) * 1e9
let margin = timer_ns / overlap_ns
print overlap_ns timer_ns margin
.endc
.end
