hawburstclock core trim: the code nearest 160 MHz at 1.2 V and 27 C, for the whole-circuit benches
* The circuit, search and integration of benches/trim.sp (bias, DAC and ring of hbc_core loaded
* by the phase block, ph1 and ph2 on 250 fF of MIM), each transient from the operating point with
* the ring at rest, so that the code is the trim bench's own. Codes 0 and 31 are measured over
* their first period only (trim_guess), which only places the pair that the search measures.
* benches/whole_circuit.py runs it before a whole-circuit bench and holds the code it prints.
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
.save v(a)

.control
option reltol=1e-3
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
setplot const
let trim_core_code = trim_code
let trim_core_mhz = trim_fmhz
print trim_core_code
print trim_core_mhz
quit
.endc
.end
