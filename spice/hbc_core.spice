* hbc_core: the drawn core of hawburstclock -- bias, trim DAC and starved ring.
* Ports: en start code4 code3 code2 code1 code0 a b VDD VSS
*   en          ring enable (0 holds the ring at rest: a = b = 1)
*   start       high from the strobe to the first a-rise: unstarves the ring's first edge
*   code4..0    trim code, logic levels (0 or VDD), static during a burst
*   a, b        ring taps N0 and N4 through equal tap buffers (same polarity)
* The leaf cells hbc_bias, hbc_dac and hbc_ring come from the bench (signoff supplies them).
* Wire loads on the nets between the blocks: nbias and the ring references run across the
* core (estimated 2 fF each with the kit's cap_cpara).
.subckt hbc_core en start code4 code3 code2 code1 code0 a b VDD VSS
xbias nbias VDD VSS hbc_bias
xdac nbias code4 code3 code2 code1 code0 vbn vbp VDD VSS hbc_dac
xring en start vbn vbp a b VDD VSS hbc_ring
xcw1 nbias VSS cparasitic C=2f
xcw2 vbn VSS cparasitic C=2f
xcw3 vbp VSS cparasitic C=2f
.ends hbc_core
