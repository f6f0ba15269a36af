* hawburstclock startup bench: bias, trim DAC and ring at rest (hbc_core, en = 0, code 16) from
* a supply ramp of {tramp_us} us from 0 V, every node at zero (uic).
* Figures:
*   settle_us       time from the end of the ramp until the nbias-derived current is within 2%
*                   of its final value (0 if it is within 2% by the end of the ramp)
*   ibias_ua        that current at the end: (24 + 16) x the current of a bench copy of one DAC
*                   unit (0.5u/20u, gate on nbias): the DAC output current at code 16 without
*                   the VDD-proportional share Ivdd (the ring's starve devices carry 3.1 x it)
*   final_match_pct 100 * |I_total(end) / I_total(operating point) - 1|, I_total the current of
*                   a bench copy of a ring PMOS starve device (3.1u/0.5u, gate on vbp, Ivdd in)
*   st_mv           the start-up node at the end (the start-up device is off when this is low)
* The copies only load nbias and vbp with their gates (0.14 pF beside about 9 pF on nbias).
* Schematic of hbc_bias, hbc_dac, hbc_ring, hbc_phase.
.include spice/hbc_core.spice
.param tramp_us=0.1

* supply: ramp from 0 V to {vdd} in {tramp_us} us, through about 3 ohm of kit rsil; its dc
* value ({vdd}) sets the operating point that the end of the transient is compared with
vsup vsup_s 0 dc {vdd} pwl(0 0 {tramp_us*1u} {vdd})
xrsup vsup_s VDD 0 rsil w=5e-6 l=2e-6 m=1 b=0
vpar tr_n 0 dc {tramp_us}
rpar tr_n 0 1meg
* ring held at rest: en low through a kit buffer; code 16 through kit buffers (code4 follows
* the supply)
ven en_s 0 dc 0
xben en en_s VDD 0 sg13g2_buf_1
xbc4 code4 VDD VDD 0 sg13g2_buf_1
xbc3 code3 0 VDD 0 sg13g2_buf_1
xbc2 code2 0 VDD 0 sg13g2_buf_1
xbc1 code1 0 VDD 0 sg13g2_buf_1
xbc0 code0 0 VDD 0 sg13g2_buf_1
* start = idle = 0: the ring runs free here, its start pull-down off (it acts only on a burst's first edge).
xdut en 0 0 code4 code3 code2 code1 code0 a b VDD 0 hbc_core
* a and b load: the phase block, each phase on 250 fF of kit MIM (12.85u x 12.85u)
xph a b ph1 ph2 cclk VDD 0 hbc_phase
xcph1 ph1 0 cap_cmim w=12.85e-6 l=12.85e-6 m=1
xcph2 ph2 0 cap_cmim w=12.85e-6 l=12.85e-6 m=1
* measuring copies, drains to VDD / VSS through zero-volt ammeters
xrepn repn_d xdut.nbias 0 0 sg13_lv_nmos w=0.5u l=20u ng=1 m=1
vrepn VDD repn_d dc 0
xrepp repp_d xdut.vbp VDD VDD sg13_lv_pmos w=3.1u l=0.5u ng=1 m=1
vrepp repp_d 0 dc 0
.save i(vrepn) i(vrepp) v(xdut.xbias.st) v(VDD)

.control
setplot const
let tramp = @vpar[dc] * 1e-6
let itop = 0
let ibop = 0
op
let itop = i(vrepp)
let ibop = i(vrepn)
setplot const
let tstop = tramp + 10e-6
let tstep = tstop / 4000
tran $&tstep $&tstop uic
let inb = i(vrepn)
let itot = i(vrepp)
let n = length(inb) - 1
let iend = inb[n]
let itend = itot[n]
* the last time point outside the 2% band, searched from the end
let tv = time
let tlast = 0
let k = n
while k > 0
  if abs(inb[k] - iend) > 0.02 * abs(iend)
    let tlast = tv[k]
    break
  end
  let k = k - 1
end
let ds = (tlast - const.tramp) / 1e-6
let settle_us = (ds + abs(ds)) / 2
let ibias_ua = 40 * iend * 1e6
let final_match_pct = 100 * abs(itend / const.itop - 1)
let stv = v(xdut.xbias.st)
let st_mv = 1000 * stv[n]
let i_total_op_ua = 1e6 * const.itop
let i_total_end_ua = 1e6 * itend
echo settle_us = $&settle_us
echo ibias_ua = $&ibias_ua
echo final_match_pct = $&final_match_pct
echo st_mv = $&st_mv
echo i_total_op_ua = $&i_total_op_ua
echo i_total_end_ua = $&i_total_end_ua
.endc
.end
