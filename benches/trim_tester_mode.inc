* trim_tester_mode.inc: .control lines shared by the whole-circuit benches that trim first
* (burst, burst_close): the ring free in tester mode at 1.2 V and 27 C, each transient from the
* operating point with init asserted and the ring at rest, no strobe; benches/trim_search.inc
* picks the code nearest 160 MHz on ph1 and leaves it on the code sources.
alterparam vstart = 1.2
alterparam vlevel = 1.2
alterparam ttest_on = 10n
reset
option temp = 27
set trim_node = ph1
set trim_vhigh = 1.2
set trim_tstep = 100p
set trim_tstop = 56n
set trim_from = 18n
.include benches/trim_search.inc
