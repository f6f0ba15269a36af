hawburstclock: cases from the second review of the plan
========================================================

Cases raised by reading the plan and the specification (no simulation), kept here where they
held for the plan. Each names what in the project now covers it.

1. Start-up rows blind to a dead multiplier
-------------------------------------------

The plan's ring current is Ibase + code x Ilsb + Ivdd, and Ivdd comes from the supply, not
from the bias multiplier. Had the multiplier stayed at zero current after a fast ramp, Ivdd
alone would have settled with the ramp and kept ``startup.ibias_ua`` above its 1 uA floor, so
both start-up rows would have passed with the ring near a third of its frequency. It held for
the plan.

Covered by: the startup bench prints ``settle_us`` and ``ibias_ua`` for the multiplier-derived
current alone, and ``final_match_pct``, the total ring current at the end of the transient
against the started operating point; the project row ``bias_final_match`` holds it within 2% at
both ramps (signoff/hawburstclock.toml).

2. A fixed supply share narrows the trim span
---------------------------------------------

With Ilsb at 2% of Ibase alone and a fixed Ivdd of about 30% of the ring current, the span
f31/f0 is about 1.40, not the 1.6 that the crossings need: at ss transistors with bcs
resistors, code 0 already lands above 160 MHz. The CI corners would still pass, so the miss
would show only at the crossings. It held for the plan.

Covered by: Ilsb is set against the whole code-0 current (hbc_dac); the project's second
configuration, signoff/crossings.toml, runs the trim bench at ss with res bcs and at ff with
res wcs (1.2 V, 27 C) with rows crossing_trim_window, crossing_trim_margin_low and
crossing_trim_margin_high.
