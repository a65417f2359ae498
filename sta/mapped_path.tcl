# =============================================================================
# mapped_path.tcl : worst path of a mapped design in OpenSTA
# =============================================================================
# Run as `sta -no_init -no_splash -exit sta/mapped_path.tcl` with the environment
# variables below. Times are printed in ns, on lines that begin "asqcrit-sta".
#   ASQCRIT_LIBERTY  library            ASQCRIT_SLEW   input slew, ns
#   ASQCRIT_NETLIST  mapped Verilog     ASQCRIT_LOAD   output load, pF
#   ASQCRIT_TOP      top module         ASQCRIT_DEPTH  cells on the mapped design's longest path

proc fail {message} {
    puts "asqcrit-sta error: $message"
    exit 1
}

foreach name {LIBERTY NETLIST TOP SLEW LOAD DEPTH} {
    if {![info exists ::env(ASQCRIT_$name)] || $::env(ASQCRIT_$name) eq ""} {
        fail "ASQCRIT_$name is not set"
    }
}
set depth $::env(ASQCRIT_DEPTH)
if {![string is integer -strict $depth] || $depth < 1} {
    fail "ASQCRIT_DEPTH is $depth, not a whole number of cells"
}

# start, end, arrival and cells of a path. A path end is read at once, because
# the next search or report frees it.
proc describe {path_end} {
    set cells {}
    foreach point [get_property $path_end points] {
        set pin [get_property $point pin]
        if {![$pin is_top_level_port]} {
            set name [get_full_name [$pin instance]]
            if {[lsearch -exact $cells $name] < 0} {
                lappend cells $name
            }
        }
    }
    set arrival [get_property [lindex [get_property $path_end points] end] arrival]
    return [list [get_full_name [get_property $path_end startpoint]] \
                 [get_full_name [get_property $path_end endpoint]] $arrival $cells]
}

# Every command that can warn runs inside one capture, so that a warning fails
# the script rather than scrolling past.
sta::redirect_string_begin
set failed [catch {
    read_liberty $::env(ASQCRIT_LIBERTY)
    read_verilog $::env(ASQCRIT_NETLIST)
    link_design $::env(ASQCRIT_TOP)
    set_cmd_units -time ns -capacitance pF

    # constraints: a virtual clock times input to output
    create_clock -name virtual -period 1000
    set_input_delay 0 -clock virtual [all_inputs]
    set_output_delay 0 -clock virtual [all_outputs]
    set_input_transition $::env(ASQCRIT_SLEW) [all_inputs]
    set_load $::env(ASQCRIT_LOAD) [all_outputs]

    # worst path, then the worst from its start for each input edge
    set worst [find_timing_paths -path_delay max -group_path_count 1]
    if {[llength $worst] != 1} {
        error "OpenSTA found [llength $worst] worst paths, not one"
    }
    set paths [list worst [describe [lindex $worst 0]]]
    set start [lindex $paths 1 0]
    foreach edge {rise fall} {
        set found [find_timing_paths -${edge}_from [get_ports $start] -path_delay max -group_path_count 1]
        if {[llength $found] != 1} {
            error "OpenSTA found no path from the $edge of $start"
        }
        lappend paths $edge [describe [lindex $found 0]]
    }
    report_checks -path_delay max -format full -fields {slew cap input_pins} -digits 4
} message]
set captured [sta::redirect_string_end]
puts -nonewline $captured

# checks
if {$failed} {
    fail $message
}
if {[regexp -line {^Warning} $captured]} {
    fail "OpenSTA warned"
}
foreach {edge path} $paths {
    lassign $path from to arrival cells
    if {[llength $cells] < $depth} {
        fail "the $edge path from $from to $to crosses [llength $cells] cells, fewer than the mapped depth of $depth"
    }
    puts "asqcrit-sta $edge $from $to $arrival [llength $cells] [join $cells { }]"
}
exit 0
