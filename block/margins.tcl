# OpenSTA on the read port at one corner: the read paths, hold at the capture flip-flops, the
# clock gating of the wordline and gate-input ANDs, and the clkg margins at every dynamic gate's
# own pins, written for ardom.margins to read.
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

# clkg is clk ORed with clk through a delay cell: it rises with clk and falls with the delayed
# clock. wck is clk ANDed with clk through a buffer: it rises with the buffered clock and falls
# with clk. STA would take either output edge through both inputs, so each edge is read with the
# other input's arc disabled. The order section shows that clk reaches both cells first.
set clkg_or [get_cells u_clkg]
set wck_and [get_cells u_wck]
proc edge_view { edge } {
    global clkg_or wck_and
    unset_disable_timing -from A -to X $clkg_or
    unset_disable_timing -from B -to X $clkg_or
    unset_disable_timing -from A -to X $wck_and
    unset_disable_timing -from B -to X $wck_and
    if { $edge == "rise" } {
        set_disable_timing -from B -to X $clkg_or
        set_disable_timing -from A -to X $wck_and
    } elseif { $edge == "fall" } {
        set_disable_timing -from A -to X $clkg_or
        set_disable_timing -from B -to X $wck_and
    }
}

set gates [get_cells -filter "ref_name =~ ardom_or16_*"]
set tree [get_cells -filter "ref_name =~ sg13g2_nand4_*"]

puts $out "section order"
foreach cell {u_clkg u_wck} {
    foreach {edge early late} {rise arrival_max_rise arrival_min_rise fall arrival_max_fall arrival_min_fall} {
        puts $out [format "order %s %s %.4f %.4f" $cell $edge [get_property [get_pins $cell/A] $early] \
                       [get_property [get_pins $cell/B] $late]]
    }
}
puts $out "end order"

# read paths with the gate inputs rising, and hold with clkg falling, for each bit's output
puts $out "section paths"
foreach cell [concat $gates $tree] {
    set name [get_full_name $cell]
    set output [get_pins -of_objects $cell -filter "direction == output"]
    foreach {kind delay edge} {setup max rise hold min fall} {
        edge_view $edge
        set path_end [worst [find_timing_paths -path_delay $delay -through $output -group_path_count 1]]
        if { $path_end == "" } {
            puts $out "path $kind $name none"
            continue
        }
        set start [get_full_name [get_property $path_end startpoint]]
        set end [get_full_name [get_property $path_end endpoint]]
        puts $out [format "path %s %s %s %s %.4f %.4f" $kind $name $start $end [get_property $path_end slack] \
                       [arrival_of $path_end]]
        report_checks -path_delay $delay -through $output -format full_clock_expanded >> $::env(FULL)
    }
}
puts $out "end paths"

# The select and the stored bit may change only while the clock at their AND is low, so that a
# gate input rises at most once in evaluation: the clock-gating hold and setup of each AND. The
# clock reaches a gate-input AND through the wordline AND's clock input alone, so the select's arc
# is disabled while those are read.
puts $out "section gating"
set registers [all_registers]
set wordline_ands [get_cells u_wl*]
foreach {pattern data clock} {u_wl* A B u_in* B A} {
    if { $pattern == "u_in*" } {
        set_disable_timing -from A -to X $wordline_ands
    }
    foreach cell [get_cells $pattern] {
        set name [get_full_name $cell]
        set clock_pin [get_pins $name/$clock]
        set data_pin [get_pins $name/$data]
        edge_view fall
        set fall [get_property $clock_pin arrival_max_fall]
        edge_view rise
        set rise [get_property $clock_pin arrival_min_rise]
        set early [arrival_of [worst [find_timing_paths -path_delay min -from $registers -to $data_pin \
                                          -unconstrained -group_path_count 1]]]
        set late [arrival_of [worst [find_timing_paths -path_delay max -from $registers -to $data_pin \
                                         -unconstrained -group_path_count 1]]]
        if { $fall == "" || $rise == "" || $early == "" || $late == "" } {
            puts $out "gating $name $data none"
            continue
        }
        puts $out [format "gating %s %s %s %.4f %.4f %.4f %.4f" $name $data $clock $fall $rise $early $late]
    }
}
unset_disable_timing -from A -to X $wordline_ands
puts $out "end gating"

# clkg rising at a gate's CLK pin before the earliest input rises, and the latest input falling
# before clkg falls there. A path's arrival is read before the next search, which frees the paths
# of the one before.
puts $out "section margins"
foreach cell $gates {
    set name [get_full_name $cell]
    set type [get_property $cell ref_name]
    set clock_pin [get_pins $name/CLK]
    edge_view rise
    set clkg_rise [get_property $clock_pin arrival_max_rise]
    set clkg_rise_slew [get_property $clock_pin slew_max_rise]
    edge_view fall
    set clkg_fall [get_property $clock_pin arrival_min_fall]
    set clkg_fall_slew [get_property $clock_pin slew_max_fall]
    for { set index 0 } { $index < 16 } { incr index } {
        set pin [get_pins $name/A$index]
        edge_view rise
        set first [arrival_of [worst [find_timing_paths -path_delay min -rise_from [get_ports clk] \
                                          -rise_to $pin -unconstrained -group_path_count 1]]]
        set first_slew [get_property $pin slew_max_rise]
        edge_view fall
        set last [arrival_of [worst [find_timing_paths -path_delay max -fall_from [get_ports clk] \
                                         -fall_to $pin -unconstrained -group_path_count 1]]]
        set last_slew [get_property $pin slew_max_fall]
        if { $first == "" || $last == "" } {
            puts $out "margin $name $type A$index none"
            continue
        }
        puts $out [format "margin %s %s A%d rise %.4f %.4f %.4f %.4f" $name $type $index \
                       $clkg_rise $first $clkg_rise_slew $first_slew]
        puts $out [format "margin %s %s A%d fall %.4f %.4f %.4f %.4f" $name $type $index \
                       $clkg_fall $last $clkg_fall_slew $last_slew]
    }
}
edge_view none
puts $out "end margins"
close $out
