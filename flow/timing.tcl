set corner $::env(TIMING_CORNER)
set out $::env(TIMING_DIR)

read_db $::env(FINAL_ODB)
read_liberty $::env(TIMING_LIB)

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RULES)
write_spef $out/$corner.spef
read_spef $out/$corner.spef

# CONSTRAINTS
set sta_recovery_removal_checks_enabled 1
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)

# REPORTS
check_setup -verbose > $out/$corner.check.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $out/$corner.setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 > $out/$corner.hold.rpt

set async_pins [all_registers -async_pins]
if {[llength $async_pins] == 0} {
    error "no asynchronous register pins to time"
}
report_checks -path_delay max -to $async_pins -digits 3 > $out/$corner.recovery.rpt
report_checks -path_delay min -to $async_pins -digits 3 > $out/$corner.removal.rpt

# SLACKS
proc worst_of {paths} {
    if {[llength $paths] == 0} {
        error "no timed path"
    }
    set worst ""
    foreach path $paths {
        set slack [get_property $path slack]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

set setup [worst_of [find_timing_paths -path_delay max -group_path_count 1]]
set hold [worst_of [find_timing_paths -path_delay min -group_path_count 1]]
set recovery [worst_of [find_timing_paths -path_delay max -to $async_pins -group_path_count 1]]
set removal [worst_of [find_timing_paths -path_delay min -to $async_pins -group_path_count 1]]

foreach check {setup hold recovery removal} {
    puts [format "slack %s %s %.4f" $corner $check [set $check]]
}
