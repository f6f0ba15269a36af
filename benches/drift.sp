* hawburstclock drift bench: the core (bias, trim DAC, ring) is trimmed at 1.2 V and 27 C
* (benches/trim_search.inc), then run with that code held at the corner's supply and
* temperature. Figure: deviation_pct = 100 * |f / f_trim - 1| (also f_mhz, f_trim_mhz, code).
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
* Each transient ends at the last crossing that its measure needs, by breakpoints (stop when) in
* the search and below, so the deck holds no .meas line.
.save v(a)

.control
* reltol 1e-3 here (the configuration's 1e-4 elsewhere): the step stays at most 50 ps (the
* transients' step). At typical, -40 C, 1.08 V (the worst point of typical) deviation_pct read
* 8.97 against 9.06 at 1e-4, in less than half the CPU time (schematic).
option reltol=1e-3
* the corner's supply and temperature, kept for after the trim
let vcorner = @vsup[dc]
set tcorner = $temp
option temp=27
alter vsup dc = 1.2
alter ven pwl = [ 0 0 0.2n 0 0.3n 1.2 ]
set trim_node = a
set trim_tstop = 60n
set trim_tstep = 50p
set trim_from = 12.2n
set trim_vhigh = 1.2
set trim_guess
.include benches/trim_search.inc
* back to the corner, the code held (code sources at the corner's supply)
setplot const
option temp=$tcorner
alter vsup dc = $&vcorner
alter ven pwl = [ 0 0 0.2n 0 0.3n $&vcorner ]
let vc0 = vcorner * (trim_code - 2 * floor(trim_code / 2))
let vc1 = vcorner * (floor(trim_code / 2) - 2 * floor(trim_code / 4))
let vc2 = vcorner * (floor(trim_code / 4) - 2 * floor(trim_code / 8))
let vc3 = vcorner * (floor(trim_code / 8) - 2 * floor(trim_code / 16))
let vc4 = vcorner * floor(trim_code / 16)
alter vcode0 dc = $&vc0
alter vcode1 dc = $&vc1
alter vcode2 dc = $&vc2
alter vcode3 dc = $&vc3
alter vcode4 dc = $&vc4
let vhalf = vcorner / 2

* to the 5th rise after 12.2 ns
delete all
save a
stop when time > 12.2n
tran 50p 60n
let k = 0
while k < 5
  if time[length(time) - 1] < 60n
    if v(a)[length(time) - 1] > const.vhalf
      delete all
      stop when v(a) < $&const.vhalf
      resume
    end
  end
  if time[length(time) - 1] < 60n
    delete all
    stop when v(a) > $&const.vhalf
    resume
  end
  let k = k + 1
end
delete all
let tdrift = -1
meas tran tdrift trig v(a) val=$&const.vhalf td=12.2n rise=1 targ v(a) val=$&const.vhalf td=12.2n rise=5
if tdrift <= 0
  echo Error: drift: no 4 periods at the corner with code $&const.trim_code
  quit
end
let f_mhz = 4 / tdrift / 1e6
let deviation_pct = 100 * abs(f_mhz / const.trim_fmhz - 1)
echo code = $&const.trim_code
echo f_trim_mhz = $&const.trim_fmhz
echo f_mhz = $&f_mhz
echo deviation_pct = $&deviation_pct
* quit here: ngspice would otherwise run the deck's .meas once more on the const plot
quit
.endc
.end
