* power_up.inc: .control lines that set the whole-circuit bench (benches/top_fixture.inc) for a
* transient from power-up at the corner: both supplies ramp from 0 V to the corner's supply in
* 1 us, init is held high until 2 us (the bias settles within about 1 us of the ramp, see the
* startup bench), and the transient starts with every node at zero (tran ... uic). The
* operating point of the whole circuit does not converge at the cold corner (gmin and source
* stepping fail, doc/failures.md); a power-up start needs none. Include before `reset`; the
* events of the run (strobes, test) come after 2.5 us.
setplot const
let vcorner = @vcorner[dc]
alterparam vstart = 0
alterparam vlevel = $&vcorner
alterparam tramp = 1u
alterparam tinit = 2u
