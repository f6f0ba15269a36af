* hawburstclock trim bench: the core (bias, trim DAC, ring) at 1.2 V and 27 C, whatever the
* corner's supply and temperature; only the corner's process and passives act. Search of the
* trim code (benches/trim_search.inc: codes 0 and 31, then the pair that brackets 160 MHz), whose
* codes 0 and 31 give the trim span. Figures: error_pct = |f_best / 160 MHz - 1| * 100,
* margin_low_pct = (1 - f0 / 160 MHz) * 100, margin_high_pct = (f31 / 160 MHz - 1) * 100,
* code (best code) and f_mhz (its frequency).
* The core as extracted from its layout (hbc_core), the phase block hbc_phase as a schematic.
* Loads: a and b drive the phase block hbc_phase (schematic), ph1 and ph2 250 fF of kit MIM.
.include spice/hbc_core.spice

* supply: a source of {vdd} through about 3 ohm of kit rsil (set to 1.2 V in .control)
vsup vsup_s 0 {vdd}
xrsup vsup_s VDD 0 rsil w=5e-6 l=2e-6 m=1 b=0
* enable: a 100 ps edge at 0.2 ns through a kit buffer; the ring is at rest at the operating point
ven en_s 0 pwl(0 0 0.2n 0 0.3n {vdd})
xben en en_s VDD 0 sg13g2_buf_1
* trim code: dc sources (0 or the supply) through kit buffers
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
* Each transient ends at the 5th rise of a after 12.2 ns, the last crossing that its measure
* needs (option autostop), so the run keeps the window's figures and skips the rest.
ehalf supply_half 0 vsup_s 0 0.5
.meas tran window_end when v(a)=v(supply_half) rise=5 td=12.2n
.save v(a) v(b) v(supply_half)

.control
* reltol 1e-3 here (the configuration's 1e-4 elsewhere), as in the drift bench's search of the
* same code; the step stays at most 50 ps. Against the deck at 1e-4 the frequencies moved by 0.1%
* at most and the codes not at all: error_pct 0.814 / 0.588 / 0.234 against 0.841 / 0.492 / 0.153
* at typical / slow_cold / fast_hot, margins within 0.16 (extracted core), in half the CPU time.
option reltol=1e-3
option autostop
option temp=27
alter vsup dc = 1.2
alter ven pwl = [ 0 0 0.2n 0 0.3n 1.2 ]
set trim_node = a
set trim_tstop = 60n
set trim_tstep = 50p
set trim_from = 12.2n
set trim_vhigh = 1.2
.include benches/trim_search.inc
* the ends of the span, codes 0 and 31 (skipped where the search measured them)
setplot const
let fend = vector(2)
let fend[0] = trim_fc[0]
let fend[1] = trim_fc[31]
let kend = 0
while kend < 2
  if fend[kend] = 0
    let vend = 1.2 * kend
    alter vcode0 dc = $&vend
    alter vcode1 dc = $&vend
    alter vcode2 dc = $&vend
    alter vcode3 dc = $&vend
    alter vcode4 dc = $&vend
    tran 50p 60n
    let tend = -1
    meas tran tend trig v(a) val=0.6 td=12.2n rise=1 targ v(a) val=0.6 td=12.2n rise=5
    if tend <= 0
      echo Error: trim: no 4 periods at the end code $&const.kend
      quit
    end
    let const.fend[const.kend] = 4 / tend / 1e6
  end
  let kend = kend + 1
end
let f0 = fend[0]
let f31 = fend[1]
let error_pct = abs(trim_fmhz / 160 - 1) * 100
let margin_low_pct = (1 - f0 / 160) * 100
let margin_high_pct = (f31 / 160 - 1) * 100
let code = trim_code
let f_mhz = trim_fmhz
let cmim_ff = @c.xcph1.c1[capacitance] * 1e15
echo cmim_ff = $&cmim_ff
echo f0_mhz = $&f0
echo f31_mhz = $&f31
echo error_pct = $&error_pct
echo margin_low_pct = $&margin_low_pct
echo margin_high_pct = $&margin_high_pct
echo code = $&code
echo f_mhz = $&f_mhz
* quit here: ngspice would otherwise run the deck's .meas once more on the const plot
quit
.endc
.end
