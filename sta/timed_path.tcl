# ----------------------------------------------------------------------------
# timed_path.tcl -- timed flip-flop paths from OpenSTA
# ----------------------------------------------------------------------------

set script_name "timed_path"
source [file join [file dirname [info script]] common.tcl]

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

# STA_POINTS holds clock slew, wire load pairs in ns and pF, such as
# "0.25,0 1.0,0.05". STA_PATHS holds one kind,launch,capture,buffer entry
# for each point, such as "flop,sg13g2_dfrbp_1,sg13g2_dfrbp_1,none".
# STA_TIE_HIGH lists inputs tied to logic 1 and may be left out.
# STA_BUFFER_LIBERTY is needed only when a path holds a buffer.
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

set paths   {}
set flops   [list $cell_name]
set buffers {}
foreach token [regexp -all -inline {\S+} [require_env STA_PATHS]] {
    set fields [split $token ","]
    if {[llength $fields] != 4} {
        fail "path '$token' is not of the form kind,launch,capture,buffer"
    }
    lassign $fields kind launch capture buffer
    switch -- $kind {
        flop {
            if {$buffer ne "none"} {
                fail "path '$token' is a flop path with a buffer"
            }
        }
        data_fanout -
        clock_fanout {
            require_identifiers [list $buffer]
            lappend buffers $buffer
        }
        default {
            fail "path '$token' is of unknown kind '$kind'"
        }
    }
    require_identifiers [list $launch $capture]
    lappend flops $launch $capture
    lappend paths $fields
}
if {[llength $paths] != [llength $points]} {
    fail "STA_PATHS holds [llength $paths] paths for [llength $points] points"
}
set flops   [lsort -unique $flops]
set buffers [lsort -unique $buffers]

require_identifiers [concat [list $cell_name $clock_pin $data_pin $output_pin] $tied_high]

# ----------------------------------------------------------------------------
# Libraries and cells
# ----------------------------------------------------------------------------

# Input and output pins of a cell that must stand in exactly one library
proc cell_pins {cell_name} {
    set lib_cells [get_lib_cells -quiet */$cell_name]
    if {[llength $lib_cells] == 0} {
        fail "cell $cell_name is in no library read"
    } elseif {[llength $lib_cells] > 1} {
        fail "cell $cell_name is in [llength $lib_cells] libraries"
    }
    return [lib_cell_pins [lindex $lib_cells 0]]
}

proc library_of {cell_name} {
    return [lindex [split [get_full_name [get_lib_cells */$cell_name]] "/"] 0]
}

read_cell $liberty $cell_name
set library [library_of $cell_name]

# The kit library also holds the flip-flops, and OpenSTA times a cell found
# in two libraries with the one read last. So the buffer library must hold
# the buffers alone, which the flip-flop checks below confirm.
if {[llength $buffers] > 0} {
    set buffer_liberty [require_env STA_BUFFER_LIBERTY]
    set buffer_input   [require_env STA_BUFFER_INPUT]
    set buffer_output  [require_env STA_BUFFER_OUTPUT]
    require_identifiers [list $buffer_input $buffer_output]
    if {![file isfile $buffer_liberty] || ![file readable $buffer_liberty]} {
        fail "cannot read Liberty file $buffer_liberty"
    }
    captured "read_liberty" {read_liberty $buffer_liberty}
}

foreach flop $flops {
    lassign [cell_pins $flop] inputs outputs
    if {[library_of $flop] ne $library} {
        fail "cell $flop is not in $liberty"
    }
    require_pins $flop input  [concat [list $clock_pin $data_pin] $tied_high] $inputs
    require_pins $flop output [list $output_pin] $outputs
    set flop_inputs($flop)  $inputs
    set flop_outputs($flop) $outputs
}
foreach buffer $buffers {
    lassign [cell_pins $buffer] inputs outputs
    if {$inputs ne [list $buffer_input] || $outputs ne [list $buffer_output]} {
        fail "buffer $buffer has inputs '$inputs' and outputs '$outputs'"
    }
    if {[library_of $buffer] eq $library} {
        fail "buffer $buffer is in the library under test"
    }
}

# ----------------------------------------------------------------------------
# Path netlists
# ----------------------------------------------------------------------------

# Every output other than the timed one is left open, so it carries no load.
# An empty output net leaves the timed output open as well.
proc flop_connections {cell clock data output} {
    global flop_inputs flop_outputs clock_pin data_pin output_pin tied_high
    set list {}
    foreach pin $flop_inputs($cell) {
        if {$pin eq $clock_pin} {
            lappend list ".$pin\($clock\)"
        } elseif {$pin eq $data_pin} {
            lappend list ".$pin\($data\)"
        } elseif {[lsearch -exact $tied_high $pin] >= 0} {
            lappend list ".$pin\(1'b1\)"
        } else {
            fail "input $pin of $cell is neither clock, data nor tied high"
        }
    }
    foreach pin $flop_outputs($cell) {
        if {$pin eq $output_pin} {
            lappend list ".$pin\($output\)"
        } else {
            lappend list ".$pin\(\)"
        }
    }
    return [join $list {, }]
}

proc buffer_connections {input output} {
    global buffer_input buffer_output
    return ".$buffer_input\($input\), .$buffer_output\($output\)"
}

# ff1 launches over the net 'stage' and ff2 captures. A data fanout puts the
# buffer on 'stage' and ff2 to ff5 on its output 'fanout'. A clock fanout
# drives the clock pins of ff1 to ff4 from the buffer's output 'tree'.
proc path_netlist {top kind launch capture buffer} {
    set lines [list "module $top (clock, data, captured);" \
                    "  input clock, data;" \
                    "  output captured;"]
    switch -- $kind {
        flop {
            lappend lines "  wire stage;" \
                "  $launch ff1 ([flop_connections $launch clock data stage]);" \
                "  $capture ff2 ([flop_connections $capture clock stage captured]);"
        }
        data_fanout {
            lappend lines "  wire stage, fanout;" \
                "  $launch ff1 ([flop_connections $launch clock data stage]);" \
                "  $buffer buf0 ([buffer_connections stage fanout]);" \
                "  $capture ff2 ([flop_connections $capture clock fanout captured]);"
            foreach index {3 4 5} {
                lappend lines "  $capture ff$index ([flop_connections $capture clock fanout {}]);"
            }
        }
        clock_fanout {
            lappend lines "  wire tree, stage;" \
                "  $buffer buf0 ([buffer_connections clock tree]);" \
                "  $launch ff1 ([flop_connections $launch tree data stage]);" \
                "  $capture ff2 ([flop_connections $capture tree stage captured]);"
            foreach index {3 4} {
                lappend lines "  $capture ff$index ([flop_connections $capture tree data {}]);"
            }
        }
    }
    lappend lines "endmodule"
    return $lines
}

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

# Raw reports go out between marker lines and are read by the gate, which
# rejects any line it does not expect.
set number 0
foreach point $points path $paths {
    incr number
    lassign $point slew load
    lassign $path kind launch capture buffer

    link_netlist path_$number [path_netlist path_$number $kind $launch $capture $buffer]

    # OpenSTA ignores set_clock_transition on a propagated clock, so the
    # buffered clock takes its slew from the clock port.
    captured "create_clock" {
        create_clock -name clock -period 20 [get_ports clock]
    }
    captured "slew and load" {
        if {$kind eq "clock_fanout"} {
            set_propagated_clock [get_clocks clock]
            set_input_transition $slew [get_ports clock]
        } else {
            set_clock_transition $slew [get_clocks clock]
        }
        set_load $load [get_nets stage]
    }

    set format full
    set nets   {stage}
    if {$kind eq "data_fanout"} {
        lappend nets fanout
    } elseif {$kind eq "clock_fanout"} {
        set format full_clock_expanded
        lappend nets tree
    }

    foreach edge {rise fall} {
        set report [captured "report_checks" {
            report_checks -path_delay max -${edge}_to [get_pins ff2/$data_pin] \
                -format $format -fields {slew cap} -digits 6
        }]
        puts "=== path $number $slew $load $edge"
        puts -nonewline $report
    }

    foreach net $nets {
        set report [captured "report_net" {report_net -digits 9 $net}]
        puts "=== net $number $net"
        puts -nonewline $report
    }
}
puts "=== end"
