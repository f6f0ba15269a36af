* trim_search.inc: binary search of the 5-bit trim code for 160 MHz, as .control lines.
* Include it inside a deck's .control block. The deck first sets
*   set trim_node  = a       node whose period is measured (the deck saves it: .save v(a))
*   set trim_tstop = 60n     length of each transient: trim_from + 5 periods of the slowest code
*   set trim_tstep = 50p     transient step
*   set trim_from  = 14n     start of the measured window, after the ring's enable edge
*   set trim_vhigh = 1.2     high level of the code sources; crossings are at trim_vhigh/2
* and may set
*   set trim_tran = "0 1n uic"  more arguments of each tran (tstart, tmax, uic); default none
* and names its code sources vcode4 .. vcode0 (dc 0 or trim_vhigh). Each transient starts from
* the deck's operating point (ring at rest), or from a power-up with uic in trim_tran, and the
* deck's enable edge. The period is the time
* from the 1st to the 5th rising half-supply crossing after trim_from, over 4.
* Search: 5 steps set the bits from the MSB down (keep a bit while f <= 160 MHz), then the
* neighbour (code + 1) is checked and the code nearer 160 MHz kept. Codes measured once only.
* Leaves vectors trim_code and trim_fmhz (in the const plot) and the sources at trim_code;
* trim_fc[c] holds each measured code's MHz (0 where not measured). Its names all begin with
* trim_; it leaves const as the current plot. Typical cost: 6 transients.
* A failed measure prints "Error: ..." and stops ngspice.
if $?trim_tran = 0
  set trim_tran = ""
end
setplot const
let trim_fc = vector(32) * 0
let trim_code = 0
let trim_fmhz = 0
let trim_bit = 16
let trim_step = 0
let trim_try = 0
let trim_run = 0
let trim_vh = $trim_vhigh / 2
let trim_v0 = 0
let trim_v1 = 0
let trim_v2 = 0
let trim_v3 = 0
let trim_v4 = 0
while trim_step < 7
  if trim_step < 5
    let trim_try = trim_code + trim_bit
  else
    let trim_try = trim_code + trim_step - 5
  end
  let trim_run = 0
  if trim_try < 32
    if trim_fc[trim_try] = 0
      let trim_run = 1
    end
  end
  if trim_run = 1
    let trim_v0 = $trim_vhigh * (trim_try - 2 * floor(trim_try / 2))
    let trim_v1 = $trim_vhigh * (floor(trim_try / 2) - 2 * floor(trim_try / 4))
    let trim_v2 = $trim_vhigh * (floor(trim_try / 4) - 2 * floor(trim_try / 8))
    let trim_v3 = $trim_vhigh * (floor(trim_try / 8) - 2 * floor(trim_try / 16))
    let trim_v4 = $trim_vhigh * floor(trim_try / 16)
    alter vcode0 dc = $&trim_v0
    alter vcode1 dc = $&trim_v1
    alter vcode2 dc = $&trim_v2
    alter vcode3 dc = $&trim_v3
    alter vcode4 dc = $&trim_v4
    tran $trim_tstep $trim_tstop $trim_tran
    let trim_tm = -1
    meas tran trim_tm trig v($trim_node) val=$&const.trim_vh td=$trim_from rise=1 targ v($trim_node) val=$&const.trim_vh td=$trim_from rise=5
    if trim_tm <= 0
      echo Error: trim search: no 4 periods on $trim_node after $trim_from at code $&const.trim_try
      quit
    end
    let const.trim_fc[const.trim_try] = 4 / trim_tm / 1e6
  end
  if trim_step < 5
    if trim_fc[trim_try] <= 160
      let trim_code = trim_try
    end
    let trim_bit = trim_bit / 2
  else
    if trim_step = 6
      if trim_try < 32
        if abs(trim_fc[trim_try] - 160) < abs(trim_fc[trim_code] - 160)
          let trim_code = trim_try
        end
      end
    end
  end
  let trim_step = trim_step + 1
end
setplot const
let trim_fmhz = trim_fc[trim_code]
let trim_v0 = $trim_vhigh * (trim_code - 2 * floor(trim_code / 2))
let trim_v1 = $trim_vhigh * (floor(trim_code / 2) - 2 * floor(trim_code / 4))
let trim_v2 = $trim_vhigh * (floor(trim_code / 4) - 2 * floor(trim_code / 8))
let trim_v3 = $trim_vhigh * (floor(trim_code / 8) - 2 * floor(trim_code / 16))
let trim_v4 = $trim_vhigh * floor(trim_code / 16)
alter vcode0 dc = $&trim_v0
alter vcode1 dc = $&trim_v1
alter vcode2 dc = $&trim_v2
alter vcode3 dc = $&trim_v3
alter vcode4 dc = $&trim_v4
echo trim search: code $&trim_code at $&trim_fmhz MHz on $trim_node
