# ----------------------------------------------------------------------------
# query_delays.tcl -- clock, clear, preset and latch delays from OpenSTA
# ----------------------------------------------------------------------------

set script_name "query_delays"
source [file join [file dirname [info script]] common.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Splits a report_dcalc report into its arcs and returns a dictionary from
# output edge (rise, fall) to {delay slew}. Only arcs of the given roles are
# taken, each lookup must have used the requested slew and load, and every
# arc must start on the rising edge of the pin, or with through set, on the
# edge of the output (the D-to-Q arc of an open latch).
proc edge_arcs {report from_pin output slew load roles through} {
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
            if {[lsearch -exact $roles $arc_type] < 0} {
                continue
            }
            set start [expr {$through ? $to_arrow : "^"}]
            if {$from ne $from_pin || $to ne $output || $from_arrow ne $start} {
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

# Returns the one clear or preset arc from an asynchronous pin to the output
# as {pin_edge output_edge delay slew}. The pin's edge is reported rather than
# checked, because only the caller knows the level at which the pin asserts.
proc async_arc {report related output slew load} {
    set found    {}
    set arc_type ""
    set inside   0
    foreach line [split $report "\n"] {
        if {[regexp {^Arc type: (.*\S)\s*$} $line -> arc_type]} {
            continue
        }
        if {[regexp {^(\S+) ([\^v]) -> (\S+) ([\^v])\s*$} $line \
                 -> from from_arrow to to_arrow]} {
            set inside 0
            if {$arc_type ne "Reg Set/Clr"} {
                continue
            }
            if {$from ne $related || $to ne $output} {
                fail "unexpected arc '$line' in report:\n$report"
            }
            if {[dict size $found] > 0} {
                fail "two clear or preset arcs from $related to $output in report:\n$report"
            }
            set inside 1
            dict set found pin_edge    [expr {$from_arrow eq "^" ? "rise" : "fall"}]
            dict set found output_edge [expr {$to_arrow eq "^" ? "rise" : "fall"}]
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp {input_net_transition = (\S+)} $line -> seen]} {
            if {![string is double -strict $seen] || ![same_value $seen $slew]} {
                fail "$related to $output arc looked up slew $seen, not $slew"
            }
            dict set found slew_seen 1
        }
        if {[regexp {total_output_net_capacitance = (\S+)} $line -> seen]} {
            if {![string is double -strict $seen] || ![same_value $seen $load]} {
                fail "$related to $output arc looked up load $seen, not $load"
            }
            dict set found load_seen 1
        }
        if {[regexp {^(Delay|Slew) = (\S+)\s*$} $line -> quantity value]} {
            if {![string is double -strict $value]} {
                fail "$related to $output $quantity '$value' is not a number"
            }
            if {[dict exists $found $quantity]} {
                fail "two $quantity lines for $related to $output in report:\n$report"
            }
            dict set found $quantity $value
        }
    }

    if {[dict size $found] == 0} {
        fail "no clear or preset arc from $related to $output in report:\n$report"
    }
    foreach key {slew_seen load_seen Delay Slew} {
        if {![dict exists $found $key]} {
            fail "$related to $output arc lacks $key in report:\n$report"
        }
    }
    return [list [dict get $found pin_edge] [dict get $found output_edge] \
                [dict get $found Delay] [dict get $found Slew]]
}

proc delay_line {output slew load arcs} {
    set line "delay $output $slew $load"
    foreach {label edge quantity} {
        cell_rise        rise  Delay
        cell_fall        fall  Delay
        rise_transition  rise  Slew
        fall_transition  fall  Slew
    } {
        append line " $label [format %.10g [dict get $arcs $edge $quantity]]"
    }
    return $line
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

# Arguments come from the environment, so that file names need no Tcl quoting.
# STA_OUTPUT_PINS is a list of output pins, and STA_POINTS holds slew,
# output load pairs in ns and pF, such as "0.25,0.05 2,0.25". With
# STA_RELATED_PIN set, the arcs are the clear or preset arcs from that pin,
# or the D-to-Q arcs of a latch, whose slew is its input transition, in place
# of the clock arcs.
set liberty      [require_env STA_LIBERTY]
set cell_name    [require_env STA_CELL]
set clock_pin    [require_env STA_CLOCK_PIN]
set output_pins  [regexp -all -inline {\S+} [require_env STA_OUTPUT_PINS]]
set points       [parse_points [require_env STA_POINTS] "slew,load" "a slew or load"]
set related_pin  ""
if {[info exists ::env(STA_RELATED_PIN)]} {
    set related_pin [require_env STA_RELATED_PIN]
    if {$related_pin eq $clock_pin} {
        fail "STA_RELATED_PIN is the clock $clock_pin"
    }
}

require_identifiers [concat [list $cell_name $clock_pin] $related_pin $output_pins]

# ----------------------------------------------------------------------------
# Library and cell
# ----------------------------------------------------------------------------

lassign [read_cell $liberty $cell_name] inputs outputs
require_pins $cell_name input  [concat [list $clock_pin] $related_pin] $inputs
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

    if {$related_pin ne ""} {
        captured "slew and load" {
            set_input_transition $slew [get_ports $related_pin]
            set_load $load [get_ports $outputs]
        }
        foreach output $output_pins {
            set report [captured "report_dcalc" {
                report_dcalc -from [get_pins dut/$related_pin] \
                    -to [get_pins dut/$output] -max -digits 12
            }]

            # The data input of a latch has D-to-Q arcs in place of clear or
            # preset arcs, and they print as clock arcs do
            if {[regexp -line {^Arc type: Latch D to Q\s*$} $report]} {
                puts [delay_line $output $slew $load \
                          [edge_arcs $report $related_pin $output $slew $load \
                               {{Latch D to Q}} 1]]
                continue
            }
            lassign [async_arc $report $related_pin $output $slew $load] \
                pin_edge output_edge delay transition
            puts [format "async %s %s %s %s %s %s cell_%s %.10g %s_transition %.10g" \
                      $output $related_pin $slew $load $pin_edge $output_edge \
                      $output_edge $delay $output_edge $transition]
        }
        continue
    }

    captured "slew and load" {
        set_clock_transition $slew [get_clocks clock]
        set_load $load [get_ports $outputs]
    }

    foreach output $output_pins {
        set report [captured "report_dcalc" {
            report_dcalc -from [get_pins dut/$clock_pin] \
                -to [get_pins dut/$output] -max -digits 12
        }]
        puts [delay_line $output $slew $load \
                  [edge_arcs $report $clock_pin $output $slew $load \
                       {{Reg Clk to Q} {Latch En to Q}} 0]]
    }
}
