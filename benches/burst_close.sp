hawburstclock burst_close: strobes 260 ns apart, one inside a burst, one in the drain
* The whole circuit on transistors (benches/top_fixture.inc) at the code of the core at 1.2 V
* and 27 C, found as in the burst bench, then at the corner in one transient from power-up
* (benches/power_up.inc: init held to 2 us), strobes (each low for 40 ns) at 2.5 us (burst A),
* 2.6 us (inside A: ignored), 2.76 us (260 ns after the first: burst B at full latency) and
* 2.76 us + d + 1 ns, d being the time from A's strobe to A's last ph2 rise (in B's drain:
* burst C, which may start up to seven stage delays late). The transient pauses just before
* B's strobe (ngspice's stop and resume), reads d from burst A, moves the fourth strobe's
* corners there in the strobe source, and goes on. (A separate single-strobe transient found d
* before; the pause saves its power-up and burst, a quarter of the bench's time.)
* benches/burst_measure.py judges bursts A, B and C; C's latency is printed as latency_late_ns.
.include benches/top_fixture.inc

.control
set tcorner = $temp
* ---- Trim code, left on the code sources
.include benches/trim_code.inc
* ---- The close strobes at the corner; the fourth is parked at 20 us (past the record) until
* the pause. A's last ph2 pulse rises before B's strobe at every corner (the specification's
* 260 ns strobe interval holds a whole burst and its drain).
.include benches/power_up.inc
alterparam ttest_on = 1
alterparam ts1 = 2.5u
alterparam ts2 = 2.6u
alterparam ts3 = 2.76u
alterparam ts4 = 20u
alterparam tlow = 40n
reset
option temp = $tcorner
.include benches/hold_code.inc
option reltol=3e-4
stop when time > 2.758u
tran 100p 3.35u 0 1n uic
delete all
let vhalf = vcorner / 2
let tlast = -1
meas tran tlast when v(ph2)=$&vhalf rise=last
if tlast < 2.51e-6
  echo Error: no burst after the first strobe
  quit
end
let ts4v = 2.76e-6 + tlast - 2.5e-6 + 1e-9
if ts4v + 300e-9 > 3.35e-6
  echo Error: the fourth strobe would fall less than 300 ns before the end of the record
  quit
end
* The strobe source's corners at 19 us and later are the fourth strobe's: move them by
* ts4v - 20 us (times are the even entries of the PWL's coefficients).
let spw = @vstrobe[pwl]
let moved = 0
let k = 0
while k < length(spw)
  if spw[k] > 19e-6
    let spw[k] = spw[k] - 20e-6 + ts4v
    let moved = moved + 1
  end
  let k = k + 2
end
if moved < 4
  echo Error: the fourth strobe's corners were not found in the strobe source
  quit
end
alter @vstrobe[pwl] = spw
resume
print ts4v
set wr_singlescale
set wr_vecnames
wrdata burst_close.dat v(strobe) v(ph1) v(ph2) v(vsrc)
.endc
.end
