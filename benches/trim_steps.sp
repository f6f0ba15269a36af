* hawburstclock trim_steps bench: the core (bias, trim DAC, ring) at the corner's supply and
* temperature. One transient steps the code 0, 1, .., 31 (100 ps edges through kit buffers);
* after each step it waits 16 ns for vbp/vbn to settle and measures 4 periods of a (rising
* half-supply crossings). Figure: step_ratio, 31 values, each step's rise f(c+1) - f(c) over
* the nominal step (f31 - f0) / 31; also f0_mhz and f31_mhz. A short transient at code 0 first
* sets the slot lengths (16 ns + 5.3 periods, with f assumed >= f0 (1 + 0.55 c / 31)); each
* window is checked to end before the next step. The deck sets no seed: signoff's mismatch
* samples (trim_step_mismatch) run this same deck.
* Accuracy: vbp settles with a time constant of about 6.6 ns (28 kohm against 235 fF, from an
* AC impedance run at typical), so 16 ns leaves a residue of each step, nearly the same for
* every code. Against runs that settle 48 ns (reltol 1e-3), the 31 ratios of this deck moved by
* 0.024 to 0.044 rms and 0.14 at most (typical nominal, typical sample 9, slow_cold sample 3;
* schematic); 2 periods in place of 4 saved about a quarter of the time and raised that error
* to 0.06 to 0.07 rms at typical (doc/failures.md, sign-off run time).
* Schematic of hbc_bias, hbc_dac, hbc_ring, hbc_phase.
* Loads: a and b drive the phase block hbc_phase (schematic), ph1 and ph2 250 fF of kit MIM.
.include spice/hbc_core.spice

* supply: a source of {vdd} through about 3 ohm of kit rsil
vsup vsup_s 0 {vdd}
xrsup vsup_s VDD 0 rsil w=5e-6 l=2e-6 m=1 b=0
* enable: a 100 ps edge at 2 ns through a kit buffer; the ring is at rest at the operating point
ven en_s 0 pwl(0 0 2n 0 2.1n {vdd})
xben en en_s VDD 0 sg13g2_buf_1
* trim code: PWL sources (0 or the supply, 100 ps edges) through kit buffers, set in .control
vcode4 code4_s 0 pwl(0 0 1 0)
vcode3 code3_s 0 pwl(0 0 1 0)
vcode2 code2_s 0 pwl(0 0 1 0)
vcode1 code1_s 0 pwl(0 0 1 0)
vcode0 code0_s 0 pwl(0 0 1 0)
xbc4 code4 code4_s VDD 0 sg13g2_buf_1
xbc3 code3 code3_s VDD 0 sg13g2_buf_1
xbc2 code2 code2_s VDD 0 sg13g2_buf_1
xbc1 code1 code1_s VDD 0 sg13g2_buf_1
xbc0 code0 code0_s VDD 0 sg13g2_buf_1
* start = 0: the ring runs free here, its start pull-down off (it acts only on a burst's first edge).
xdut en 0 code4 code3 code2 code1 code0 a b VDD 0 hbc_core
* a and b load: the phase block, each phase on 250 fF of kit MIM (12.85u x 12.85u)
xph a b ph1 ph2 cclk VDD 0 hbc_phase
xcph1 ph1 0 cap_cmim w=12.85e-6 l=12.85e-6 m=1
xcph2 ph2 0 cap_cmim w=12.85e-6 l=12.85e-6 m=1
.save v(a)

.control
* reltol 3e-3 here (the configuration's 1e-4 elsewhere). The step stays at most 50 ps (the
* transient's step) on the same grid for every code, and the ratios are differences within one
* run: against reltol 1e-3 the ratios moved by no more than the settling residue above, in 0.7
* of the CPU time (typical, schematic); against 1e-4, 1e-3 had moved them by 0.04 at most.
option reltol=3e-3
setplot const
let vs = @vsup[dc]
let vh = vs / 2
let f0est = 0
let tws = 0
* code 0 alone: its period sets the slot lengths
tran 50p 80n
let tz = -1
meas tran tz trig v(a) val=$&const.vh td=14n rise=1 targ v(a) val=$&const.vh td=14n rise=5
if tz <= 0
  echo Error: trim_steps: no 4 periods at code 0
  quit
end
let f0est = 4 / tz
setplot const
* slot starts ts[c] (the code edge), window starts tw[c], PWL of each bit
let ts = vector(33) * 0
let tw = vector(32) * 0
let ts[0] = 2e-9
let tw[0] = 14e-9
let ts[1] = 14e-9 + 5.3 / f0est
let c = 1
while c < 32
  let tw[c] = ts[c] + 16e-9
  let ts[c + 1] = tw[c] + 5.3 / (f0est * (1 + 0.55 * c / 31))
  let c = c + 1
end
let pw0 = vector(126) * 0
let pw1 = vector(126) * 0
let pw2 = vector(126) * 0
let pw3 = vector(126) * 0
let pw4 = vector(126) * 0
let c = 1
while c < 32
  let cp = c - 1
  let k = 2 * c - 1
  let pw0[2 * k] = ts[c]
  let pw1[2 * k] = ts[c]
  let pw2[2 * k] = ts[c]
  let pw3[2 * k] = ts[c]
  let pw4[2 * k] = ts[c]
  let pw0[2 * k + 1] = vs * (cp - 2 * floor(cp / 2))
  let pw1[2 * k + 1] = vs * (floor(cp / 2) - 2 * floor(cp / 4))
  let pw2[2 * k + 1] = vs * (floor(cp / 4) - 2 * floor(cp / 8))
  let pw3[2 * k + 1] = vs * (floor(cp / 8) - 2 * floor(cp / 16))
  let pw4[2 * k + 1] = vs * floor(cp / 16)
  let pw0[2 * k + 2] = ts[c] + 100e-12
  let pw1[2 * k + 2] = ts[c] + 100e-12
  let pw2[2 * k + 2] = ts[c] + 100e-12
  let pw3[2 * k + 2] = ts[c] + 100e-12
  let pw4[2 * k + 2] = ts[c] + 100e-12
  let pw0[2 * k + 3] = vs * (c - 2 * floor(c / 2))
  let pw1[2 * k + 3] = vs * (floor(c / 2) - 2 * floor(c / 4))
  let pw2[2 * k + 3] = vs * (floor(c / 4) - 2 * floor(c / 8))
  let pw3[2 * k + 3] = vs * (floor(c / 8) - 2 * floor(c / 16))
  let pw4[2 * k + 3] = vs * floor(c / 16)
  let c = c + 1
end
alter @vcode0[pwl] = pw0
alter @vcode1[pwl] = pw1
alter @vcode2[pwl] = pw2
alter @vcode3[pwl] = pw3
alter @vcode4[pwl] = pw4
let tstop = ts[32]
echo trim_steps: one transient of $&tstop s, codes 0 to 31
let fc = vector(32) * 0
tran 50p $&tstop
let c = 0
while c < 32
  let tws = tw[c]
  let t1 = -1
  let t5 = -1
  meas tran t1 when v(a)=$&const.vh rise=1 td=$&const.tws
  meas tran t5 when v(a)=$&const.vh rise=5 td=$&const.tws
  if t1 <= 0
    echo Error: trim_steps: no first crossing at code $&const.c
    quit
  end
  if t5 <= t1
    echo Error: trim_steps: no 4 periods at code $&const.c
    quit
  end
  if t5 >= const.ts[const.c + 1]
    echo Error: trim_steps: the 4 periods at code $&const.c run past its slot
    quit
  end
  let const.fc[const.c] = 4 / (t5 - t1) / 1e6
  let c = c + 1
end
setplot const
let fnom = (fc[31] - fc[0]) / 31
let f0v = fc[0]
let f31v = fc[31]
echo f0_mhz = $&f0v
echo f31_mhz = $&f31v
let c = 0
while c < 31
  let r = (fc[c + 1] - fc[c]) / fnom
  echo step_ratio = $&r
  let c = c + 1
end
.endc
.end
