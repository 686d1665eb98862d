# ----------------------------------------------------------------------------
# timed_path.tcl -- flop-to-flop arrival and slew from OpenSTA
# ----------------------------------------------------------------------------

set script_name "timed_path"
source [file join [file dirname [info script]] common.tcl]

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
set points      [parse_points [require_env STA_POINTS] "slew,load" "a slew or load" 1]
set tied_high   {}
if {[info exists ::env(STA_TIE_HIGH)]} {
    set tied_high [regexp -all -inline {\S+} $::env(STA_TIE_HIGH)]
}

require_identifiers [concat [list $cell_name $clock_pin $data_pin $output_pin] $tied_high]

# ----------------------------------------------------------------------------
# Library and cell
# ----------------------------------------------------------------------------

lassign [read_cell $liberty $cell_name] inputs outputs
require_pins $cell_name input  [concat [list $clock_pin $data_pin] $tied_high] $inputs
require_pins $cell_name output [list $output_pin] $outputs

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

link_netlist timed_path [list \
    "module timed_path (clock, data, captured);" \
    "  input clock, data;" \
    "  output captured;" \
    "  wire stage;" \
    "  $cell_name ff1 ([connections clock data stage]);" \
    "  $cell_name ff2 ([connections clock stage captured]);" \
    "endmodule"]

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
