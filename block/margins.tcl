# OpenSTA on the read port at one corner: the read paths, hold at the capture flip-flops and the
# clkg margins at every dynamic gate's own pins, written for ardom.margins to read.
# Environment: LIBERTY (files), NETLIST, SDC, SPEF (may be empty), CORNER, REPORT, FULL

foreach library $::env(LIBERTY) {
    read_liberty $library
}
read_verilog $::env(NETLIST)
link_design ardom_rf16x4
read_sdc $::env(SDC)
if { $::env(SPEF) != "" } {
    read_spef $::env(SPEF)
}
set_propagated_clock [all_clocks]
report_wns > /dev/null

set out [open $::env(REPORT) w]
file delete $::env(FULL)
set period [get_property [get_clocks clk] period]
puts $out "corner $::env(CORNER)"
puts $out "period_ns [format %.4f $period]"
puts $out "parasitics [expr { $::env(SPEF) == "" ? "none" : "spef" }]"

proc arrival_of { path_end } {
    if { $path_end == "" } {
        return ""
    }
    set points [get_property $path_end points]
    return [get_property [lindex $points end] arrival]
}

proc worst { path_ends } {
    if { [llength $path_ends] == 0 } {
        return ""
    }
    return [lindex $path_ends 0]
}

set gates [get_cells -filter "ref_name =~ ardom_or16_*"]
set tree [get_cells -filter "ref_name =~ sg13g2_nand4_*"]

# clkg at a gate's CLK pin rises with clk through the OR's first input and falls with the delayed
# clock through its second. Each margin is read with the other arc disabled, so that the OR is not
# taken to rise with its later input or fall with its earlier one.
set or_cells [get_cells u_clkg]
proc clkg_arrival { cell edge } {
    global or_cells
    set pin [get_pins [get_full_name $cell]/CLK]
    if { $edge == "rise" } {
        set_disable_timing -from B -to X $or_cells
        set value [get_property $pin arrival_max_rise]
        set slew [get_property $pin slew_max_rise]
        unset_disable_timing -from B -to X $or_cells
    } else {
        set_disable_timing -from A -to X $or_cells
        set value [get_property $pin arrival_min_fall]
        set slew [get_property $pin slew_max_fall]
        unset_disable_timing -from A -to X $or_cells
    }
    return [list $value $slew]
}

# the OR's inputs in order: clk first and the delayed clock after it, on both edges
puts $out "section order"
foreach {edge early late} {rise arrival_max_rise arrival_min_rise fall arrival_max_fall arrival_min_fall} {
    puts $out [format "order %s %.4f %.4f" $edge [get_property [get_pins u_clkg/A] $early] \
                   [get_property [get_pins u_clkg/B] $late]]
}
puts $out "end order"

# read paths and hold, one pair for each bit's output, with clkg falling after the delayed clock
set_disable_timing -from A -to X $or_cells
puts $out "section paths"
foreach cell [concat $gates $tree] {
    set name [get_full_name $cell]
    set output [get_pins -of_objects $cell -filter "direction == output"]
    foreach {kind delay} {setup max hold min} {
        set path_end [worst [find_timing_paths -path_delay $delay -through $output -group_path_count 1]]
        if { $path_end == "" } {
            puts $out "path $kind $name none"
            continue
        }
        set start [get_full_name [get_property $path_end startpoint]]
        set end [get_full_name [get_property $path_end endpoint]]
        puts $out [format "path %s %s %s %s %.4f" $kind $name $start $end [get_property $path_end slack]]
        report_checks -path_delay $delay -through $output -format full_clock_expanded >> $::env(FULL)
    }
}
puts $out "end paths"
unset_disable_timing -from A -to X $or_cells

puts $out "section margins"
foreach cell $gates {
    set name [get_full_name $cell]
    set type [get_property $cell ref_name]
    set rise [clkg_arrival $cell rise]
    set fall [clkg_arrival $cell fall]
    for { set index 0 } { $index < 16 } { incr index } {
        set pin [get_pins $name/A$index]

        # the input rises with the wordline clock and falls when it falls. A path's arrival is read
        # before the next search, which frees the paths of the one before.
        set first [arrival_of [worst [find_timing_paths -path_delay min -rise_from [get_ports clk] \
                                          -rise_to $pin -unconstrained -group_path_count 1]]]
        set last [arrival_of [worst [find_timing_paths -path_delay max -fall_from [get_ports clk] \
                                         -fall_to $pin -unconstrained -group_path_count 1]]]
        if { $first == "" || $last == "" } {
            puts $out "margin $name $type A$index none"
            continue
        }
        puts $out [format "margin %s %s A%d rise %.4f %.4f %.4f %.4f" $name $type $index \
                       [lindex $rise 0] $first [lindex $rise 1] [get_property $pin slew_max_rise]]
        puts $out [format "margin %s %s A%d fall %.4f %.4f %.4f %.4f" $name $type $index \
                       [lindex $fall 0] $last [lindex $fall 1] [get_property $pin slew_max_fall]]
    }
}
puts $out "end margins"
close $out
