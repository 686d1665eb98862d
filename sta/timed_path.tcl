# ----------------------------------------------------------------------------
# timed_path.tcl -- flop-to-flop arrival and slew from OpenSTA
# ----------------------------------------------------------------------------

set script_name   "timed_path"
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
        if {[lindex $fields 0] <= 0.0} {
            fail "point '$token' has no clock slew"
        }
        lappend points $fields
    }
    if {[llength $points] == 0} {
        fail "STA_POINTS holds no point"
    }
    return $points
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

# STA_POINTS holds clock slew, wire load pairs in ns and pF, such as
# "0.25,0 1.0,0.05". STA_TIE_HIGH lists inputs tied to logic 1 and may be
# left out.
set liberty     [require_env STA_LIBERTY]
set cell_name   [require_env STA_CELL]
set clock_pin   [require_env STA_CLOCK_PIN]
set data_pin    [require_env STA_DATA_PIN]
set output_pin  [require_env STA_OUTPUT_PIN]
set points      [parse_points [require_env STA_POINTS]]
set tied_high   {}
if {[info exists ::env(STA_TIE_HIGH)]} {
    set tied_high [regexp -all -inline {\S+} $::env(STA_TIE_HIGH)]
}

foreach name [concat [list $cell_name $clock_pin $data_pin $output_pin] $tied_high] {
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
foreach pin [concat [list $clock_pin $data_pin] $tied_high] {
    if {[lsearch -exact $inputs $pin] < 0} {
        fail "$cell_name has no input pin $pin"
    }
}
if {[lsearch -exact $outputs $output_pin] < 0} {
    fail "$cell_name has no output pin $output_pin"
}

# ----------------------------------------------------------------------------
# Two-flop netlist
# ----------------------------------------------------------------------------

# ff1 launches into ff2 over the net 'stage'. Every other output is left
# open, so it carries no load.
proc connections {clock data output} {
    global inputs outputs clock_pin data_pin output_pin tied_high cell_name
    set list {}
    foreach pin $inputs {
        if {$pin eq $clock_pin} {
            lappend list ".$pin\($clock\)"
        } elseif {$pin eq $data_pin} {
            lappend list ".$pin\($data\)"
        } elseif {[lsearch -exact $tied_high $pin] >= 0} {
            lappend list ".$pin\(1'b1\)"
        } else {
            fail "input $pin of $cell_name is neither clock, data nor tied high"
        }
    }
    foreach pin $outputs {
        if {$pin eq $output_pin} {
            lappend list ".$pin\($output\)"
        } else {
            lappend list ".$pin\(\)"
        }
    }
    return [join $list {, }]
}

set channel [file tempfile netlist "timed_path.v"]
lappend scratch_files $netlist
puts $channel "module timed_path (clock, data, captured);"
puts $channel "  input clock, data;"
puts $channel "  output captured;"
puts $channel "  wire stage;"
puts $channel "  $cell_name ff1 ([connections clock data stage]);"
puts $channel "  $cell_name ff2 ([connections clock stage captured]);"
puts $channel "endmodule"
close $channel

captured "read_verilog" {read_verilog $netlist}
captured "link_design"  {link_design timed_path}
file delete -force $netlist
set scratch_files {}

# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------

# The clock stays ideal, so both clock pins see set_clock_transition and
# its edge at time zero.
captured "create_clock" {
    create_clock -name clock -period 20 [get_ports clock]
}

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

# Raw reports go out between marker lines and are read by the gate, which
# rejects any line it does not expect.
foreach point $points {
    lassign $point slew load

    captured "slew and load" {
        set_clock_transition $slew [get_clocks clock]
        set_load $load [get_nets stage]
    }

    foreach edge {rise fall} {
        set report [captured "report_checks" {
            report_checks -path_delay max -${edge}_to [get_pins ff2/$data_pin] \
                -format full -fields {slew cap} -digits 6
        }]
        puts "=== path $slew $load $edge"
        puts -nonewline $report
    }

    set report [captured "report_net" {report_net -digits 9 stage}]
    puts "=== net $slew $load"
    puts -nonewline $report
}
puts "=== end"
