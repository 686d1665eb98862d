# ----------------------------------------------------------------------------
# query_constraints.tcl -- setup and hold values as OpenSTA uses them
# ----------------------------------------------------------------------------

set script_name   "query_constraints"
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
            fail "point '$token' is not of the form data,clock"
        }
        foreach value $fields {
            if {![string is double -strict $value] || $value < 0.0} {
                fail "point '$token' holds '$value', not a transition in ns"
            }
        }
        lappend points $fields
    }
    if {[llength $points] == 0} {
        fail "STA_POINTS holds no point"
    }
    return $points
}

# Reads one check out of a report_checks path report and returns it with the
# sign of the Liberty table (setup is shown negated, as a required time step).
proc check_value {report kind path_type edge data_pin data_slew clock_slew} {
    if {![regexp -line "^Path Type: $path_type\\s*\$" $report]} {
        fail "no $path_type path in report:\n$report"
    }
    if {![regexp -line {^Endpoint: dut\M} $report]} {
        fail "endpoint is not dut in report:\n$report"
    }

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
        {^\s*(\S+)\s+\S+\s+\S+\s+clock \S+ \((?:rise|fall) edge\)} $report]
    if {[llength $edges] != 4} {
        fail "no launch and capture clock edge in report:\n$report"
    }
    set capture_slew [lindex $edges 3]
    if {![string is double -strict $capture_slew]
        || ![same_value $capture_slew $clock_slew]} {
        fail "capture clock slew $capture_slew differs from $clock_slew"
    }

    set lines [regexp -all -inline -line \
        "^\\s*(\\S+)\\s+\\S+\\s+library $kind time\\s*\$" $report]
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
set liberty    [require_env STA_LIBERTY]
set cell_name  [require_env STA_CELL]
set clock_pin  [require_env STA_CLOCK_PIN]
set data_pin   [require_env STA_DATA_PIN]
set points     [parse_points [require_env STA_POINTS]]

foreach name [list $cell_name $clock_pin $data_pin] {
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
foreach pin [list $clock_pin $data_pin] {
    if {[lsearch -exact $inputs $pin] < 0} {
        fail "$cell_name has no input pin $pin"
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

set channel [file tempfile netlist "query_constraints.v"]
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

# The clock stays ideal, so its slew comes from set_clock_transition and no
# latency enters the check.
captured "create_clock" {
    create_clock -name clock -period 10 [get_ports $clock_pin]
    set_input_delay 0 -clock clock [get_ports $data_pin]
}

# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

set checks {
    setup_rise  setup  max  rise
    setup_fall  setup  max  fall
    hold_rise   hold   min  rise
    hold_fall   hold   min  fall
}

foreach point $points {
    lassign $point data_slew clock_slew

    captured "transitions" {
        set_clock_transition $clock_slew [get_clocks clock]
        set_input_transition $data_slew [get_ports $data_pin]
    }

    set line "point $data_slew $clock_slew"
    foreach {label kind path_type edge} $checks {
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
