trim search on a stand-in oscillator with a known frequency for every code
* Test input for tests/test_trim_search.py, which sets f0 and fstep (the .param line) and runs
* the project's benches/trim_search.inc on it, with or without trim_guess. The stand-in is a
* behavioural cosine whose frequency is f0 + fstep * code + fcurve * code^2, the code read from the
* five code sources (0 or 1.2 V): a known answer for the search. It starts high, as the ring's tap
* does at rest. It stands for nothing in the IP; it is only the search's test signal.
.param f0=131e6 fstep=2.1e6 fcurve=0
vcode4 c4 0 dc 0
vcode3 c3 0 dc 0
vcode2 c2 0 dc 0
vcode1 c1 0 dc 0
vcode0 c0 0 dc 0
bosc osc 0 v = 0.6 + 0.6 * cos(2 * pi * ({f0} + {fstep} * (16 * v(c4) + 8 * v(c3) + 4 * v(c2) + 2 * v(c1) + v(c0)) / 1.2
+ + {fcurve} * ((16 * v(c4) + 8 * v(c3) + 4 * v(c2) + 2 * v(c1) + v(c0)) / 1.2) ** 2) * time)
rosc osc 0 1k
.save v(osc)
.control
set trim_node = osc
set trim_tstop = 70n
set trim_tstep = 20p
set trim_from = 14n
set trim_vhigh = 1.2
* TRIM_GUESS
.include TRIM_SEARCH
print const.trim_code
print const.trim_fmhz
.endc
.end
