* trim_search.inc: search of the 5-bit trim code nearest 160 MHz, as .control lines.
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
* Search: codes 0 and 31 first; unless 160 MHz lies outside them, the code found by linear
* interpolation between them and its upper neighbour are measured, and the pair moves a code at a
* time until it brackets 160 MHz (f(c) <= 160 < f(c + 1)); the nearer of the two is kept. On a
* code-monotonic ring this is the code that a binary search finds, usually in 4 transients in
* place of 6, and the trim bench needs codes 0 and 31 anyway.
* Leaves vectors trim_code and trim_fmhz (in the const plot) and the sources at trim_code;
* trim_fc[c] holds each measured code's MHz (0 where not measured). Its names all begin with
* trim_; it leaves const as the current plot.
* A failed measure prints "Error: ..." and stops ngspice.
if $?trim_tran = 0
  set trim_tran = ""
end
setplot const
let trim_fc = vector(32) * 0
let trim_code = 0
let trim_fmhz = 0
let trim_pair = -1
let trim_done = 0
let trim_round = 0
let trim_try = -1
let trim_vh = $trim_vhigh / 2
let trim_v0 = 0
let trim_v1 = 0
let trim_v2 = 0
let trim_v3 = 0
let trim_v4 = 0
while trim_done = 0
  let trim_round = trim_round + 1
  if trim_round > 40
    echo Error: trim search: no code brackets 160 MHz after 40 rounds
    quit
  end

  * next code to measure, or the end
  let trim_try = -1
  if trim_fc[0] = 0
    let trim_try = 0
  else
    if trim_fc[31] = 0
      let trim_try = 31
    else
      if trim_fc[0] >= 160
        let trim_code = 0
        let trim_done = 1
      else
        if trim_fc[31] <= 160
          let trim_code = 31
          let trim_done = 1
        else
          if trim_pair < 0
            let trim_pair = floor(31 * (160 - trim_fc[0]) / (trim_fc[31] - trim_fc[0]))
            if trim_pair > 30
              let trim_pair = 30
            end
          end
          if trim_fc[trim_pair] = 0
            let trim_try = trim_pair
          else
            if trim_fc[trim_pair + 1] = 0
              let trim_try = trim_pair + 1
            else
              if trim_fc[trim_pair] > 160
                let trim_pair = trim_pair - 1
              else
                if trim_fc[trim_pair + 1] <= 160
                  let trim_pair = trim_pair + 1
                else
                  let trim_code = trim_pair
                  if abs(trim_fc[trim_pair + 1] - 160) < abs(trim_fc[trim_pair] - 160)
                    let trim_code = trim_pair + 1
                  end
                  let trim_done = 1
                end
              end
            end
          end
        end
      end
    end
  end

  * one transient at trim_try
  if trim_try >= 0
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
    setplot const
  end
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
