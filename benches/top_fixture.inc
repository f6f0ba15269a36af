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
* a strobe edge (design review R15). With gear the burst ran through at five of six crossings
* (doc/crossings.md); at ss_cold a stop remains open where the test latch's rest timer flips
* (the strobe's corners below mend the other, at a strobe's fall).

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
* to about 1 ns: the slow-edge case of the latency budget. After each fall the source holds
* corners every 20 ps, all at 0 V, up to 3 ns: they change nothing in the waveform but keep
* ngspice's steps at 20 ps or less while the pin crosses the trigger's threshold. With steps
* of 0.3 ns there, the trigger's input stage switched within one step and ngspice stopped
* with 'timestep too small' on vdd (a mismatch sample at slow_cold, doc/crossings.md).
vstrobe strobe_s 0 pwl(0 1.2
+ {ts1} 1.2 {ts1+100p} 0
+ {ts1+120p} 0 {ts1+140p} 0 {ts1+160p} 0 {ts1+180p} 0 {ts1+200p} 0 {ts1+220p} 0 {ts1+240p} 0 {ts1+260p} 0
+ {ts1+280p} 0 {ts1+300p} 0 {ts1+320p} 0 {ts1+340p} 0 {ts1+360p} 0 {ts1+380p} 0 {ts1+400p} 0 {ts1+420p} 0
+ {ts1+440p} 0 {ts1+460p} 0 {ts1+480p} 0 {ts1+500p} 0 {ts1+520p} 0 {ts1+540p} 0 {ts1+560p} 0 {ts1+580p} 0
+ {ts1+600p} 0 {ts1+620p} 0 {ts1+640p} 0 {ts1+660p} 0 {ts1+680p} 0 {ts1+700p} 0 {ts1+720p} 0 {ts1+740p} 0
+ {ts1+760p} 0 {ts1+780p} 0 {ts1+800p} 0 {ts1+820p} 0 {ts1+840p} 0 {ts1+860p} 0 {ts1+880p} 0 {ts1+900p} 0
+ {ts1+920p} 0 {ts1+940p} 0 {ts1+960p} 0 {ts1+980p} 0 {ts1+1000p} 0 {ts1+1020p} 0 {ts1+1040p} 0 {ts1+1060p} 0
+ {ts1+1080p} 0 {ts1+1100p} 0 {ts1+1120p} 0 {ts1+1140p} 0 {ts1+1160p} 0 {ts1+1180p} 0 {ts1+1200p} 0 {ts1+1220p} 0
+ {ts1+1240p} 0 {ts1+1260p} 0 {ts1+1280p} 0 {ts1+1300p} 0 {ts1+1320p} 0 {ts1+1340p} 0 {ts1+1360p} 0 {ts1+1380p} 0
+ {ts1+1400p} 0 {ts1+1420p} 0 {ts1+1440p} 0 {ts1+1460p} 0 {ts1+1480p} 0 {ts1+1500p} 0 {ts1+1520p} 0 {ts1+1540p} 0
+ {ts1+1560p} 0 {ts1+1580p} 0 {ts1+1600p} 0 {ts1+1620p} 0 {ts1+1640p} 0 {ts1+1660p} 0 {ts1+1680p} 0 {ts1+1700p} 0
+ {ts1+1720p} 0 {ts1+1740p} 0 {ts1+1760p} 0 {ts1+1780p} 0 {ts1+1800p} 0 {ts1+1820p} 0 {ts1+1840p} 0 {ts1+1860p} 0
+ {ts1+1880p} 0 {ts1+1900p} 0 {ts1+1920p} 0 {ts1+1940p} 0 {ts1+1960p} 0 {ts1+1980p} 0 {ts1+2000p} 0 {ts1+2020p} 0
+ {ts1+2040p} 0 {ts1+2060p} 0 {ts1+2080p} 0 {ts1+2100p} 0 {ts1+2120p} 0 {ts1+2140p} 0 {ts1+2160p} 0 {ts1+2180p} 0
+ {ts1+2200p} 0 {ts1+2220p} 0 {ts1+2240p} 0 {ts1+2260p} 0 {ts1+2280p} 0 {ts1+2300p} 0 {ts1+2320p} 0 {ts1+2340p} 0
+ {ts1+2360p} 0 {ts1+2380p} 0 {ts1+2400p} 0 {ts1+2420p} 0 {ts1+2440p} 0 {ts1+2460p} 0 {ts1+2480p} 0 {ts1+2500p} 0
+ {ts1+2520p} 0 {ts1+2540p} 0 {ts1+2560p} 0 {ts1+2580p} 0 {ts1+2600p} 0 {ts1+2620p} 0 {ts1+2640p} 0 {ts1+2660p} 0
+ {ts1+2680p} 0 {ts1+2700p} 0 {ts1+2720p} 0 {ts1+2740p} 0 {ts1+2760p} 0 {ts1+2780p} 0 {ts1+2800p} 0 {ts1+2820p} 0
+ {ts1+2840p} 0 {ts1+2860p} 0 {ts1+2880p} 0 {ts1+2900p} 0 {ts1+2920p} 0 {ts1+2940p} 0 {ts1+2960p} 0 {ts1+2980p} 0
+ {ts1+3000p} 0
+ {ts1+tlow} 0 {ts1+tlow+100p} 1.2
+ {ts2} 1.2 {ts2+100p} 0
+ {ts2+120p} 0 {ts2+140p} 0 {ts2+160p} 0 {ts2+180p} 0 {ts2+200p} 0 {ts2+220p} 0 {ts2+240p} 0 {ts2+260p} 0
+ {ts2+280p} 0 {ts2+300p} 0 {ts2+320p} 0 {ts2+340p} 0 {ts2+360p} 0 {ts2+380p} 0 {ts2+400p} 0 {ts2+420p} 0
+ {ts2+440p} 0 {ts2+460p} 0 {ts2+480p} 0 {ts2+500p} 0 {ts2+520p} 0 {ts2+540p} 0 {ts2+560p} 0 {ts2+580p} 0
+ {ts2+600p} 0 {ts2+620p} 0 {ts2+640p} 0 {ts2+660p} 0 {ts2+680p} 0 {ts2+700p} 0 {ts2+720p} 0 {ts2+740p} 0
+ {ts2+760p} 0 {ts2+780p} 0 {ts2+800p} 0 {ts2+820p} 0 {ts2+840p} 0 {ts2+860p} 0 {ts2+880p} 0 {ts2+900p} 0
+ {ts2+920p} 0 {ts2+940p} 0 {ts2+960p} 0 {ts2+980p} 0 {ts2+1000p} 0 {ts2+1020p} 0 {ts2+1040p} 0 {ts2+1060p} 0
+ {ts2+1080p} 0 {ts2+1100p} 0 {ts2+1120p} 0 {ts2+1140p} 0 {ts2+1160p} 0 {ts2+1180p} 0 {ts2+1200p} 0 {ts2+1220p} 0
+ {ts2+1240p} 0 {ts2+1260p} 0 {ts2+1280p} 0 {ts2+1300p} 0 {ts2+1320p} 0 {ts2+1340p} 0 {ts2+1360p} 0 {ts2+1380p} 0
+ {ts2+1400p} 0 {ts2+1420p} 0 {ts2+1440p} 0 {ts2+1460p} 0 {ts2+1480p} 0 {ts2+1500p} 0 {ts2+1520p} 0 {ts2+1540p} 0
+ {ts2+1560p} 0 {ts2+1580p} 0 {ts2+1600p} 0 {ts2+1620p} 0 {ts2+1640p} 0 {ts2+1660p} 0 {ts2+1680p} 0 {ts2+1700p} 0
+ {ts2+1720p} 0 {ts2+1740p} 0 {ts2+1760p} 0 {ts2+1780p} 0 {ts2+1800p} 0 {ts2+1820p} 0 {ts2+1840p} 0 {ts2+1860p} 0
+ {ts2+1880p} 0 {ts2+1900p} 0 {ts2+1920p} 0 {ts2+1940p} 0 {ts2+1960p} 0 {ts2+1980p} 0 {ts2+2000p} 0 {ts2+2020p} 0
+ {ts2+2040p} 0 {ts2+2060p} 0 {ts2+2080p} 0 {ts2+2100p} 0 {ts2+2120p} 0 {ts2+2140p} 0 {ts2+2160p} 0 {ts2+2180p} 0
+ {ts2+2200p} 0 {ts2+2220p} 0 {ts2+2240p} 0 {ts2+2260p} 0 {ts2+2280p} 0 {ts2+2300p} 0 {ts2+2320p} 0 {ts2+2340p} 0
+ {ts2+2360p} 0 {ts2+2380p} 0 {ts2+2400p} 0 {ts2+2420p} 0 {ts2+2440p} 0 {ts2+2460p} 0 {ts2+2480p} 0 {ts2+2500p} 0
+ {ts2+2520p} 0 {ts2+2540p} 0 {ts2+2560p} 0 {ts2+2580p} 0 {ts2+2600p} 0 {ts2+2620p} 0 {ts2+2640p} 0 {ts2+2660p} 0
+ {ts2+2680p} 0 {ts2+2700p} 0 {ts2+2720p} 0 {ts2+2740p} 0 {ts2+2760p} 0 {ts2+2780p} 0 {ts2+2800p} 0 {ts2+2820p} 0
+ {ts2+2840p} 0 {ts2+2860p} 0 {ts2+2880p} 0 {ts2+2900p} 0 {ts2+2920p} 0 {ts2+2940p} 0 {ts2+2960p} 0 {ts2+2980p} 0
+ {ts2+3000p} 0
+ {ts2+tlow} 0 {ts2+tlow+100p} 1.2
+ {ts3} 1.2 {ts3+100p} 0
+ {ts3+120p} 0 {ts3+140p} 0 {ts3+160p} 0 {ts3+180p} 0 {ts3+200p} 0 {ts3+220p} 0 {ts3+240p} 0 {ts3+260p} 0
+ {ts3+280p} 0 {ts3+300p} 0 {ts3+320p} 0 {ts3+340p} 0 {ts3+360p} 0 {ts3+380p} 0 {ts3+400p} 0 {ts3+420p} 0
+ {ts3+440p} 0 {ts3+460p} 0 {ts3+480p} 0 {ts3+500p} 0 {ts3+520p} 0 {ts3+540p} 0 {ts3+560p} 0 {ts3+580p} 0
+ {ts3+600p} 0 {ts3+620p} 0 {ts3+640p} 0 {ts3+660p} 0 {ts3+680p} 0 {ts3+700p} 0 {ts3+720p} 0 {ts3+740p} 0
+ {ts3+760p} 0 {ts3+780p} 0 {ts3+800p} 0 {ts3+820p} 0 {ts3+840p} 0 {ts3+860p} 0 {ts3+880p} 0 {ts3+900p} 0
+ {ts3+920p} 0 {ts3+940p} 0 {ts3+960p} 0 {ts3+980p} 0 {ts3+1000p} 0 {ts3+1020p} 0 {ts3+1040p} 0 {ts3+1060p} 0
+ {ts3+1080p} 0 {ts3+1100p} 0 {ts3+1120p} 0 {ts3+1140p} 0 {ts3+1160p} 0 {ts3+1180p} 0 {ts3+1200p} 0 {ts3+1220p} 0
+ {ts3+1240p} 0 {ts3+1260p} 0 {ts3+1280p} 0 {ts3+1300p} 0 {ts3+1320p} 0 {ts3+1340p} 0 {ts3+1360p} 0 {ts3+1380p} 0
+ {ts3+1400p} 0 {ts3+1420p} 0 {ts3+1440p} 0 {ts3+1460p} 0 {ts3+1480p} 0 {ts3+1500p} 0 {ts3+1520p} 0 {ts3+1540p} 0
+ {ts3+1560p} 0 {ts3+1580p} 0 {ts3+1600p} 0 {ts3+1620p} 0 {ts3+1640p} 0 {ts3+1660p} 0 {ts3+1680p} 0 {ts3+1700p} 0
+ {ts3+1720p} 0 {ts3+1740p} 0 {ts3+1760p} 0 {ts3+1780p} 0 {ts3+1800p} 0 {ts3+1820p} 0 {ts3+1840p} 0 {ts3+1860p} 0
+ {ts3+1880p} 0 {ts3+1900p} 0 {ts3+1920p} 0 {ts3+1940p} 0 {ts3+1960p} 0 {ts3+1980p} 0 {ts3+2000p} 0 {ts3+2020p} 0
+ {ts3+2040p} 0 {ts3+2060p} 0 {ts3+2080p} 0 {ts3+2100p} 0 {ts3+2120p} 0 {ts3+2140p} 0 {ts3+2160p} 0 {ts3+2180p} 0
+ {ts3+2200p} 0 {ts3+2220p} 0 {ts3+2240p} 0 {ts3+2260p} 0 {ts3+2280p} 0 {ts3+2300p} 0 {ts3+2320p} 0 {ts3+2340p} 0
+ {ts3+2360p} 0 {ts3+2380p} 0 {ts3+2400p} 0 {ts3+2420p} 0 {ts3+2440p} 0 {ts3+2460p} 0 {ts3+2480p} 0 {ts3+2500p} 0
+ {ts3+2520p} 0 {ts3+2540p} 0 {ts3+2560p} 0 {ts3+2580p} 0 {ts3+2600p} 0 {ts3+2620p} 0 {ts3+2640p} 0 {ts3+2660p} 0
+ {ts3+2680p} 0 {ts3+2700p} 0 {ts3+2720p} 0 {ts3+2740p} 0 {ts3+2760p} 0 {ts3+2780p} 0 {ts3+2800p} 0 {ts3+2820p} 0
+ {ts3+2840p} 0 {ts3+2860p} 0 {ts3+2880p} 0 {ts3+2900p} 0 {ts3+2920p} 0 {ts3+2940p} 0 {ts3+2960p} 0 {ts3+2980p} 0
+ {ts3+3000p} 0
+ {ts3+tlow} 0 {ts3+tlow+100p} 1.2
+ {ts4} 1.2 {ts4+100p} 0
+ {ts4+120p} 0 {ts4+140p} 0 {ts4+160p} 0 {ts4+180p} 0 {ts4+200p} 0 {ts4+220p} 0 {ts4+240p} 0 {ts4+260p} 0
+ {ts4+280p} 0 {ts4+300p} 0 {ts4+320p} 0 {ts4+340p} 0 {ts4+360p} 0 {ts4+380p} 0 {ts4+400p} 0 {ts4+420p} 0
+ {ts4+440p} 0 {ts4+460p} 0 {ts4+480p} 0 {ts4+500p} 0 {ts4+520p} 0 {ts4+540p} 0 {ts4+560p} 0 {ts4+580p} 0
+ {ts4+600p} 0 {ts4+620p} 0 {ts4+640p} 0 {ts4+660p} 0 {ts4+680p} 0 {ts4+700p} 0 {ts4+720p} 0 {ts4+740p} 0
+ {ts4+760p} 0 {ts4+780p} 0 {ts4+800p} 0 {ts4+820p} 0 {ts4+840p} 0 {ts4+860p} 0 {ts4+880p} 0 {ts4+900p} 0
+ {ts4+920p} 0 {ts4+940p} 0 {ts4+960p} 0 {ts4+980p} 0 {ts4+1000p} 0 {ts4+1020p} 0 {ts4+1040p} 0 {ts4+1060p} 0
+ {ts4+1080p} 0 {ts4+1100p} 0 {ts4+1120p} 0 {ts4+1140p} 0 {ts4+1160p} 0 {ts4+1180p} 0 {ts4+1200p} 0 {ts4+1220p} 0
+ {ts4+1240p} 0 {ts4+1260p} 0 {ts4+1280p} 0 {ts4+1300p} 0 {ts4+1320p} 0 {ts4+1340p} 0 {ts4+1360p} 0 {ts4+1380p} 0
+ {ts4+1400p} 0 {ts4+1420p} 0 {ts4+1440p} 0 {ts4+1460p} 0 {ts4+1480p} 0 {ts4+1500p} 0 {ts4+1520p} 0 {ts4+1540p} 0
+ {ts4+1560p} 0 {ts4+1580p} 0 {ts4+1600p} 0 {ts4+1620p} 0 {ts4+1640p} 0 {ts4+1660p} 0 {ts4+1680p} 0 {ts4+1700p} 0
+ {ts4+1720p} 0 {ts4+1740p} 0 {ts4+1760p} 0 {ts4+1780p} 0 {ts4+1800p} 0 {ts4+1820p} 0 {ts4+1840p} 0 {ts4+1860p} 0
+ {ts4+1880p} 0 {ts4+1900p} 0 {ts4+1920p} 0 {ts4+1940p} 0 {ts4+1960p} 0 {ts4+1980p} 0 {ts4+2000p} 0 {ts4+2020p} 0
+ {ts4+2040p} 0 {ts4+2060p} 0 {ts4+2080p} 0 {ts4+2100p} 0 {ts4+2120p} 0 {ts4+2140p} 0 {ts4+2160p} 0 {ts4+2180p} 0
+ {ts4+2200p} 0 {ts4+2220p} 0 {ts4+2240p} 0 {ts4+2260p} 0 {ts4+2280p} 0 {ts4+2300p} 0 {ts4+2320p} 0 {ts4+2340p} 0
+ {ts4+2360p} 0 {ts4+2380p} 0 {ts4+2400p} 0 {ts4+2420p} 0 {ts4+2440p} 0 {ts4+2460p} 0 {ts4+2480p} 0 {ts4+2500p} 0
+ {ts4+2520p} 0 {ts4+2540p} 0 {ts4+2560p} 0 {ts4+2580p} 0 {ts4+2600p} 0 {ts4+2620p} 0 {ts4+2640p} 0 {ts4+2660p} 0
+ {ts4+2680p} 0 {ts4+2700p} 0 {ts4+2720p} 0 {ts4+2740p} 0 {ts4+2760p} 0 {ts4+2780p} 0 {ts4+2800p} 0 {ts4+2820p} 0
+ {ts4+2840p} 0 {ts4+2860p} 0 {ts4+2880p} 0 {ts4+2900p} 0 {ts4+2920p} 0 {ts4+2940p} 0 {ts4+2960p} 0 {ts4+2980p} 0
+ {ts4+3000p} 0
+ {ts4+tlow} 0 {ts4+tlow+100p} 1.2)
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
