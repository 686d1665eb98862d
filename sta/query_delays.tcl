# ----------------------------------------------------------------------------
# query_delays.tcl -- clock-to-output delay and slew from OpenSTA
# ----------------------------------------------------------------------------

set script_name   "query_delays"
set scratch_files {}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc fail {message} {
    global script_name scratch_files
    foreach path $scratch_files {
        file delete -force $path
    }

    # OpenSTA sends its stderr channel to stdout, so the device is opened
    # directly to keep messages apart from the results.
    if {[catch {open /dev/stderr w} channel]} {
        puts "$script_name: $message"
    } else {
        chan puts $channel "$script_name: $message"
        close $channel
    }
    exit 1
}

proc require_env {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        fail "environment variable $name is not set"
    }
    return [string trim $::env($name)]
}

# Runs an OpenSTA command with its report captured. A warning or error line
# fails the run, because OpenSTA carries on after most library warnings.
proc captured {what command} {
    sta::redirect_string_begin
    set status [catch {uplevel 1 $command} result]
    set text [sta::redirect_string_end]
    if {$status != 0} {
        fail "$what failed: $result"
    }
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(Warning|Error)} $line]} {
            fail "$what reported: [string trim $line]"
        }
    }
    return $text
}

proc same_value {reported wanted} {
    expr {abs($reported - $wanted) <= 1e-9 + 1e-6 * abs($wanted)}
}

proc parse_points {text} {
    set points {}
    foreach token [regexp -all -inline {\S+} $text] {
        set fields [split $token ","]
        if {[llength $fields] != 2} {
            fail "point '$token' is not of the form slew,load"
        }
        foreach value $fields {
            if {![string is double -strict $value] || $value < 0.0} {
                fail "point '$token' holds '$value', not a slew or load"
            }
        }
        lappend points $fields
    }
    if {[llength $points] == 0} {
        fail "STA_POINTS holds no point"
    }
    return $points
}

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
set points       [parse_points [require_env STA_POINTS]]

foreach name [concat [list $cell_name $clock_pin] $output_pins] {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        fail "'$name' is not a plain Verilog identifier"
    }
}
if {![file isfile $liberty] || ![file readable $liberty]} {
    fail "cannot read Liberty file $liberty"
}

# ----------------------------------------------------------------------------
# Library and cell
# ----------------------------------------------------------------------------

captured "read_liberty" {read_liberty $liberty}

set units [captured "report_units" {report_units}]
if {![regexp -line {^\s*time 1ns\s*$} $units]
    || ![regexp -line {^\s*capacitance 1pF\s*$} $units]} {
    fail "library units are not ns and pF:\n$units"
}

set lib_cells [get_lib_cells -quiet */$cell_name]
if {[llength $lib_cells] != 1} {
    fail "cell $cell_name is not in $liberty"
}

set inputs  {}
set outputs {}
foreach lib_pin [get_lib_pins [get_full_name [lindex $lib_cells 0]]/*] {
    set pin_name [get_name $lib_pin]
    switch -- [get_property $lib_pin direction] {
        input   { lappend inputs  $pin_name }
        output  -
        inout   { lappend outputs $pin_name }
    }
}
if {[lsearch -exact $inputs $clock_pin] < 0} {
    fail "$cell_name has no input pin $clock_pin"
}
foreach pin $output_pins {
    if {[lsearch -exact $outputs $pin] < 0} {
        fail "$cell_name has no output pin $pin"
    }
}

# ----------------------------------------------------------------------------
# One-instance netlist
# ----------------------------------------------------------------------------

# Top ports carry the pin names of the cell.
set ports [concat $inputs $outputs]
set connections {}
foreach pin $ports {
    lappend connections ".$pin\($pin\)"
}

set channel [file tempfile netlist "query_delays.v"]
lappend scratch_files $netlist
puts $channel "module harness ([join $ports {, }]);"
foreach pin $inputs {
    puts $channel "  input $pin;"
}
foreach pin $outputs {
    puts $channel "  output $pin;"
}
puts $channel "  $cell_name dut ([join $connections {, }]);"
puts $channel "endmodule"
close $channel

captured "read_verilog" {read_verilog $netlist}
captured "link_design"  {link_design harness}
file delete -force $netlist
set scratch_files {}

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
