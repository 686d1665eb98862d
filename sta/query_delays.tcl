# ----------------------------------------------------------------------------
# query_delays.tcl -- clock-to-output delay and slew from OpenSTA
# ----------------------------------------------------------------------------

set script_name "query_delays"
source [file join [file dirname [info script]] common.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Splits a report_dcalc report into its arcs and returns a dictionary from
# output edge (rise, fall) to {delay slew}. Only clock-to-output arcs of the
# rising clock edge are taken, and each table lookup must have used the
# requested slew and load.
proc clock_arcs {report clock_pin output slew load} {
    set arcs     [dict create]
    set arc_type ""
    set edge     ""
    foreach line [split $report "\n"] {
        if {[regexp {^Arc type: (.*\S)\s*$} $line -> arc_type]} {
            continue
        }
        if {[regexp {^(\S+) ([\^v]) -> (\S+) ([\^v])\s*$} $line \
                 -> from from_arrow to to_arrow]} {
            set edge ""
            if {$arc_type ne "Reg Clk to Q"} {
                continue
            }
            if {$from ne $clock_pin || $to ne $output || $from_arrow ne "^"} {
                fail "unexpected arc '$line' in report:\n$report"
            }
            set edge [expr {$to_arrow eq "^" ? "rise" : "fall"}]
            if {[dict exists $arcs $edge]} {
                fail "two $edge arcs to $output in report:\n$report"
            }
            dict set arcs $edge {}
            continue
        }
        if {$edge eq ""} {
            continue
        }
        if {[regexp {input_net_transition = (\S+)} $line -> seen]} {
            if {![string is double -strict $seen] || ![same_value $seen $slew]} {
                fail "$output $edge arc looked up slew $seen, not $slew"
            }
            dict set arcs $edge slew_seen 1
        }
        if {[regexp {total_output_net_capacitance = (\S+)} $line -> seen]} {
            if {![string is double -strict $seen] || ![same_value $seen $load]} {
                fail "$output $edge arc looked up load $seen, not $load"
            }
            dict set arcs $edge load_seen 1
        }
        if {[regexp {^(Delay|Slew) = (\S+)\s*$} $line -> quantity value]} {
            if {![string is double -strict $value]} {
                fail "$output $edge $quantity '$value' is not a number"
            }
            if {[dict exists $arcs $edge $quantity]} {
                fail "two $quantity lines for $output $edge in report:\n$report"
            }
            dict set arcs $edge $quantity $value
        }
    }

    foreach edge {rise fall} {
        foreach key {slew_seen load_seen Delay Slew} {
            if {![dict exists $arcs $edge $key]} {
                fail "$output $edge arc lacks $key in report:\n$report"
            }
        }
    }
    return $arcs
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

# Arguments come from the environment, so that file names need no Tcl quoting.
# STA_OUTPUT_PINS is a list of output pins, and STA_POINTS holds clock slew,
# output load pairs in ns and pF, such as "0.25,0.05 2,0.25".
set liberty      [require_env STA_LIBERTY]
set cell_name    [require_env STA_CELL]
set clock_pin    [require_env STA_CLOCK_PIN]
set output_pins  [regexp -all -inline {\S+} [require_env STA_OUTPUT_PINS]]
set points       [parse_points [require_env STA_POINTS] "slew,load" "a slew or load"]

require_identifiers [concat [list $cell_name $clock_pin] $output_pins]

# ----------------------------------------------------------------------------
# Library and cell
# ----------------------------------------------------------------------------

lassign [read_cell $liberty $cell_name] inputs outputs
require_pins $cell_name input  [list $clock_pin] $inputs
require_pins $cell_name output $output_pins      $outputs

# ----------------------------------------------------------------------------
# One-instance netlist
# ----------------------------------------------------------------------------

link_netlist harness [harness_netlist $cell_name $inputs $outputs]

# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------

# The clock stays ideal, so the slew at the clock pin is set_clock_transition.
captured "create_clock" {
    create_clock -name clock -period 10 [get_ports $clock_pin]
}

# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

foreach point $points {
    lassign $point slew load

    captured "slew and load" {
        set_clock_transition $slew [get_clocks clock]
        set_load $load [get_ports $outputs]
    }

    foreach output $output_pins {
        set report [captured "report_dcalc" {
            report_dcalc -from [get_pins dut/$clock_pin] \
                -to [get_pins dut/$output] -max -digits 12
        }]
        set arcs [clock_arcs $report $clock_pin $output $slew $load]

        set line "delay $output $slew $load"
        foreach {label edge quantity} {
            cell_rise        rise  Delay
            cell_fall        fall  Delay
            rise_transition  rise  Slew
            fall_transition  fall  Slew
        } {
            append line " $label [format %.10g [dict get $arcs $edge $quantity]]"
        }
        puts $line
    }
}
