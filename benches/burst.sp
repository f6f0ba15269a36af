hawburstclock burst: the code of the core at 1.2 V and 27 C held, then two strobes 1 us apart at the corner
* The whole circuit on transistors (benches/top_fixture.inc). benches/whole_circuit.py first
* finds the trim code on the core (benches/trim_core.sp: the code nearest 160 MHz at 1.2 V and
* 27 C) and gives it to this deck; run plainly, the deck searches it on the whole circuit in
* tester mode (benches/trim_code.inc). Then, with that code held, the circuit powers up at the
* corner's supply and temperature (benches/power_up.inc: init held to 2 us) and two strobes
* fall 1 us apart, at 2.5 and 3.5 us (a 1 MHz strobe rate); the record ends 1 us after the
* second. benches/burst_measure.py reads the waveforms and prints the figures of each burst;
* the average supply current over one whole strobe period (first strobe to second: the first
* burst and the idle time after it) is measured here.
.include benches/top_fixture.inc
* The latency's inner nets, for its parts (printed, gating nothing).
.save v(xdut.start_n) v(xdut.en) v(xdut.a)
* strobes: 2 for the rows; 1 for the main job (make burst), whose record ends 1 us after it
.param strobes=2
vpar_strobes strobes_n 0 dc {strobes}
rpar_strobes strobes_n 0 1meg

.control
set tcorner = $temp
* ---- Trim code, left on the code sources
.include benches/trim_code.inc
* ---- Bursts at the corner from power-up, the code held.
.include benches/power_up.inc
setplot const
let strobes = floor(@vpar_strobes[dc] + 0.5)
if strobes <> 1 & strobes <> 2
  echo Error: strobes is neither 1 nor 2
  quit
end
let tstop = 2.5e-6 + strobes * 1e-6
alterparam ttest_on = 1
alterparam ts1 = 2.5u
alterparam ts2 = 3.5u
if strobes = 1
  alterparam ts2 = 11
end
reset
option temp = $tcorner
.include benches/hold_code.inc
option reltol=3e-4
tran 100p $&tstop 0 1n uic
let iavg = 1
meas tran iavg avg i(vsup) from=2.5u to=3.5u
if iavg >= 0
  echo Error: the supply current was not measured
  quit
end
let iavg_ua = -iavg * 1e6
print iavg_ua
* ---- The latency's parts for the first strobe (2.5 us), printed and gating nothing: from the
* strobe's half-supply crossing at the pin to start_n's fall, en's rise, a's fall and ph1's rise
* (half-supply crossings, cumulative), and the strobe's fall time at the pin (90 to 10%).
let vhalf = vcorner / 2
let v90 = 0.9 * vcorner
let v10 = 0.1 * vcorner
let t_str = -1
let t_stn = -1
let t_en = -1
let t_a = -1
let t_ph1 = -1
let t_fall = -1
meas tran t_str when v(strobe)=$&vhalf fall=1 td=2.4u
meas tran t_stn when v(xdut.start_n)=$&vhalf fall=1 td=2.4u
meas tran t_en when v(xdut.en)=$&vhalf rise=1 td=2.4u
meas tran t_a when v(xdut.a)=$&vhalf fall=1 td=2.4u
meas tran t_ph1 when v(ph1)=$&vhalf rise=1 td=2.4u
meas tran t_fall trig v(strobe) val=$&v90 fall=1 td=2.4u targ v(strobe) val=$&v10 fall=1 td=2.4u
if t_str < 2.4e-6 | t_stn < t_str | t_en < t_stn | t_a < t_en | t_ph1 < t_a | t_ph1 > 2.6e-6 | t_fall <= 0
  echo Error: a part of the first strobe's latency was not measured
  quit
end
let lat_start_ns = (t_stn - t_str) * 1e9
let lat_en_ns = (t_en - t_str) * 1e9
let lat_a_ns = (t_a - t_str) * 1e9
let lat_ph1_ns = (t_ph1 - t_str) * 1e9
let strobe_fall_ns = t_fall * 1e9
print lat_start_ns
print lat_en_ns
print lat_a_ns
print lat_ph1_ns
print strobe_fall_ns
let code = trim_code
print code
set wr_singlescale
set wr_vecnames
wrdata burst.dat v(strobe) v(ph1) v(ph2) v(vsrc)
.endc
.end
