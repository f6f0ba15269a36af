hawburstclock bad_strobe: a runt, a bouncing fall and a slow ramp on the strobe, one whole burst each
* The whole circuit on transistors (benches/top_fixture.inc) at the corner, code 16 held (the
* trigger does not depend on the ring's speed), from power-up (benches/power_up.inc: init held
* to 2 us, the trigger armed from then on). One badly shaped strobe a run, chosen by shape:
*   1  runt: the source falls at 2.5 us and rises again 3 ns later
*   2  bounce: the source falls at 2.5 us, bounces back up twice for 1 ns at 2 ns spacing,
*      then stays low for 100 ns
*   3  slow ramp: the source falls from 1.2 V to 0 over 2 us from 2.5 us and stays low
* The source drives the pin through the fixture's kit buffer, rppd and MIM, so the bounces
* reach the pin as swings of about 0.35 to 0.85 V and the ramp as a fall of 14 to 15 ns
* (10 to 90%; printed as strobe_fall_ns). The IP must either ignore the strobe or give one
* whole burst: benches/bad_strobe_measure.py judges the record from the strobe's first fall at
* the pin to its end, which holds the burst and 80 ns or more after it at every corner.
.include benches/top_fixture.inc
.param shape=1
vpar shape_n 0 dc {shape}
rpar shape_n 0 1meg

.control
.include benches/power_up.inc
setplot const
* rounded: the parameter can read 3 + 4e-16
let sh = floor(@vpar[dc] + 0.5)
let ts = 2.5e-6
let tstop = 2.85e-6
* corners {time, level} of the shape at the source (1.2 V at rest)
if sh = 1
  let corner_t = ts + vector(4) * 0
  let corner_t[1] = ts + 100e-12
  let corner_t[2] = ts + 3e-9
  let corner_t[3] = ts + 3.1e-9
  let corner_v = vector(4) * 0
  let corner_v[0] = 1.2
  let corner_v[3] = 1.2
else
  if sh = 2
    let corner_t = ts + vector(12) * 0
    let corner_v = vector(12) * 0
    let k = 0
    while k < 3
      let corner_t[4 * k] = ts + k * 2e-9
      let corner_t[4 * k + 1] = ts + k * 2e-9 + 100e-12
      let corner_t[4 * k + 2] = ts + k * 2e-9 + 1e-9
      let corner_t[4 * k + 3] = ts + k * 2e-9 + 1.1e-9
      let corner_v[4 * k] = 1.2
      let corner_v[4 * k + 3] = 1.2
      let k = k + 1
    end
    let corner_t[10] = ts + 4e-9 + 100e-9
    let corner_t[11] = ts + 4e-9 + 100.1e-9
  else
    if sh = 3
      let corner_t = ts + vector(2) * 0
      let corner_t[1] = ts + 2e-6
      let corner_v = vector(2) * 0
      let corner_v[0] = 1.2
      let tstop = 4e-6
    else
      echo Error: shape is neither 1, 2 nor 3
      quit
    end
  end
end
* the fixture's strobe source keeps its length: the shape's corners after a first one at
* (0, 1.2 V), the rest held at the last level 1 ns apart past the end of the record
reset
let spw = @vstrobe[pwl]
let n = length(spw) / 2
let m = length(corner_t)
if n < m + 1
  echo Error: the strobe source holds fewer corners than the shape
  quit
end
let spw[0] = 0
let spw[1] = 1.2
let k = 0
while k < n - 1
  if k < m
    let spw[2 * k + 2] = corner_t[k]
    let spw[2 * k + 3] = corner_v[k]
  else
    let spw[2 * k + 2] = 20e-6 + (k - m) * 1e-9
    let spw[2 * k + 3] = corner_v[m - 1]
  end
  let k = k + 1
end
alter @vstrobe[pwl] = spw
alter vcode4 dc = 1.2
tran 100p $&tstop 0 1n uic
let vhalf = vcorner / 2
let v90 = 0.9 * vcorner
let v10 = 0.1 * vcorner
let t_fall = -1
meas tran t_fall trig v(strobe) val=$&v90 fall=1 td=2.4u targ v(strobe) val=$&v10 fall=1 td=2.4u
if t_fall <= 0
  echo Error: the strobe's fall at the pin was not measured
  quit
end
let strobe_fall_ns = t_fall * 1e9
print strobe_fall_ns
set wr_singlescale
set wr_vecnames
wrdata bad_strobe.dat v(strobe) v(ph1) v(ph2) v(vsrc)
.endc
.end
