# hawburstclock: xschem set-up. The kit's own rc file, pointed at IHP SG13G2,
# then this folder for the project's leaf cells. Upper levels are hand-written SPICE.
set ::env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
# Netlist the top cell as a .subckt, so that the upper levels can instantiate it.
set top_is_subckt 1
