# ----------------------------------------------------------------------------
# common.tcl -- procedures shared by the OpenSTA query scripts
# ----------------------------------------------------------------------------

# The sourcing script sets script_name, which prefixes every failure message.
set scratch_files {}

# ----------------------------------------------------------------------------
# Failures and environment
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

# ----------------------------------------------------------------------------
# Values and names
# ----------------------------------------------------------------------------

proc same_value {reported wanted} {
    expr {abs($reported - $wanted) <= 1e-9 + 1e-6 * abs($wanted)}
}

# With clock_first set, the first value of each pair is a clock slew, which
# must be above zero.
proc parse_points {text form meaning {clock_first 0}} {
    set points {}
    foreach token [regexp -all -inline {\S+} $text] {
        set fields [split $token ","]
        if {[llength $fields] != 2} {
            fail "point '$token' is not of the form $form"
        }
        foreach value $fields {
            if {![string is double -strict $value] || $value < 0.0} {
                fail "point '$token' holds '$value', not $meaning"
            }
        }
        if {$clock_first && [lindex $fields 0] <= 0.0} {
            fail "point '$token' has no clock slew"
        }
        lappend points $fields
    }
    if {[llength $points] == 0} {
        fail "STA_POINTS holds no point"
    }
    return $points
}

proc require_identifiers {names} {
    foreach name $names {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            fail "'$name' is not a plain Verilog identifier"
        }
    }
}

# ----------------------------------------------------------------------------
# Library and cell
# ----------------------------------------------------------------------------

# Returns the input and output pin names of the cell, in library order.
proc read_cell {liberty cell_name} {
    if {![file isfile $liberty] || ![file readable $liberty]} {
        fail "cannot read Liberty file $liberty"
    }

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
    return [lib_cell_pins [lindex $lib_cells 0]]
}

# Input and output pin names of a library cell, in library order
proc lib_cell_pins {lib_cell} {
    set inputs  {}
    set outputs {}
    foreach lib_pin [get_lib_pins [get_full_name $lib_cell]/*] {
        set pin_name [get_name $lib_pin]
        switch -- [get_property $lib_pin direction] {
            input   { lappend inputs  $pin_name }
            output  -
            inout   { lappend outputs $pin_name }
        }
    }
    return [list $inputs $outputs]
}

proc require_pins {cell_name direction pins available} {
    foreach pin $pins {
        if {[lsearch -exact $available $pin] < 0} {
            fail "$cell_name has no $direction pin $pin"
        }
    }
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

# One instance named dut. Top ports carry the pin names of the cell.
proc harness_netlist {cell_name inputs outputs} {
    set ports [concat $inputs $outputs]
    set connections {}
    foreach pin $ports {
        lappend connections ".$pin\($pin\)"
    }

    set lines [list "module harness ([join $ports {, }]);"]
    foreach pin $inputs {
        lappend lines "  input $pin;"
    }
    foreach pin $outputs {
        lappend lines "  output $pin;"
    }
    lappend lines "  $cell_name dut ([join $connections {, }]);" "endmodule"
    return $lines
}

# The netlist goes through a scratch file, which fail removes if the read or
# the link stops the run.
proc link_netlist {top lines} {
    global script_name scratch_files
    set channel [file tempfile netlist "$script_name.v"]
    lappend scratch_files $netlist
    foreach line $lines {
        puts $channel $line
    }
    close $channel

    captured "read_verilog" {read_verilog $netlist}
    captured "link_design"  {link_design $top}
    file delete -force $netlist
    set scratch_files {}
}
