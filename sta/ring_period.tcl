# =============================================================================
# ring_period.tcl : ring oscillator period in OpenSTA
# =============================================================================
# Run as `sta -no_init -no_splash -exit sta/ring_period.tcl` with the environment
# variables below. Times are printed in ns, on lines that begin "asqcrit-ring";
# asqcrit/liberty/ring.py judges them.
#   ASQCRIT_LIBERTY  library            ASQCRIT_SLEW        first input slew at the break, ns
#   ASQCRIT_NETLIST  ring Verilog       ASQCRIT_SLEW_TOL    settled when the slew moves less, ns
#   ASQCRIT_TOP      top module         ASQCRIT_ITERATIONS  most slew iterations
#   ASQCRIT_STAGES   stage count        ASQCRIT_CELL        stage cell, as library/cell

proc fail {message} {
    puts "asqcrit-ring error: $message"
    exit 1
}

foreach name {LIBERTY NETLIST TOP STAGES SLEW SLEW_TOL ITERATIONS CELL} {
    if {![info exists ::env(ASQCRIT_$name)] || $::env(ASQCRIT_$name) eq ""} {
        fail "ASQCRIT_$name is not set"
    }
}
set stages $::env(ASQCRIT_STAGES)
set iterations $::env(ASQCRIT_ITERATIONS)
foreach {name value} [list ASQCRIT_STAGES $stages ASQCRIT_ITERATIONS $iterations] {
    if {![string is integer -strict $value] || $value < 1} {
        fail "$name is $value, not a whole number"
    }
}
set last "s$stages"

# delay of every stage arc of a path, and its arrival at the end. A path end is
# read at once, because the next search or report frees it.
proc trip {path_end} {
    set arcs {}
    set from_arrival ""
    foreach point [get_property $path_end points] {
        set pin [get_property $point pin]
        set arrival [get_property $point arrival]
        if {[$pin is_top_level_port]} {
            continue
        }
        set port [get_property $pin lib_pin_name]
        set inst [get_full_name [$pin instance]]
        if {[get_property $pin direction] eq "input"} {
            set from_inst $inst
            set from_port $port
            set from_arrival $arrival
        } elseif {$from_arrival ne "" && $from_inst eq $inst} {
            lappend arcs [list $inst $from_port $port [expr {$arrival - $from_arrival}]]
            set from_arrival ""
        }
    }
    set end [lindex [get_property $path_end points] end]
    return [list [get_full_name [get_property $path_end startpoint]] \
                 [get_full_name [get_property $path_end endpoint]] [get_property $end arrival] $arcs]
}

sta::redirect_string_begin
set failed [catch {
    read_liberty $::env(ASQCRIT_LIBERTY)
    read_verilog $::env(ASQCRIT_NETLIST)
    link_design $::env(ASQCRIT_TOP)
    set_cmd_units -time ns -capacitance pF

    # Break the loop at stage 1's A, which moves to a new input port. A stage of
    # its own stays on the loop net in its place, so that the last stage drives
    # exactly the load of one A pin, and the loop net leaves by a new output port.
    set loop [get_full_name [get_nets -of_objects [get_pins s1/A]]]
    disconnect_pin $loop s1/A
    make_port ring_in input
    make_net ring_in
    connect_pin ring_in [get_ports ring_in]
    connect_pin ring_in s1/A
    make_port ring_out output
    connect_pin $loop [get_ports ring_out]
    make_instance ring_load $::env(ASQCRIT_CELL)
    connect_pin $loop ring_load/A
    connect_pin EN ring_load/EN
    connect_pin EN_B ring_load/EN_B

    # constraints: the pass state, and a virtual clock that times the break
    set_case_analysis 1 [get_ports EN]
    set_case_analysis 0 [get_ports EN_B]
    create_clock -name virtual -period 1000
    set_input_delay 0 -clock virtual [get_ports ring_in]
    set_output_delay 0 -clock virtual [get_ports ring_out]

    # Input slew at the break iterated to the ring's own output slew. Slews are
    # read only after a report, because get_property of a slew as the first
    # timing query ends OpenSTA 3.1.0 with a segmentation fault.
    set rise $::env(ASQCRIT_SLEW)
    set fall $::env(ASQCRIT_SLEW)
    set slews {}
    for {set k 1} {$k <= $iterations} {incr k} {
        set_input_transition -rise $rise [get_ports ring_in]
        set_input_transition -fall $fall [get_ports ring_in]
        report_checks -path_delay max -digits 4
        set out_rise [get_property [get_pins $last/Y] slew_max_rise]
        set out_fall [get_property [get_pins $last/Y] slew_max_fall]
        lappend slews [list $k $rise $fall $out_rise $out_fall]
        set moved [expr {max(abs($out_rise - $rise), abs($out_fall - $fall))}]
        if {$moved < $::env(ASQCRIT_SLEW_TOL)} {
            break
        }
        set rise $out_rise
        set fall $out_fall
    }

    # the rising and the falling trip around the ring
    set trips {}
    foreach edge {rise fall} {
        set found [find_timing_paths -${edge}_from [get_ports ring_in] -to [get_ports ring_out] \
                       -path_delay max -group_path_count 1]
        if {[llength $found] != 1} {
            error "OpenSTA found no path from the $edge of ring_in"
        }
        lappend trips $edge [trip [lindex $found 0]]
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
foreach slew $slews {
    puts "asqcrit-ring slew [join $slew { }]"
}
set period 0.0
foreach {edge found} $trips {
    lassign $found from to arrival arcs
    puts "asqcrit-ring trip $edge $from $to $arrival [llength $arcs]"
    foreach arc $arcs {
        puts "asqcrit-ring arc $edge [join $arc { }]"
    }
    set period [expr {$period + $arrival}]
}
puts "asqcrit-ring period $period"
exit 0
