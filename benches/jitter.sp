* hawburstclock jitter bench (stretch row): an ESTIMATE of the ring's period jitter from .noise,
* since ngspice has no periodic noise analysis and its devices are silent in transient.
* Typical corner, code 11 (the typical trim code from the trim bench), the core as extracted
* from its layout (hbc_core), the phase block hbc_phase as a schematic.
*  - A transient of the core measures the period T; td = T / 14.
*  - Own noise of a stage: bench copies of a ring stage's pull-down path (NMOS inverter 0.3u/0.13u
*    on, NMOS starve 1.54u/0.5u) and pull-up path (PMOS inverter 0.6u/0.13u on, PMOS starve
*    3.1u/0.5u), their gates on noiseless copies of the operating vbn and vbp, the output held
*    at VDD/2; .noise gives the current noise S_i(f) of each. A transition moves C dV = I td,
*    so sigma_td^2 = (1 / I^2) integral S_i(f) (sin(pi f td) / (pi f))^2 df; the 7 falling and
*    7 rising transitions of a period are independent.
*  - Bias noise, common to all stages: .noise of vbn and vbp in the core (bias, DAC, decoupling),
*    times gm / I of the starve copies; it moves the whole period: sigma_T^2 = integral
*    (gm / I)^2 S_v(f) (sin(pi f T) / (pi f))^2 df, each half of the period on one rail, the two
*    rails taken as fully correlated. Integrated from 1 MHz (the strobe rate: slower noise is a
*    frequency offset from burst to burst, not period jitter) to 100 GHz.
* Figure: period_jitter_ps (sqrt of the sum); also its parts.
* Loads: a and b drive the phase block hbc_phase (schematic), ph1 and ph2 250 fF of kit MIM.
.include spice/hbc_core.spice

vsup vsup_s 0 {vdd}
xrsup vsup_s VDD 0 rsil w=5e-6 l=2e-6 m=1 b=0
ven en_s 0 dc 0 pwl(0 0 0.2n 0 0.3n {vdd})
xben en en_s VDD 0 sg13g2_buf_1
* code 11 through kit buffers
xbc4 code4 0 VDD 0 sg13g2_buf_1
xbc3 code3 VDD VDD 0 sg13g2_buf_1
xbc2 code2 0 VDD 0 sg13g2_buf_1
xbc1 code1 VDD VDD 0 sg13g2_buf_1
xbc0 code0 VDD VDD 0 sg13g2_buf_1
* start = idle = 0: the ring runs free here, its start pull-down off (it acts only on a burst's first edge).
xdut en 0 0 code4 code3 code2 code1 code0 a b VDD 0 hbc_core
* a and b load: the phase block, each phase on 250 fF of kit MIM (12.85u x 12.85u)
xph a b ph1 ph2 cclk VDD 0 hbc_phase
xcph1 ph1 0 cap_cmim w=12.85e-6 l=12.85e-6 m=1
xcph2 ph2 0 cap_cmim w=12.85e-6 l=12.85e-6 m=1

* stage copies: pull-down and pull-up paths, output at VDD/2 through zero-volt ammeters whose
* currents the CCVS hn / hp turn into 1 V/A outputs for .noise
vgn gn 0 dc 0.45 ac 1
vgp gp 0 dc 0.6 ac 1
vmid mid 0 dc {vdd/2}
xcn_s cn_x gn 0 0 sg13_lv_nmos w=1.54u l=0.5u ng=1 m=1
xcn_i cn_o VDD cn_x 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
vamn mid cn_o dc 0
xcp_s cp_x gp VDD VDD sg13_lv_pmos w=3.1u l=0.5u ng=1 m=1
xcp_i cp_o 0 cp_x VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
vamp cp_o mid dc 0
hn hn_o 0 vamn 1
hp hp_o 0 vamp 1
rhn hn_o 0 1g
rhp hp_o 0 1g

* The transient ends at the 5th rise of a after 12.2 ns, the last crossing that its measure
* needs (option autostop).
ehalf supply_half 0 vsup_s 0 0.5
.meas tran window_end when v(a)=v(supply_half) rise=5 td=12.2n

.control
* ngspice's .noise does not run under KLU (the configurations' solver): Sparse 1.3 here.
option sparse
option autostop
setplot const
let vhalf = @vsup[dc] / 2
let tper = 0
let in0 = 0
let ip0 = 0
let gmn = 0
let gmp = 0
* the period at code 11
tran 50p 60n
let tp4 = -1
meas tran tp4 trig v(a) val=$&const.vhalf td=12.2n rise=1 targ v(a) val=$&const.vhalf td=12.2n rise=5
if tp4 <= 0
  echo Error: jitter: no 4 periods
  quit
end
let tper = tp4 / 4
setplot const
let td = tper / 14
* the operating vbn, vbp onto the noiseless gates of the stage copies
op
let vbn0 = v(xdut.vbn)
let vbp0 = v(xdut.vbp)
let in0 = abs(i(vamn))
let ip0 = abs(i(vamp))
alter vgn dc = $&vbn0
alter vgp dc = $&vbp0
op
let in0 = abs(i(vamn))
let ip0 = abs(i(vamp))
let gmn = @n.xcn_s.nsg13_lv_nmos[gm]
let gmp = @n.xcp_s.nsg13_lv_pmos[gm]
setplot const
let sumn = 0
let sump = 0
let sumbn = 0
let sumbp = 0
* own noise of the pull-down and the pull-up path (each noise run leaves its integral as the
* current plot; setplot previous goes to its spectrum)
noise v(hn_o) vgn dec 20 1e6 1e11
setplot previous
let sn = onoise_spectrum
let fq = frequency
let k = 1
while k < length(fq)
  let fa = fq[k - 1]
  let fb = fq[k]
  let wa = (sin(pi * fa * const.td) / (pi * fa))^2
  let wb = (sin(pi * fb * const.td) / (pi * fb))^2
  let const.sumn = const.sumn + 0.5 * (sn[k - 1]^2 * wa + sn[k]^2 * wb) * (fb - fa)
  let k = k + 1
end
noise v(hp_o) vgp dec 20 1e6 1e11
setplot previous
let sn = onoise_spectrum
let fq = frequency
let k = 1
while k < length(fq)
  let fa = fq[k - 1]
  let fb = fq[k]
  let wa = (sin(pi * fa * const.td) / (pi * fa))^2
  let wb = (sin(pi * fb * const.td) / (pi * fb))^2
  let const.sump = const.sump + 0.5 * (sn[k - 1]^2 * wa + sn[k]^2 * wb) * (fb - fa)
  let k = k + 1
end
* bias noise on vbn and vbp, weighted over a whole period
noise v(xdut.vbn) vgn dec 20 1e6 1e11
setplot previous
let sn = onoise_spectrum
let fq = frequency
let k = 1
while k < length(fq)
  let fa = fq[k - 1]
  let fb = fq[k]
  let wa = (sin(pi * fa * const.tper) / (pi * fa))^2
  let wb = (sin(pi * fb * const.tper) / (pi * fb))^2
  let const.sumbn = const.sumbn + 0.5 * (sn[k - 1]^2 * wa + sn[k]^2 * wb) * (fb - fa)
  let k = k + 1
end
noise v(xdut.vbp) vgn dec 20 1e6 1e11
setplot previous
let sn = onoise_spectrum
let fq = frequency
let k = 1
while k < length(fq)
  let fa = fq[k - 1]
  let fb = fq[k]
  let wa = (sin(pi * fa * const.tper) / (pi * fa))^2
  let wb = (sin(pi * fb * const.tper) / (pi * fb))^2
  let const.sumbp = const.sumbp + 0.5 * (sn[k - 1]^2 * wa + sn[k]^2 * wb) * (fb - fa)
  let k = k + 1
end
setplot const
if sumn <= 0 | sump <= 0 | sumbn <= 0 | sumbp <= 0
  echo Error: jitter: a noise analysis gave no spectrum
  quit
end
let own_ps = 1e12 * sqrt(7 * (sumn / in0^2 + sump / ip0^2))
let bias_ps = 1e12 * 0.5 * ((gmn / in0) * sqrt(sumbn) + (gmp / ip0) * sqrt(sumbp))
let period_jitter_ps = sqrt(own_ps^2 + bias_ps^2)
let period_ns = tper * 1e9
let i_stage_ua = in0 * 1e6
echo period_ns = $&period_ns
echo i_stage_ua = $&i_stage_ua
echo own_ps = $&own_ps
echo bias_ps = $&bias_ps
echo period_jitter_ps = $&period_jitter_ps
* quit here: ngspice would otherwise run the deck's .meas once more on the last plot
quit
.endc
.end
