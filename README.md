# hawburstclock

A triggered burst clock generator for the column-parallel bit-serial processors of an
image-sensor readout chip, in IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 85 C). On each
falling edge of the row strobe it emits exactly 32 cycles of two non-overlapping phases at a
trimmed 160 MHz, then stops: a gated ring oscillator stopped by a Johnson counter, with no PLL
or DLL. Each phase drives 250 fF.

```
 strobe --[hbc_trigger]--start_n-->+                              +--> ph1 (250 fF)
 init ---> armed + start latch     |  en  +-----------+  a       | [hbc_phase] NAND decode,
            ^ cleared by run, init |----> | hbc_ring  |----+-----+  tapered drivers
            +-------run-------[hbc_ctrl]  | NAND + 6  |  b |     +--> ph2 (250 fF)
                   test ---> en = NAND3(  | starved   |----+     +-- cclk buffer --+
                   q0, q15 -> start_n,    +-----------+                           |
                             run_n, test_n)   ^ vbn, vbp   +-------------+        |
 code[4:0] -->[hbc_dac]<--nbias--[hbc_bias]   |            | hbc_counter |<-------+
                 +--- I = (Ibase + Ivdd) + code * Ilsb ----+ 16 x hbc_dff|<-- init
 test ----->[hbc_rclk]<-- q0 (ring / 32) --> rclk          +-------------+
```

- **hbc_trigger**: input stage near VDD/2, an armed set-reset latch (armed while the strobe is
  high and the IP idle), a start latch that the strobe's fall sets and run clears.
- **hbc_ctrl**: run = q0 | q15; en = NAND3(start_n, run_n, test_n), test through a latch open
  only at rest or in the ph2 window.
- **hbc_bias**: weak-inversion beta-multiplier on kit rsil (I = n VT ln K / R), with start-up.
- **hbc_dac**: 5-bit binary NMOS trim units, base current and a VDD-proportional share, the
  ring's vbn and vbp.
- **hbc_ring**: starved NAND and six starved inverters; a = N0, b = N4 through equal tap buffers.
- **hbc_phase**: ph1 = !a & b, ph2 = a & !b, two identical tapered drivers; cclk off a.
- **hbc_counter** (16 x **hbc_dff**, hand-written SPICE): Johnson counter, 32 states.
- **hbc_rclk**: rclk = q0 & test, the tester's clock (ring / 32).

Leaf cells are xschem schematics (`xschem/`); the levels above them (`spice/hbc_counter.spice`,
`spice/hbc_core.spice`, `spice/hawburstclock.spice`) are hand-written SPICE. Benches are plain
ngspice decks in `benches/`. `doc/` holds the review table (`doc/review.md`), the design
failures met (`doc/failures.md`) and the second review's cases (`doc/design_review.rst`).

## Results

RESULTS_TABLE

## The two commands

Needed on the machine: the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem, Python 3 with
pip, and **signoff**, the project's sign-off tool (`signoff help`). signoff's last line is its
verdict: only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means every failure is listed in
`signoff/pending`).

```
make burst    # sets up (pip packages, xschem netlists) and runs the main job: a burst at the
              # typical corner, its figures, and build/burst_typical.png (strobe, ph1, ph2)
make test     # the project's tests (measurement code and trim search on known answers)
```

CI (`.ci/run`) installs what it uses, builds the netlists, runs `make test`, runs
`signoff run` on each configuration in `signoff/` (`hawburstclock.toml`, which includes the
locked `hawburstclock.limits.toml`, and `crossings.toml`, the trim at the process crossings),
and prints `signoff/pending` and its own wall time.
