# ----------------------------------------------------------------------------
# query_constraints.tcl -- setup and hold values as OpenSTA uses them
# ----------------------------------------------------------------------------

set script_name "query_constraints"
source [file join [file dirname [info script]] common.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Reads one check out of a report_checks path report and returns it with the
# sign of the Liberty table (setup is shown negated, as a required time step).
# A latch's setup is checked against its closing enable edge, which OpenSTA
# shows only in the time borrowing section of a path that ends at the opening
# edge. Its hold is an ordinary path to the closing edge.
proc check_value {report kind path_type edge data_pin data_slew clock_slew} {
    if {![regexp -line "^Path Type: $path_type\\s*\$" $report]} {
        fail "no $path_type path in report:\n$report"
    }
    if {![regexp -line {^Endpoint: dut\M} $report]} {
        fail "endpoint is not dut in report:\n$report"
    }
    set latch [regexp -line {^Endpoint: dut \((positive|negative) level-sensitive latch} \
                   $report -> level]

    set arrow [expr {$edge eq "rise" ? "^" : "v"}]
    set arrivals [regexp -all -inline -line \
        "^\\s*(\\S+)\\s+\\S+\\s+\\S+\\s+(\[\\^v\])\\s+dut/$data_pin\\s" $report]
    if {[llength $arrivals] != 3} {
        fail "no single arrival at dut/$data_pin in report:\n$report"
    }
    lassign $arrivals -> slew arrow_seen
    if {$arrow_seen ne $arrow} {
        fail "dut/$data_pin arrives $arrow_seen, $edge was asked for"
    }
    if {![string is double -strict $slew] || ![same_value $slew $data_slew]} {
        fail "dut/$data_pin slew $slew differs from $data_slew"
    }

    set edges [regexp -all -inline -line \
        {^\s*(\S+)\s+\S+\s+\S+\s+clock \S+ \((rise|fall) edge\)} $report]
    if {[llength $edges] != 6} {
        fail "no launch and capture clock edge in report:\n$report"
    }
    lassign [lrange $edges 4 5] capture_slew capture_edge
    if {![string is double -strict $capture_slew]
        || ![same_value $capture_slew $clock_slew]} {
        fail "capture clock slew $capture_slew differs from $clock_slew"
    }

    if {$latch} {
        set opening [expr {$level eq "positive" ? "rise" : "fall"}]
        set closing [expr {$level eq "positive" ? "fall" : "rise"}]
        set wanted  [expr {$kind eq "setup" ? $opening : $closing}]
        if {$capture_edge ne $wanted} {
            fail "latch $kind path ends at the $capture_edge edge, not $wanted:\n$report"
        }
    }
    if {$latch && $kind eq "setup"} {
        set borrowing [string first "\nTime Borrowing Information" $report]
        if {$borrowing < 0} {
            fail "no time borrowing section in latch setup report:\n$report"
        }
        set lines [regexp -all -inline -line {^library setup time\s+(\S+)\s*$} \
                       [string range $report $borrowing end]]
    } else {
        set lines [regexp -all -inline -line \
            "^\\s*(\\S+)\\s+\\S+\\s+library $kind time\\s*\$" $report]
    }
    if {[llength $lines] != 2} {
        fail "no single 'library $kind time' line in report:\n$report"
    }
    set shown [lindex $lines 1]
    if {![string is double -strict $shown]} {
        fail "library $kind time '$shown' is not a number"
    }
    expr {$kind eq "setup" ? -$shown : $shown}
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

# Arguments come from the environment, so that file names need no Tcl quoting.
# STA_POINTS holds data,clock transition pairs in ns, such as "0.2673,0.8 2,2".
# STA_CHECKS, if set, names the checks to report, so that a library without
# one of the groups can still be read for the others.
set liberty    [require_env STA_LIBERTY]
set cell_name  [require_env STA_CELL]
set clock_pin  [require_env STA_CLOCK_PIN]
set data_pin   [require_env STA_DATA_PIN]
set points     [parse_points [require_env STA_POINTS] "data,clock" "a transition in ns"]

set all_checks {
    setup_rise  setup  max  rise
    setup_fall  setup  max  fall
    hold_rise   hold   min  rise
    hold_fall   hold   min  fall
}
set labels {}
foreach {label kind path_type edge} $all_checks {
    lappend labels $label
}
set wanted $labels
if {[info exists ::env(STA_CHECKS)]} {
    set wanted [regexp -all -inline {\S+} $::env(STA_CHECKS)]
    if {[llength $wanted] == 0} {
        fail "STA_CHECKS names no check"
    }
    foreach label $wanted {
        if {[lsearch -exact $labels $label] < 0} {
            fail "STA_CHECKS holds '$label', not one of $labels"
        }
    }
}

require_identifiers [list $cell_name $clock_pin $data_pin]

# ----------------------------------------------------------------------------
# Library and cell
# ----------------------------------------------------------------------------

lassign [read_cell $liberty $cell_name] inputs outputs
require_pins $cell_name input [list $clock_pin $data_pin] $inputs

# ----------------------------------------------------------------------------
# One-instance netlist
# ----------------------------------------------------------------------------

link_netlist harness [harness_netlist $cell_name $inputs $outputs]

# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------

# The clock stays ideal, so its slew comes from set_clock_transition and no
# latency enters the check.
captured "create_clock" {
    create_clock -name clock -period 10 [get_ports $clock_pin]
    set_input_delay 0 -clock clock [get_ports $data_pin]
}

# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

foreach point $points {
    lassign $point data_slew clock_slew

    captured "transitions" {
        set_clock_transition $clock_slew [get_clocks clock]
        set_input_transition $data_slew [get_ports $data_pin]
    }

    set line "point $data_slew $clock_slew"
    foreach {label kind path_type edge} $all_checks {
        if {[lsearch -exact $wanted $label] < 0} {
            continue
        }
        set report [captured "report_checks" {
            report_checks -path_delay $path_type \
                -${edge}_to [get_pins dut/$data_pin] \
                -format full_clock_expanded -fields {slew} -digits 12
        }]
        set value [check_value $report $kind $path_type $edge \
                       $data_pin $data_slew $clock_slew]
        append line " $label [format %.10g $value]"
    }
    puts $line
}
