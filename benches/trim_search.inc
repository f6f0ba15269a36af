* trim_search.inc: search of the 5-bit trim code nearest 160 MHz, as .control lines.
* Include it inside a deck's .control block. The deck first sets
*   set trim_node  = a       node whose period is measured (the deck saves it: .save v(a))
*   set trim_tstop = 60n     length of each transient: trim_from + 5 periods of the slowest code
*   set trim_tstep = 50p     transient step
*   set trim_from  = 14n     start of the measured window, after the ring's enable edge
*   set trim_vhigh = 1.2     high level of the code sources; crossings are at trim_vhigh/2
* and may set
*   set trim_tran = "0 1n uic"  more arguments of each tran (tstart, tmax, uic); default none
*   set trim_guess              codes 0 and 31 only place the pair (see below)
* and names its code sources vcode4 .. vcode0 (dc 0 or trim_vhigh). Each transient starts from
* the deck's operating point (ring at rest), or from a power-up with uic in trim_tran, and the
* deck's enable edge. The period is the time
* from the 1st to the 5th rising half-supply crossing after trim_from, over 4.
* Search: codes 0 and 31 first; unless 160 MHz lies outside them, linear interpolation between
* them gives the lower code of a pair. That code is measured first and moves down a code at a time
* while it lies above 160 MHz; then its upper neighbour is measured, and the pair moves up until it
* brackets 160 MHz (f(c) <= 160 < f(c + 1)). The nearer of the two is kept. On a code-monotonic
* ring this is the code that a binary search finds, usually in 4 transients in place of 6, and the
* trim bench needs codes 0 and 31 anyway.
* With trim_guess, codes 0 and 31 are measured over their first period only (from the 1st to the
* 2nd falling crossing after the enable edge, as in benches/trim_steps.sp) and only place the
* pair. The pair is measured over the full window and walks as above, stopping at code 0 or 31, so
* the code is the same. Every transient then ends at its last crossing by breakpoints (stop when),
* and the deck must hold no .meas line, because an interrupted tran evaluates them and prints an
* error. delete all clears the breakpoints and also the saves, so the search saves v(trim_node)
* again before each tran and leaves only it saved. Setting the time breakpoint of a transient while
* the last one is paused prints a warning (breakpoint in the past) that can be ignored.
* Leaves vectors trim_code and trim_fmhz (in the const plot) and the sources at trim_code;
* trim_fc[c] holds each measured code's MHz over the full window (0 where not measured). Its
* names all begin with trim_; it leaves const as the current plot.
* A failed measure prints "Error: ..." and stops ngspice.
if $?trim_tran = 0
  set trim_tran = ""
end
setplot const
let trim_guessing = 0
if $?trim_guess
  let trim_guessing = 1
end
let trim_fc = vector(32) * 0
let trim_ends = vector(2) * 0
let trim_code = 0
let trim_fmhz = 0
let trim_pair = -1
let trim_done = 0
let trim_round = 0
let trim_try = -1
let trim_short = 0
let trim_k = 0
let trim_vh = $trim_vhigh / 2
let trim_stop = $trim_tstop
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
  let trim_short = 0
  if trim_ends[0] = 0
    let trim_try = 0
    let trim_short = trim_guessing
  else
    if trim_ends[1] = 0
      let trim_try = 31
      let trim_short = trim_guessing
    else
      if trim_guessing = 0 & trim_fc[0] >= 160
        let trim_code = 0
        let trim_done = 1
      else
        if trim_guessing = 0 & trim_fc[31] <= 160
          let trim_code = 31
          let trim_done = 1
        else
          if trim_pair < 0
            if trim_ends[1] <= trim_ends[0]
              echo Error: trim search: code 31 is not faster than code 0
              quit
            end
            let trim_pair = floor(31 * (160 - trim_ends[0]) / (trim_ends[1] - trim_ends[0]))
            if trim_pair > 30
              let trim_pair = 30
            end
            if trim_pair < 0
              let trim_pair = 0
            end
          end
          if trim_fc[trim_pair] = 0
            let trim_try = trim_pair
          else
            if trim_fc[trim_pair] > 160
              if trim_pair = 0
                let trim_code = 0
                let trim_done = 1
              else
                let trim_pair = trim_pair - 1
              end
            else
              if trim_fc[trim_pair + 1] = 0
                let trim_try = trim_pair + 1
              else
                if trim_fc[trim_pair + 1] <= 160
                  if trim_pair = 30
                    let trim_code = 31
                    let trim_done = 1
                  else
                    let trim_pair = trim_pair + 1
                  end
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
    if trim_guessing = 0
      tran $trim_tstep $trim_tstop $trim_tran
    else
      delete all
      save $trim_node

      * first period: the 2nd fall after the enable edge
      if trim_short = 1
        stop when v($trim_node) < $&trim_vh
        tran $trim_tstep $trim_tstop $trim_tran
        if length(time) < 2
          echo Error: trim search: $trim_node starts below half supply at code $&const.trim_try
          quit
        end
        let const.trim_k = 0
        while const.trim_k < 2
          if time[length(time) - 1] < const.trim_stop
            delete all
            if const.trim_k = 0
              stop when v($trim_node) > $&const.trim_vh
            else
              stop when v($trim_node) < $&const.trim_vh
            end
            resume
          end
          let const.trim_k = const.trim_k + 1
        end

      * full window: the 5th rise after trim_from
      else
        stop when time > $trim_from
        tran $trim_tstep $trim_tstop $trim_tran
        let const.trim_k = 0
        while const.trim_k < 5
          if time[length(time) - 1] < const.trim_stop
            if v($trim_node)[length(time) - 1] > const.trim_vh
              delete all
              stop when v($trim_node) < $&const.trim_vh
              resume
            end
          end
          if time[length(time) - 1] < const.trim_stop
            delete all
            stop when v($trim_node) > $&const.trim_vh
            resume
          end
          let const.trim_k = const.trim_k + 1
        end
      end
      delete all
      save $trim_node
    end
    let trim_tm = -1
    if const.trim_short = 1
      meas tran trim_tm trig v($trim_node) val=$&const.trim_vh fall=1 targ v($trim_node) val=$&const.trim_vh fall=2
      if trim_tm <= 0
        echo Error: trim search: no period on $trim_node at code $&const.trim_try
        quit
      end
      let const.trim_ends[floor(const.trim_try / 31)] = 1 / trim_tm / 1e6
    else
      meas tran trim_tm trig v($trim_node) val=$&const.trim_vh td=$trim_from rise=1 targ v($trim_node) val=$&const.trim_vh td=$trim_from rise=5
      if trim_tm <= 0
        echo Error: trim search: no 4 periods on $trim_node after $trim_from at code $&const.trim_try
        quit
      end
      let const.trim_fc[const.trim_try] = 4 / trim_tm / 1e6
      if const.trim_try = 0 | const.trim_try = 31
        let const.trim_ends[floor(const.trim_try / 31)] = const.trim_fc[const.trim_try]
      end
    end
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
