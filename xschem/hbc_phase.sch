v {xschem version=3.4.8RC file_version=1.3
* hawburstclock: hbc_phase, the two-phase driver and the counter clock buffer.
* a = N0 and b = N4 of the ring (same polarity, b lags a by 4 stage delays td; at rest a = b = 1).
* ph1 = !a & b (high 4 td, 28.6% of 14 td), ph2 = a & !b; both gaps 3 td whatever the edge
* asymmetry, since each phase edge follows one ring edge through the same gates.
* Each path: input inverter, NAND2 (NMOS stack, no series-PMOS NOR on the latency path), and a
* three-stage tapered driver for 250 fF of MIM plus wire. The ph2 path is the twin of the ph1
* path with a and b swapped, so a and b see the same gates. cclk: two inverters off a (rises
* with a) for the 16-flop counter (about 80 fF); their twin on b, loaded alike, keeps the input
* capacitance of a and b equal.
}
G {}
K {}
V {}
S {}
E {}
T {hbc_phase: ph1 = !a & b, ph2 = a & !b (twin paths), cclk = buffered a} -200 -600 0 0 0.4 0.4 {}
T {ph1 path: a(fall) -> an(rise) -> n1(fall) -> p1a -> p1b -> ph1(rise) is the latency path} -200 -540 0 0 0.25 0.25 {}
C {iopin.sym} -200 -460 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -430 0 0 {name=p2 lab=b}
C {iopin.sym} -200 -400 0 0 {name=p3 lab=ph1}
C {iopin.sym} -200 -370 0 0 {name=p4 lab=ph2}
C {iopin.sym} -200 -340 0 0 {name=p5 lab=cclk}
C {iopin.sym} -200 -310 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M11 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l101 lab=a}
C {lab_pin.sym} 20 -430 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 20 -370 0 0 {name=l103 lab=an}
C {lab_pin.sym} 20 -400 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l105 lab=a}
C {lab_pin.sym} 20 -330 0 0 {name=l106 lab=an}
C {lab_pin.sym} 20 -270 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 20 -300 0 0 {name=l108 lab=VSS}
T {input inverter on a: P about 10x N, skewed for an(rise), the latency edge, which waits on a's slow fall; twin M31/M32 on b} -20 -250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 150 -400 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 130 -400 0 0 {name=l109 lab=an}
C {lab_pin.sym} 170 -430 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 170 -370 0 0 {name=l111 lab=n1}
C {lab_pin.sym} 170 -400 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -400 0 0 {name=M14 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 -400 0 0 {name=l113 lab=b}
C {lab_pin.sym} 270 -430 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 270 -370 0 0 {name=l115 lab=n1}
C {lab_pin.sym} 270 -400 0 0 {name=l116 lab=VDD}
T {NAND2 pull-ups: ph1 falls on b(fall) through M14, 1.2u keeps that path within about 100 ps of the rise at slow_cold (duty); M13 only holds n1 here, but its twin M33 lifts n2 when ph2 falls: 0.6u, which lightens an (0.3u cost ph2's fall 300 ps)} 130 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -300 0 0 {name=M15 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 130 -300 0 0 {name=l117 lab=an}
C {lab_pin.sym} 170 -330 0 0 {name=l118 lab=n1}
C {lab_pin.sym} 170 -270 0 0 {name=l119 lab=s1}
C {lab_pin.sym} 170 -300 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -200 0 0 {name=M16 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 130 -200 0 0 {name=l121 lab=b}
C {lab_pin.sym} 170 -230 0 0 {name=l122 lab=s1}
C {lab_pin.sym} 170 -170 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 170 -200 0 0 {name=l124 lab=VSS}
T {NAND2 stack: n1(fall) is the latency edge; an, the late input, on top next to n1 (3u, an is internal); b at the bottom 2u} 190 -260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M17 l=0.13u w=6.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l125 lab=n1}
C {lab_pin.sym} 420 -430 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 420 -370 0 0 {name=l127 lab=p1a}
C {lab_pin.sym} 420 -400 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=M18 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l129 lab=n1}
C {lab_pin.sym} 420 -330 0 0 {name=l130 lab=p1a}
C {lab_pin.sym} 420 -270 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 420 -300 0 0 {name=l132 lab=VSS}
T {driver stage 1: P 5x N, skewed for p1a(rise)} 380 -460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 550 -400 0 0 {name=M19 l=0.13u w=5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 530 -400 0 0 {name=l133 lab=p1a}
C {lab_pin.sym} 570 -430 0 0 {name=l134 lab=VDD}
C {lab_pin.sym} 570 -370 0 0 {name=l135 lab=p1b}
C {lab_pin.sym} 570 -400 0 0 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -300 0 0 {name=M20 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 -300 0 0 {name=l137 lab=p1a}
C {lab_pin.sym} 570 -330 0 0 {name=l138 lab=p1b}
C {lab_pin.sym} 570 -270 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 570 -300 0 0 {name=l140 lab=VSS}
T {driver stage 2: N 1.6x P, skewed for p1b(fall)} 530 -250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=M21 l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -400 0 0 {name=l141 lab=p1b}
C {lab_pin.sym} 720 -430 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 720 -370 0 0 {name=l143 lab=ph1}
C {lab_pin.sym} 720 -400 0 0 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=M22 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -300 0 0 {name=l145 lab=p1b}
C {lab_pin.sym} 720 -330 0 0 {name=l146 lab=ph1}
C {lab_pin.sym} 720 -270 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 720 -300 0 0 {name=l148 lab=VSS}
T {output stage: 50u, P 4x N for ph1(rise) into 275 fF} 680 -250 0 0 0.2 0.2 {}

T {ph2 path: the twin of the ph1 path, a and b swapped} -200 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M31 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l201 lab=b}
C {lab_pin.sym} 20 -30 0 0 {name=l202 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l203 lab=bn}
C {lab_pin.sym} 20 0 0 0 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l205 lab=b}
C {lab_pin.sym} 20 70 0 0 {name=l206 lab=bn}
C {lab_pin.sym} 20 130 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l208 lab=VSS}
T {input inverter on b: twin of M11/M12} -20 150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 150 0 0 0 {name=M33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 130 0 0 0 {name=l209 lab=bn}
C {lab_pin.sym} 170 -30 0 0 {name=l210 lab=VDD}
C {lab_pin.sym} 170 30 0 0 {name=l211 lab=n2}
C {lab_pin.sym} 170 0 0 0 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=M34 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 0 0 0 {name=l213 lab=a}
C {lab_pin.sym} 270 -30 0 0 {name=l214 lab=VDD}
C {lab_pin.sym} 270 30 0 0 {name=l215 lab=n2}
C {lab_pin.sym} 270 0 0 0 {name=l216 lab=VDD}
T {NAND2 pull-ups: twins of M13/M14} 130 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 100 0 0 {name=M35 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 130 100 0 0 {name=l217 lab=bn}
C {lab_pin.sym} 170 70 0 0 {name=l218 lab=n2}
C {lab_pin.sym} 170 130 0 0 {name=l219 lab=s2}
C {lab_pin.sym} 170 100 0 0 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 200 0 0 {name=M36 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 130 200 0 0 {name=l221 lab=a}
C {lab_pin.sym} 170 170 0 0 {name=l222 lab=s2}
C {lab_pin.sym} 170 230 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 170 200 0 0 {name=l224 lab=VSS}
T {NAND2 stack: twin of M15/M16 (bn on top, a at the bottom, as b is in the ph1 path)} 190 140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M37 l=0.13u w=6.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l225 lab=n2}
C {lab_pin.sym} 420 -30 0 0 {name=l226 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l227 lab=p2a}
C {lab_pin.sym} 420 0 0 0 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M38 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l229 lab=n2}
C {lab_pin.sym} 420 70 0 0 {name=l230 lab=p2a}
C {lab_pin.sym} 420 130 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l232 lab=VSS}
T {driver stage 1: twin of M17/M18} 380 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 550 0 0 0 {name=M39 l=0.13u w=5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 530 0 0 0 {name=l233 lab=p2a}
C {lab_pin.sym} 570 -30 0 0 {name=l234 lab=VDD}
C {lab_pin.sym} 570 30 0 0 {name=l235 lab=p2b}
C {lab_pin.sym} 570 0 0 0 {name=l236 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 100 0 0 {name=M40 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 100 0 0 {name=l237 lab=p2a}
C {lab_pin.sym} 570 70 0 0 {name=l238 lab=p2b}
C {lab_pin.sym} 570 130 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 570 100 0 0 {name=l240 lab=VSS}
T {driver stage 2: twin of M19/M20} 530 150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M41 l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l241 lab=p2b}
C {lab_pin.sym} 720 -30 0 0 {name=l242 lab=VDD}
C {lab_pin.sym} 720 30 0 0 {name=l243 lab=ph2}
C {lab_pin.sym} 720 0 0 0 {name=l244 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=M42 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 100 0 0 {name=l245 lab=p2b}
C {lab_pin.sym} 720 70 0 0 {name=l246 lab=ph2}
C {lab_pin.sym} 720 130 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 720 100 0 0 {name=l248 lab=VSS}
T {output stage: twin of M21/M22} 680 150 0 0 0.2 0.2 {}

T {cclk: two inverters off a, ahead of the decode; rises when a rises} -200 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l301 lab=a}
C {lab_pin.sym} 20 370 0 0 {name=l302 lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l303 lab=ca}
C {lab_pin.sym} 20 400 0 0 {name=l304 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M52 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l305 lab=a}
C {lab_pin.sym} 20 470 0 0 {name=l306 lab=ca}
C {lab_pin.sym} 20 530 0 0 {name=l307 lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l308 lab=VSS}
T {cclk stage 1: skewed for ca(fall) on a(rise), N 0.6u; ca's rise (on a's fall, the latency edge) is not timed, so P is 0.3u to keep the tap a light; about 1.5 fF more on a} -20 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 400 0 0 {name=M53 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 130 400 0 0 {name=l309 lab=ca}
C {lab_pin.sym} 170 370 0 0 {name=l310 lab=VDD}
C {lab_pin.sym} 170 430 0 0 {name=l311 lab=cclk}
C {lab_pin.sym} 170 400 0 0 {name=l312 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 500 0 0 {name=M54 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 130 500 0 0 {name=l313 lab=ca}
C {lab_pin.sym} 170 470 0 0 {name=l314 lab=cclk}
C {lab_pin.sym} 170 530 0 0 {name=l315 lab=VSS}
C {lab_pin.sym} 170 500 0 0 {name=l316 lab=VSS}
T {cclk stage 2: P 3x N for cclk(rise), the counter's clock edge; 80 fF: 118 ps rise at typical} 130 550 0 0 0.2 0.2 {}

T {dummy on b: twin of the cclk buffer, so that a and b load the ring alike} 380 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M55 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=l317 lab=b}
C {lab_pin.sym} 420 370 0 0 {name=l318 lab=VDD}
C {lab_pin.sym} 420 430 0 0 {name=l319 lab=cb}
C {lab_pin.sym} 420 400 0 0 {name=l320 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M56 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 500 0 0 {name=l321 lab=b}
C {lab_pin.sym} 420 470 0 0 {name=l322 lab=cb}
C {lab_pin.sym} 420 530 0 0 {name=l323 lab=VSS}
C {lab_pin.sym} 420 500 0 0 {name=l324 lab=VSS}
T {dummy stage 1: twin of M51/M52} 380 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 400 0 0 {name=M57 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 530 400 0 0 {name=l325 lab=cb}
C {lab_pin.sym} 570 370 0 0 {name=l326 lab=VDD}
C {lab_pin.sym} 570 430 0 0 {name=l327 lab=cbd}
C {lab_pin.sym} 570 400 0 0 {name=l328 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 500 0 0 {name=M58 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 500 0 0 {name=l329 lab=cb}
C {lab_pin.sym} 570 470 0 0 {name=l330 lab=cbd}
C {lab_pin.sym} 570 530 0 0 {name=l331 lab=VSS}
C {lab_pin.sym} 570 500 0 0 {name=l332 lab=VSS}
T {dummy stage 2: twin of M53/M54, so cb sees cclk's gate load; cbd carries no load} 530 550 0 0 0.2 0.2 {}

T {Wire loads (kit cparasitic) follow the drawn core's extraction (Magic, typical, layout/hbc_core.tcl): 0.5 fF on a node that two devices share by diffusion or a Metal1 link (the ring's stack and starve nodes, 0.3 to 0.6 fF), 2 fF on a net to the next column (tap nodes, 1.4 to 3.1 fF), 4 fF on one that reaches two or more columns (ring nodes, 3.4 to 4.8 fF on 8 to 18 um of Metal3) and 6 fF on one that spans the cell (N0 and N6, 6 fF). A port's wiring inside the cell is counted here, the run between blocks in hawburstclock.spice. p1b and p2b feed the output stages' gate combs: 6 fF. ph1 and ph2 10 fF each in the cell.} 900 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 900 -400 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 900 -430 0 0 {name=l401 lab=a}
C {lab_pin.sym} 900 -370 0 0 {name=l402 lab=VSS}
T {a: in-cell routing to three gates} 920 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -400 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1100 -430 0 0 {name=l403 lab=b}
C {lab_pin.sym} 1100 -370 0 0 {name=l404 lab=VSS}
T {b: same as a} 1120 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -300 0 0 {name=C3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 900 -330 0 0 {name=l405 lab=an}
C {lab_pin.sym} 900 -270 0 0 {name=l406 lab=VSS}
T {an: local} 920 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -300 0 0 {name=C4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 0 {name=l407 lab=bn}
C {lab_pin.sym} 1100 -270 0 0 {name=l408 lab=VSS}
T {bn: local} 1120 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -200 0 0 {name=C5 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 900 -230 0 0 {name=l409 lab=s1}
C {lab_pin.sym} 900 -170 0 0 {name=l410 lab=VSS}
T {s1: stack node} 920 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -200 0 0 {name=C6 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1100 -230 0 0 {name=l411 lab=s2}
C {lab_pin.sym} 1100 -170 0 0 {name=l412 lab=VSS}
T {s2: stack node} 1120 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -100 0 0 {name=C7 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 900 -130 0 0 {name=l413 lab=n1}
C {lab_pin.sym} 900 -70 0 0 {name=l414 lab=VSS}
T {n1: local} 920 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -100 0 0 {name=C8 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1100 -130 0 0 {name=l415 lab=n2}
C {lab_pin.sym} 1100 -70 0 0 {name=l416 lab=VSS}
T {n2: local} 1120 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=C9 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l417 lab=p1a}
C {lab_pin.sym} 900 30 0 0 {name=l418 lab=VSS}
T {p1a: local} 920 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=C10 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l419 lab=p2a}
C {lab_pin.sym} 1100 30 0 0 {name=l420 lab=VSS}
T {p2a: local} 1120 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 100 0 0 {name=C11 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l421 lab=p1b}
C {lab_pin.sym} 900 130 0 0 {name=l422 lab=VSS}
T {p1b: to the wide output stage} 920 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 100 0 0 {name=C12 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1100 70 0 0 {name=l423 lab=p2b}
C {lab_pin.sym} 1100 130 0 0 {name=l424 lab=VSS}
T {p2b: to the wide output stage} 1120 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 200 0 0 {name=C13 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l425 lab=ph1}
C {lab_pin.sym} 900 230 0 0 {name=l426 lab=VSS}
T {ph1: long phase net in the cell} 920 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 200 0 0 {name=C14 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 170 0 0 {name=l427 lab=ph2}
C {lab_pin.sym} 1100 230 0 0 {name=l428 lab=VSS}
T {ph2: long phase net in the cell} 1120 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 300 0 0 {name=C15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l429 lab=ca}
C {lab_pin.sym} 900 330 0 0 {name=l430 lab=VSS}
T {ca: local} 920 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 300 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 270 0 0 {name=l431 lab=cb}
C {lab_pin.sym} 1100 330 0 0 {name=l432 lab=VSS}
T {cb: local, as ca} 1120 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 400 0 0 {name=C17 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l433 lab=cclk}
C {lab_pin.sym} 900 430 0 0 {name=l434 lab=VSS}
T {cclk: start of the clock net to the counter} 920 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 400 0 0 {name=C18 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 370 0 0 {name=l435 lab=cbd}
C {lab_pin.sym} 1100 430 0 0 {name=l436 lab=VSS}
T {cbd: dummy output, local} 1120 400 0 0 0.2 0.2 {}
