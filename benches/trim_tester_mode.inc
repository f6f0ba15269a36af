* trim_tester_mode.inc: .control lines for a whole-circuit bench run plainly (burst and
* burst_close through benches/trim_code.inc, as the mismatch sweep runs them): the ring free
* in tester mode at 1.2 V and 27 C, no strobe;
* benches/trim_search.inc picks the code nearest 160 MHz on ph1 and leaves it on the code
* sources. Each transient starts from power-up as the corner part does (benches/power_up.inc):
* both supplies ramp from 0 V to 1.2 V in 1 us, init is held to 2 us, every node starts at zero
* (uic), and test rises at 2.5 us. The operating point of the closed loop is not found at every
* process and passive corner (design review R15: it failed on every node at one crossing, and
* silently became a transient one that leaves latches metastable); a power-up needs none.
* The measured window starts 8 ns after test rises; 58 ns hold 5 rises down to 90 MHz, since
* the search measures code 0.
alterparam vstart = 0
alterparam vlevel = 1.2
alterparam tramp = 1u
alterparam tinit = 2u
alterparam ttest_on = 2.5u
reset
option temp = 27
set trim_node = ph1
set trim_vhigh = 1.2
set trim_tstep = 100p
set trim_tstop = 2.566u
set trim_from = 2.508u
set trim_tran = "0 1n uic"
.include benches/trim_search.inc
