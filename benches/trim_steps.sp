* hawburstclock trim_steps bench: the core (bias, trim DAC and ring) at the corner's supply and
* temperature. For each code 0, 1, .., 31 a transient starts from the operating point at that
* code with the ring at rest (en low), enables the ring at 0.2 ns (100 ps edge through a kit
* buffer) and measures one period of a, from its first fall (the enable's edge) to its second
* (falling half-supply crossings); the transient ends there (option autostop).
* Figure: step_ratio, 31 values, each step's rise f(c+1) - f(c) over the nominal step
* (f31 - f0) / 31; also f0_mhz and f31_mhz.
* The deck sets no seed: signoff's mismatch samples (trim_step_mismatch) run this
* same deck, and a run keeps its mismatch from one transient to the next.
* Why an operating point for each code, not one transient stepping the code: in the drawn core
* (extracted) a code step that switches many bits (15 to 16, 23 to 24) kicks vbp and vbn through
* the switches and the code lines, and the ring's period settles over about 100 ns, so one
* transient with 16 ns after each step read ratios of -0.36 and 2.24 at 15 to 16 (typical,
* extracted, doc/failures.md). The code is static in use.
* Why the first period: from the operating point the ring's first period is already settled.
* With a 12.5 ps step the ratios from it were within 0.005 of those from the second to the
* fourth rise (typical, extracted core before its antenna diodes).
* Loads: a and b drive the phase block hbc_phase (schematic), ph1 and ph2 250 fF of kit MIM.
.include spice/hbc_core.spice

* supply: a source of {vdd} through about 3 ohm of kit rsil
vsup vsup_s 0 {vdd}
xrsup vsup_s VDD 0 rsil w=5e-6 l=2e-6 m=1 b=0
* enable: a 100 ps edge at 0.2 ns through a kit buffer; the ring is at rest at the operating point
ven en_s 0 pwl(0 0 0.2n 0 0.3n {vdd})
xben en en_s VDD 0 sg13g2_buf_1
* trim code: dc sources (0 or the supply) through kit buffers, set for each code below
vcode4 code4_s 0 dc 0
vcode3 code3_s 0 dc 0
vcode2 code2_s 0 dc 0
vcode1 code1_s 0 dc 0
vcode0 code0_s 0 dc 0
xbc4 code4 code4_s VDD 0 sg13g2_buf_1
xbc3 code3 code3_s VDD 0 sg13g2_buf_1
xbc2 code2 code2_s VDD 0 sg13g2_buf_1
xbc1 code1 code1_s VDD 0 sg13g2_buf_1
xbc0 code0 code0_s VDD 0 sg13g2_buf_1
* start = idle = 0: the ring runs free here, its start pull-down off (it acts only on a burst's first edge).
xdut en 0 0 code4 code3 code2 code1 code0 a b VDD 0 hbc_core
* a and b load: the phase block, each phase on 250 fF of kit MIM (12.85u x 12.85u)
xph a b ph1 ph2 cclk VDD 0 hbc_phase
xcph1 ph1 0 cap_cmim w=12.85e-6 l=12.85e-6 m=1
xcph2 ph2 0 cap_cmim w=12.85e-6 l=12.85e-6 m=1
* the end of each transient: a's second fall at half the source's voltage
ehalf supply_half 0 vsup_s 0 0.5
.meas tran window_end when v(a)=v(supply_half) fall=2
.save v(a) v(supply_half)

.control
* reltol 3e-3 here (the configuration's 1e-4 elsewhere) and a step of at most 35 ps: the step
* sets the ratios' accuracy. Against the same window with a 12.5 ps step and reltol 1e-3, 50 ps
* gave ratios up to 0.013 off, 35 ps 0.005 and 25 ps 0.002, while reltol 1e-3 in place of 3e-3
* moved them by up to 0.004 (typical, extracted core before its antenna diodes).
option reltol=3e-3
* The operating point goes straight to gmin stepping (noopiter): the direct Newton attempt fails
* on the start-up node at every code, and the point found is the same to 10 digits.
option noopiter
option autostop
setplot const
let vs = @vsup[dc]
let vh = vs / 2
let fc = vector(32) * 0
let c = 0
while c < 32
  setplot const
  let b0 = vs * (c - 2 * floor(c / 2))
  let b1 = vs * (floor(c / 2) - 2 * floor(c / 4))
  let b2 = vs * (floor(c / 4) - 2 * floor(c / 8))
  let b3 = vs * (floor(c / 8) - 2 * floor(c / 16))
  let b4 = vs * floor(c / 16)
  alter vcode0 dc = $&const.b0
  alter vcode1 dc = $&const.b1
  alter vcode2 dc = $&const.b2
  alter vcode3 dc = $&const.b3
  alter vcode4 dc = $&const.b4
  tran 35p 60n
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(a)=$&const.vh fall=1
  meas tran t2 when v(a)=$&const.vh fall=2
  if t1 <= 0
    echo Error: trim_steps: a never falls at code $&const.c
    quit
  end
  if t2 <= t1
    echo Error: trim_steps: no period of a at code $&const.c within its transient
    quit
  end
  let const.fc[const.c] = 1 / (t2 - t1) / 1e6
  destroy
  setplot const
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
* quit here: ngspice would otherwise run the deck's .meas once more on the const plot
quit
.endc
.end
