# run by flow/run.tcl through the flow's 'make run', which sets the flow's variables
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

set ::clock_tree_built 1
source $::env(SAR_TRIM_SDC)

# set_load in the SDC leaves the ports' nets mistimed until the parasitics are read again
read_spef $::env(RESULTS_DIR)/6_final.spef

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3

foreach corner $::env(CORNERS) {
    puts "sar_trim slack setup $corner [format %.4f [worst_slack -max -corner $corner]]"
    puts "sar_trim slack hold $corner [format %.4f [worst_slack -min -corner $corner]]"
}

set cells 0
foreach instance [[ord::get_db_block] getInsts] {
    if {![[$instance getMaster] isFiller] && [[$instance getMaster] getType] ne "CORE_WELLTAP"} {
        incr cells
    }
}
puts "sar_trim cells $cells"
