# Maupil logic timing on the final layout

# Load one corner's Liberty, the layout and its parasitics
read_liberty $::env(MAUPIL_LIB)
read_db $::env(MAUPIL_ODB)
set ::clock_tree_built 1
read_sdc $::env(MAUPIL_SDC)
read_spef $::env(MAUPIL_SPEF)

# Write the worst paths for reading
set reports $::env(MAUPIL_REPORTS)
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4 > $reports/hold.rpt

# Report the worst slack of every check
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# List endpoints and ports that the SDC leaves out
check_setup -verbose -unconstrained_endpoints -no_input_delay -no_output_delay -loops -generated_clocks
puts "check_setup done"

# Count the cells and their area, fill left out
set block [ord::get_db_block]
set dbu [expr {double([$block getDbUnitsPerMicron])}]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller]} continue
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight] / $dbu / $dbu}]
}
set core [$block getCoreArea]
set core_area [expr {[$core dx] * [$core dy] / $dbu / $dbu}]
puts [format "design cells %d area_um2 %.1f core_area_um2 %.1f" $cells $area $core_area]

# Check antennas on the final routing
if {$::env(MAUPIL_ANTENNA)} {
    check_antennas
}

# Measure the derate on the worst register paths. The delay from the
# launching register's output to the endpoint is taken with the SDC's
# derates and again without them, along the same pins.
proc segment {end} {
    set path [$end path]
    set start [$path start_path]
    return [list [$start pin] [$path pin] [expr {[$path arrival] - [$start arrival]}]]
}

proc worst_register_segment {side} {
    set ends [find_timing_paths -from [all_registers -clock_pins] -path_delay $side -sort_by_slack]
    if {[llength $ends] == 0} {
        error "no $side path starts at a register"
    }
    return [segment [lindex $ends 0]]
}

proc same_segment {side from to} {
    set ends [find_timing_paths -through $from -to $to -path_delay $side -sort_by_slack]
    if {[llength $ends] == 0} {
        error "the $side path through [get_full_name $from] is gone"
    }
    set found [segment [lindex $ends 0]]
    if {[get_full_name [lindex $found 0]] ne [get_full_name $from]} {
        error "the $side path to [get_full_name $to] starts elsewhere without derates"
    }
    return $found
}

set late [worst_register_segment max]
set early [worst_register_segment min]
unset_timing_derate
set late_plain [same_segment max [lindex $late 0] [lindex $late 1]]
set early_plain [same_segment min [lindex $early 0] [lindex $early 1]]
puts [format "derate late %.9f early %.9f over %s and %s" \
    [expr {[lindex $late 2] / [lindex $late_plain 2]}] \
    [expr {[lindex $early 2] / [lindex $early_plain 2]}] \
    [get_full_name [lindex $late 1]] [get_full_name [lindex $early 1]]]
puts "timing done"
