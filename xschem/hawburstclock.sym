v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path hawburstclock.sym]]/../spice/hawburstclock.spice]
.include [file normalize [file dirname [abs_sym_path hawburstclock.sym]]/../build/xschem/hbc_trigger.spice]
.include [file normalize [file dirname [abs_sym_path hawburstclock.sym]]/../build/xschem/hbc_ctrl.spice]
.include [file normalize [file dirname [abs_sym_path hawburstclock.sym]]/../build/xschem/hbc_bias.spice]
.include [file normalize [file dirname [abs_sym_path hawburstclock.sym]]/../build/xschem/hbc_dac.spice]
.include [file normalize [file dirname [abs_sym_path hawburstclock.sym]]/../build/xschem/hbc_ring.spice]
.include [file normalize [file dirname [abs_sym_path hawburstclock.sym]]/../build/xschem/hbc_dff.spice]
.include [file normalize [file dirname [abs_sym_path hawburstclock.sym]]/../build/xschem/hbc_phase.spice]
.include [file normalize [file dirname [abs_sym_path hawburstclock.sym]]/../build/xschem/hbc_rclk.spice])"
}
V {}
S {}
E {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=strobe dir=in}
B 5 -122.5 -72.5 -117.5 -67.5 {name=init dir=in}
B 5 -122.5 -52.5 -117.5 -47.5 {name=test dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=code4 dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=code3 dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=code2 dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=code1 dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=code0 dir=in}
B 5 117.5 -92.5 122.5 -87.5 {name=ph1 dir=out}
B 5 117.5 -72.5 122.5 -67.5 {name=ph2 dir=out}
B 5 117.5 -52.5 122.5 -47.5 {name=rclk dir=out}
B 5 -122.5 67.5 -117.5 72.5 {name=VDD dir=inout}
B 5 -122.5 87.5 -117.5 92.5 {name=VSS dir=inout}
P 4 5 -100 -110 100 -110 100 110 -100 110 -100 -110 {}
L 4 -120 -90 -100 -90 {}
T {strobe} -95 -96 0 0 0.2 0.2 {}
L 4 -120 -70 -100 -70 {}
T {init} -95 -76 0 0 0.2 0.2 {}
L 4 -120 -50 -100 -50 {}
T {test} -95 -56 0 0 0.2 0.2 {}
L 4 -120 -30 -100 -30 {}
T {code4} -95 -36 0 0 0.2 0.2 {}
L 4 -120 -10 -100 -10 {}
T {code3} -95 -16 0 0 0.2 0.2 {}
L 4 -120 10 -100 10 {}
T {code2} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
T {code1} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
T {code0} -95 44 0 0 0.2 0.2 {}
L 4 -120 70 -100 70 {}
T {VDD} -95 64 0 0 0.2 0.2 {}
L 4 -120 90 -100 90 {}
T {VSS} -95 84 0 0 0.2 0.2 {}
L 4 100 -90 120 -90 {}
T {ph1} 95 -96 0 1 0.2 0.2 {}
L 4 100 -70 120 -70 {}
T {ph2} 95 -76 0 1 0.2 0.2 {}
L 4 100 -50 120 -50 {}
T {rclk} 95 -56 0 1 0.2 0.2 {}
T {@symname} -60 85 0 0 0.3 0.3 {}
T {@name} 100 -130 0 1 0.2 0.2 {}
