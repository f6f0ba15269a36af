read_db $::env(RESULTS_DIR)/6_final.odb

define_corners slow fast
read_liberty -corner slow $::env(HBC_SLOW_LIB)
read_liberty -corner fast $::env(HBC_FAST_LIB)
read_sdc $::env(HBC_SDC)
set_propagated_clock [all_clocks]
read_spef -corner slow $::env(RESULTS_DIR)/6_final.spef
read_spef -corner fast $::env(RESULTS_DIR)/6_final.spef

foreach corner {slow fast} {
    puts "== $corner setup"
    report_checks -scenes $corner -path_delay max -format full_clock_expanded -digits 4
    puts "== $corner hold"
    report_checks -scenes $corner -path_delay min -format full_clock_expanded -digits 4
}

puts "== antennas"
check_antennas
exit
