* hawburstclock: the whole circuit in its bench surroundings, shared by the whole-circuit benches
* (burst, burst_close, test_exit). Included by their decks; it holds no analysis.
.include spice/hawburstclock.spice

* The whole circuit is about 800 transistors and idles most of a strobe period, so its
* transients let the step grow to 1 ns where nothing moves (tran ... 0 1n). The integration is
* the configuration's gear; this fixture has no .options line, since a deck's own line would
* override the configuration's. Each bench sets reltol 3e-4 (`option` in its control block) for
* its transient from power-up, after any trim search. The burst deck cut to one strobe at code
* 16 (typical, core extracted) took 185 s of CPU against 300 s at 1e-4, its width ratios within
* 0.007, duty within 0.06 points, gap within 6 ps and latency within 1 ps; at 1e-3 (147 s) the
* width ratios moved by 0.024, and chgtol 1e-13 at 1e-4 (173 s) moved them by 0.014. The
* trapezoidal rule with trtol 1 at reltol 1e-3, which it once set, ran at the three CI corners
* only: at three of four crossings tried ngspice stopped with 'timestep too small' on vdd after
* a strobe edge (design review R15). The later stop where the test latch's rest timer flips came
* from 0.5 fF nodes switching within one step, mended by the R18 wire loads and a MIM timer
* capacitor (R17). The strobe needs no padded corners since those loads; the earlier stop at its
* fall did not recur, and which change cured it is not shown (doc/failures.md).

* ---- Supply: the corner's {vdd} through 1.4 ohm of the kit's metal wiring resistance
* (Rparasitic, which follows the corner), standing for the chip's supply grid. A 1.4 ohm rsil
* there, or a MIM decoupling capacitor at the IP's supply pin, stopped ngspice with 'timestep
* too small' on vdd (doc/failures.md). The bench's input buffers have a supply of their own, so
* that i(vsup) is the IP's current alone.
* Both supplies start at vstart and reach vlevel at tramp: a control block sets them to 1.2 V
* for the trim (from the operating point), or to a ramp from 0 V for a power-up start (uic).
.param vstart={vdd} vlevel={vdd} tramp=1n
vsup  vsrc 0 pwl(0 {vstart} {tramp} {vlevel})
xrsup vsrc vdd Rparasitic R=1.4
vio   vddio 0 pwl(0 {vstart} {tramp} {vlevel})
* The corner's supply, for the control blocks to read (@vcorner[dc]); it feeds nothing else.
vcorner vcorner_n 0 dc {vdd}
rcorner vcorner_n 0 1meg

* ---- Logic sources, each through a kit buffer (real edges, real source impedance). Times are
* parameters, so that a control block can move them between the parts of a run; a time of
* seconds puts an event past the end of the run.
.param ttest_on=1 ttest_off=2 tlow=100n ts1=10 ts2=11 ts3=12 ts4=13 tinit=5n
vinit init_s 0 pwl(0 1.2 {tinit} 1.2 {tinit+100p} 0)
xbinit init init_s vddio 0 sg13g2_buf_1
vtest test_s 0 pwl(0 0 {ttest_on} 0 {ttest_on+100p} 1.2 {ttest_off} 1.2 {ttest_off+100p} 0)
xbtest test test_s vddio 0 sg13g2_buf_1
* The strobe: high at rest, falling at ts1 to ts4, low for tlow each time. The kit buffer drives
* it through 2 kohm of rppd into 200 fF of MIM (the row line's wiring), which slows its edges
* to about 1 ns: the slow-edge case of the latency budget.
vstrobe strobe_s 0 pwl(0 1.2
+ {ts1} 1.2 {ts1+100p} 0 {ts1+tlow} 0 {ts1+tlow+100p} 1.2
+ {ts2} 1.2 {ts2+100p} 0 {ts2+tlow} 0 {ts2+tlow+100p} 1.2
+ {ts3} 1.2 {ts3+100p} 0 {ts3+tlow} 0 {ts3+tlow+100p} 1.2
+ {ts4} 1.2 {ts4+100p} 0 {ts4+tlow} 0 {ts4+tlow+100p} 1.2)
xbstrobe strobe_b strobe_s vddio 0 sg13g2_buf_1
xrstrobe strobe_b strobe 0 rppd w=0.5u l=4u
xcstrobe strobe 0 cap_cmim w=11.5u l=11.5u
* Trim code: static levels through kit buffers; benches/trim_search.inc sets the sources' dc.
vcode4 c4_s 0 dc 0
vcode3 c3_s 0 dc 0
vcode2 c2_s 0 dc 0
vcode1 c1_s 0 dc 0
vcode0 c0_s 0 dc 0
xbc4 code4 c4_s vddio 0 sg13g2_buf_1
xbc3 code3 c3_s vddio 0 sg13g2_buf_1
xbc2 code2 c2_s vddio 0 sg13g2_buf_1
xbc1 code1 c1_s vddio 0 sg13g2_buf_1
xbc0 code0 c0_s vddio 0 sg13g2_buf_1
* The code found on the core by benches/whole_circuit.py, which sets this line; at -1 the deck
* searches it on the whole circuit in tester mode (benches/trim_code.inc).
.param trim_code=-1
vtrimcode trimcode_n 0 dc {trim_code}
rtrimcode trimcode_n 0 1meg

* ---- The IP: each phase on 250 fF of MIM (12.9 um square, 1.5 fF/um2), rclk into the tester
* logic's input (a kit buffer).
xdut strobe init test code4 code3 code2 code1 code0 ph1 ph2 rclk vdd 0 hawburstclock
xcph1 ph1 0 cap_cmim w=12.9u l=12.9u
xcph2 ph2 0 cap_cmim w=12.9u l=12.9u
xrload rclk_b rclk vddio 0 sg13g2_buf_1

.save v(strobe) v(ph1) v(ph2) v(vsrc) v(test) i(vsup)
