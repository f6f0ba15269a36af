hawburstclock model points: ring current and frequency of the core at a few codes, for the model's fit
* The core (bias, DAC and ring of hbc_core) loaded by the phase block and 250 fF per phase, as in
* benches/trim.sp. benches/model.py gives the trim code (from benches/trim_core.sp at 1.2 V and
* 27 C) on the .param line model_trim. Each point is one transient from the operating point at
* its code, supply and temperature, with the ring at rest: its first point gives the ring
* current, and the ring's first period after the enable edge gives the frequency, as in
* benches/trim_steps.sp. The supply points are operating points alone.
.include spice/hbc_core.spice

vsup vsup_s 0 {vdd}
xrsup vsup_s VDD 0 rsil w=5e-6 l=2e-6 m=1 b=0
ven en_s 0 pwl(0 0 0.2n 0 0.3n {vdd})
xben en en_s VDD 0 sg13g2_buf_1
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
xdut en 0 0 code4 code3 code2 code1 code0 a b VDD 0 hbc_core
xph a b ph1 ph2 cclk VDD 0 hbc_phase
xcph1 ph1 0 cap_cmim w=12.85e-6 l=12.85e-6 m=1
xcph2 ph2 0 cap_cmim w=12.85e-6 l=12.85e-6 m=1

* ring current sense: a copy of a stage's starve device (3.1u/0.5u) on the core's own vbp, its
* drain held 0.6 V below the supply at every supply, so that the sense's own output conductance
* stays out of the supply share. Its gate adds about 2 fF to vbp, beside the 37 fF decoupling.
vrep rep_d VDD dc -0.6
xmrep rep_d xdut.vbp VDD VDD sg13_lv_pmos w=3.1u l=0.5u ng=1 m=1

* Each transient ends at a's second fall (option autostop). The first period reads 0.4 to 0.6%
* above the trim bench's window (12.2 ns on, 4 periods) and the first four periods 0.2%, at codes
* 0 and 31 at fast_hot; the fit and the comparison both take the first period, at a quarter of
* the CPU time of four.
ehalf supply_half 0 vsup_s 0 0.5
.meas tran window_end when v(a)=v(supply_half) fall=2
.save v(a) v(supply_half) i(vrep)

* the trim code, and 1 for the drift grid of the records (benches/model.py --drift), read
* through sources
.param model_trim=-1
.param model_drift=0
vtrim trim_flag 0 dc {model_trim}
vdrift drift_flag 0 dc {model_drift}

.control
* reltol 3e-3 and a step of at most 35 ps, as benches/trim_steps.sp; the operating point goes
* straight to gmin stepping, as there
option reltol=3e-3
option noopiter
option autostop
setplot const
let vcorner = @vsup[dc]
set tcorner = $temp
let tc = $tcorner
let drift = @vdrift[dc]
let trim_raw = @vtrim[dc]
let trim_code = floor(trim_raw + 0.5)
if trim_raw < 0 | trim_code > 31 | abs(trim_raw - trim_code) > 1e-6
  echo Error: model: the trim code $&trim_raw is not one of 0 to 31
  quit
end

* points: code, supply, temperature, and 1 for a transient or 0 for the operating point alone
let point_code = vector(20) * 0
let point_vdd = vector(20) * 0 + vcorner
let point_temp = vector(20) * 0 + tc
let point_tran = vector(20) * 0

* the fit codes 0 and 31, then the compared codes 8, 16 and the trim code
compose corner_codes values 0 31 8 16
let n = 0
while n < 4
  let point_code[n] = corner_codes[n]
  let point_tran[n] = 1
  let n = n + 1
end
if trim_code ne 0 & trim_code ne 31 & trim_code ne 8 & trim_code ne 16
  let point_code[n] = trim_code
  let point_tran[n] = 1
  let n = n + 1
end

* supply share: code 0 at the corner's supply less and more 5%
let point_vdd[n] = vcorner * 0.95
let n = n + 1
let point_vdd[n] = vcorner * 1.05
let n = n + 1

* drift grid at the trim code: every other supply and temperature
if drift > 0
  compose grid_vdd values 1.08 1.2 1.32
  compose grid_temp values -40 27 85
  let row_vdd = 0
  while row_vdd < 3
    let row_temp = 0
    while row_temp < 3
      if abs(grid_vdd[row_vdd] - vcorner) > 1e-6 | abs(grid_temp[row_temp] - tc) > 1e-6
        let point_code[n] = trim_code
        let point_vdd[n] = grid_vdd[row_vdd]
        let point_temp[n] = grid_temp[row_temp]
        let point_tran[n] = 1
        let n = n + 1
      end
      let row_temp = row_temp + 1
    end
    let row_vdd = row_vdd + 1
  end
end
let points = n

let k = 0
while k < points
  setplot const
  let pc = point_code[k]
  let pv = point_vdd[k]
  let pvh = pv / 2
  let pt = point_temp[k]
  let pf = 0
  let pcur = 0
  let pv0 = pv * (pc - 2 * floor(pc / 2))
  let pv1 = pv * (floor(pc / 2) - 2 * floor(pc / 4))
  let pv2 = pv * (floor(pc / 4) - 2 * floor(pc / 8))
  let pv3 = pv * (floor(pc / 8) - 2 * floor(pc / 16))
  let pv4 = pv * floor(pc / 16)
  alter vcode0 dc = $&pv0
  alter vcode1 dc = $&pv1
  alter vcode2 dc = $&pv2
  alter vcode3 dc = $&pv3
  alter vcode4 dc = $&pv4
  alter vsup dc = $&pv
  alter ven pwl = [ 0 0 0.2n 0 0.3n $&pv ]
  option temp=$&pt
  if point_tran[k] > 0
    tran 35p 40n
    let pcur = i(vrep)[0] * 1e6
    let ptm = -1
    meas tran ptm trig v(a) val=$&const.pvh fall=1 targ v(a) val=$&const.pvh fall=2
    if ptm <= 0
      echo Error: model: no full period at code $&const.pc, $&const.pv V, $&const.pt C
      quit
    end
    let const.pf = 1 / ptm / 1e6
  else
    op
    let pcur = i(vrep) * 1e6
  end
  let const.pcur = pcur
  setplot const
  echo model point code $&pc vdd $&pv temp $&pt current_ua $&pcur freq_mhz $&pf
  let k = k + 1
end
* quit here: ngspice would otherwise run the deck's .meas once more on the const plot
quit
.endc
.end
