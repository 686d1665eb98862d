# ----------------------------------------------------------------------------
# timed_path.tcl -- timed flip-flop and latch paths from OpenSTA
# ----------------------------------------------------------------------------

set script_name "timed_path"
source [file join [file dirname [info script]] common.tcl]

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

# STA_POINTS holds launch slew, wire load pairs in ns and pF, such as
# "0.25,0 1.0,0.05". The launch slew is the clock's, or on an asynchronous
# path the set or clear pin's. STA_PATHS holds one kind,launch,capture,buffer
# entry for each point, such as "flop,sg13g2_dfrbp_1,sg13g2_dfrbp_1,none",
# and an asynchronous path adds its pin and output, such as
# "async,sg13g2_dfrbp_1,sg13g2_dfrbp_1,sg13g2_inv_1,RESET_B,Q_N".
# STA_TIE_HIGH and STA_TIE_LOW list inputs tied to logic 1 and 0 wherever a
# cell has them, and may be left out. STA_BUFFER_LIBERTY is needed only when
# a path holds a buffer or gate, the scan pins only on a scan path, and
# STA_GATE_PIN only on a latch path, such as
# "latch,sg13g2_dfrbp_1,sg13g2_dlhq_1,none".
set liberty     [require_env STA_LIBERTY]
set cell_name   [require_env STA_CELL]
set clock_pin   [require_env STA_CLOCK_PIN]
set data_pin    [require_env STA_DATA_PIN]
set output_pin  [require_env STA_OUTPUT_PIN]
set points      [parse_points [require_env STA_POINTS] "slew,load" "a slew or load" 1]
foreach {name variable} {tied_high STA_TIE_HIGH tied_low STA_TIE_LOW} {
    set $name {}
    if {[info exists ::env($variable)]} {
        set $name [regexp -all -inline {\S+} $::env($variable)]
    }
}
foreach pin $tied_high {
    if {[lsearch -exact $tied_low $pin] >= 0} {
        fail "input $pin is tied both high and low"
    }
}

set paths   {}
set flops   [list $cell_name]
set latches {}
set buffers {}
foreach token [regexp -all -inline {\S+} [require_env STA_PATHS]] {
    set fields [split $token ","]
    set kind   [lindex $fields 0]
    if {$kind eq "async" && [llength $fields] != 6} {
        fail "path '$token' is not of the form async,launch,capture,gate,pin,output"
    } elseif {$kind ne "async" && [llength $fields] != 4} {
        fail "path '$token' is not of the form kind,launch,capture,buffer"
    }
    lassign $fields kind launch capture buffer
    switch -- $kind {
        flop -
        scan -
        latch {
            if {$buffer ne "none"} {
                fail "path '$token' is a $kind path with a buffer"
            }
        }
        async {
            require_identifiers [lrange $fields 3 5]
            lappend buffers $buffer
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
    if {$kind eq "latch"} {
        lappend flops $launch
        lappend latches $capture
    } else {
        lappend flops $launch $capture
    }
    lappend paths $fields
}
if {[llength $paths] != [llength $points]} {
    fail "STA_PATHS holds [llength $paths] paths for [llength $points] points"
}
set flops   [lsort -unique $flops]
set latches [lsort -unique $latches]
set buffers [lsort -unique $buffers]

require_identifiers [concat [list $cell_name $clock_pin $data_pin $output_pin] \
                         $tied_high $tied_low]
if {[lsearch -exact -index 0 $paths scan] >= 0} {
    set scan_data_pin   [require_env STA_SCAN_DATA_PIN]
    set scan_enable_pin [require_env STA_SCAN_ENABLE_PIN]
    require_identifiers [list $scan_data_pin $scan_enable_pin]
}
if {[llength $latches] > 0} {
    set gate_pin [require_env STA_GATE_PIN]
    require_identifiers [list $gate_pin]
}

# Without this, OpenSTA times no path through a clear or preset arc and
# reports none found.
set sta_preset_clear_arcs_enabled 1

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
# the buffers and gates alone, which the flip-flop checks below confirm.
if {[llength $buffers] > 0} {
    set buffer_liberty [require_env STA_BUFFER_LIBERTY]
    if {![file isfile $buffer_liberty] || ![file readable $buffer_liberty]} {
        fail "cannot read Liberty file $buffer_liberty"
    }
    captured "read_liberty" {read_liberty $buffer_liberty}
}

# Storage cells with the pin that clocks each: CLK on a flop, GATE on a latch
set storage {}
foreach flop $flops {
    lappend storage $flop $clock_pin
}
foreach latch $latches {
    lappend storage $latch $gate_pin
}
foreach {cell enable_pin} $storage {
    lassign [cell_pins $cell] inputs outputs
    if {[library_of $cell] ne $library} {
        fail "cell $cell is not in $liberty"
    }
    require_pins $cell input  [list $enable_pin $data_pin] $inputs
    require_pins $cell output [list $output_pin] $outputs
    set flop_inputs($cell)  $inputs
    set flop_outputs($cell) $outputs
}
foreach buffer $buffers {
    lassign [cell_pins $buffer] inputs outputs
    if {[llength $inputs] != 1 || [llength $outputs] != 1} {
        fail "buffer $buffer has inputs '$inputs' and outputs '$outputs'"
    }
    if {[library_of $buffer] eq $library} {
        fail "buffer $buffer is in the library under test"
    }
    set buffer_pins($buffer) [concat $inputs $outputs]
}

# ----------------------------------------------------------------------------
# Path netlists
# ----------------------------------------------------------------------------

# Pins named in the list are connected to the given nets, inputs not named
# are tied, and outputs not named are left open, so they carry no load.
proc flop_connections {cell named} {
    global flop_inputs flop_outputs tied_high tied_low
    foreach {pin net} $named {
        if {[lsearch -exact [concat $flop_inputs($cell) $flop_outputs($cell)] $pin] < 0} {
            fail "$cell has no pin $pin"
        }
    }
    set list {}
    foreach pin [concat $flop_inputs($cell) $flop_outputs($cell)] {
        if {[dict exists $named $pin]} {
            lappend list ".$pin\([dict get $named $pin]\)"
        } elseif {[lsearch -exact $flop_outputs($cell) $pin] >= 0} {
            lappend list ".$pin\(\)"
        } elseif {[lsearch -exact $tied_high $pin] >= 0} {
            lappend list ".$pin\(1'b1\)"
        } elseif {[lsearch -exact $tied_low $pin] >= 0} {
            lappend list ".$pin\(1'b0\)"
        } else {
            fail "input $pin of $cell is neither clock, data nor tied"
        }
    }
    return [join $list {, }]
}

# The clocked flop of a plain path, with its data pin and the timed output
proc clocked {cell clock data output} {
    global clock_pin data_pin output_pin
    set named [list $clock_pin $clock $data_pin $data]
    if {$output ne ""} {
        lappend named $output_pin $output
    }
    return [flop_connections $cell $named]
}

proc buffer_connections {cell input output} {
    global buffer_pins
    lassign $buffer_pins($cell) buffer_input buffer_output
    return ".$buffer_input\($input\), .$buffer_output\($output\)"
}

# ff1 launches over the net 'stage' and ff2 captures. A data fanout puts the
# buffer on 'stage' and ff2 to ff5 on its output 'fanout'. A clock fanout
# drives the clock pins of ff1 to ff4 from the buffer's output 'tree'. A scan
# path shifts through SCD with SCE high and D low. A latch path puts the
# latch latch0 on 'stage', with GATE on the clock, and a flop of the launch
# cell, ff2, on its Q over 'latched'. An asynchronous path
# drives the set or clear pin of ff1 from an input port of the pin's name,
# and the named output into gate0, whose output 'gated' feeds ff2's D.
proc path_netlist {top path} {
    global clock_pin data_pin output_pin scan_data_pin scan_enable_pin gate_pin
    lassign $path kind launch capture buffer pin output
    set ports "clock, data"
    if {$kind eq "async"} {
        set port [string tolower $pin]
        append ports ", $port"
    }
    set lines [list "module $top ($ports, captured);" \
                    "  input $ports;" \
                    "  output captured;"]
    switch -- $kind {
        flop {
            lappend lines "  wire stage;" \
                "  $launch ff1 ([clocked $launch clock data stage]);" \
                "  $capture ff2 ([clocked $capture clock stage captured]);"
        }
        scan {
            set shift [list $clock_pin clock $data_pin 1'b0 $scan_enable_pin 1'b1]
            lappend lines "  wire stage;" \
                "  $launch ff1 ([flop_connections $launch [concat $shift \
                    [list $scan_data_pin data $output_pin stage]]]);" \
                "  $capture ff2 ([flop_connections $capture [concat $shift \
                    [list $scan_data_pin stage $output_pin captured]]]);"
        }
        latch {
            set named [list $gate_pin clock $data_pin stage $output_pin latched]
            lappend lines "  wire stage, latched;" \
                "  $launch ff1 ([clocked $launch clock data stage]);" \
                "  $capture latch0 ([flop_connections $capture $named]);" \
                "  $launch ff2 ([clocked $launch clock latched captured]);"
        }
        async {
            set named [list $clock_pin clock $data_pin data $pin $port $output stage]
            lappend lines "  wire stage, gated;" \
                "  $launch ff1 ([flop_connections $launch $named]);" \
                "  $buffer gate0 ([buffer_connections $buffer stage gated]);" \
                "  $capture ff2 ([clocked $capture clock gated captured]);"
        }
        data_fanout {
            lappend lines "  wire stage, fanout;" \
                "  $launch ff1 ([clocked $launch clock data stage]);" \
                "  $buffer buf0 ([buffer_connections $buffer stage fanout]);" \
                "  $capture ff2 ([clocked $capture clock fanout captured]);"
            foreach index {3 4 5} {
                lappend lines "  $capture ff$index ([clocked $capture clock fanout {}]);"
            }
        }
        clock_fanout {
            lappend lines "  wire tree, stage;" \
                "  $buffer buf0 ([buffer_connections $buffer clock tree]);" \
                "  $launch ff1 ([clocked $launch tree data stage]);" \
                "  $capture ff2 ([clocked $capture tree stage captured]);"
            foreach index {3 4} {
                lappend lines "  $capture ff$index ([clocked $capture tree data {}]);"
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
    lassign $path kind launch capture buffer pin output

    link_netlist path_$number [path_netlist path_$number $path]

    # OpenSTA ignores set_clock_transition on a propagated clock, so the
    # buffered clock takes its slew from the clock port.
    captured "create_clock" {
        create_clock -name clock -period 20 [get_ports clock]
    }
    captured "slew and load" {
        if {$kind eq "clock_fanout"} {
            set_propagated_clock [get_clocks clock]
            set_input_transition $slew [get_ports clock]
        } elseif {$kind eq "async"} {
            set_input_delay 0 -clock clock [get_ports [string tolower $pin]]
            set_input_transition $slew [get_ports [string tolower $pin]]
        } else {
            set_clock_transition $slew [get_clocks clock]
        }
        set_load $load [get_nets stage]
    }

    set format   full
    set nets     {stage}
    set end      $data_pin
    set instance ff2
    if {$kind eq "data_fanout"} {
        lappend nets fanout
    } elseif {$kind eq "clock_fanout"} {
        set format full_clock_expanded
        lappend nets tree
    } elseif {$kind eq "async"} {
        lappend nets gated
    } elseif {$kind eq "scan"} {
        set end $scan_data_pin
    } elseif {$kind eq "latch"} {
        set instance latch0
        lappend nets latched
    }

    # Both asynchronous pins are active low, so their paths start on a fall
    # and take one report. "No paths found" goes to the gate, which fails it.
    if {$kind eq "async"} {
        set report [captured "report_checks" {
            report_checks -path_delay max -fall_from [get_ports [string tolower $pin]] \
                -through [get_pins ff1/$output] -to [get_pins ff2/$end] \
                -format $format -fields {slew cap} -digits 6
        }]
        puts "=== path $number $slew $load assert"
        puts -nonewline $report
    } else {
        foreach edge {rise fall} {
            set report [captured "report_checks" {
                report_checks -path_delay max -${edge}_to [get_pins $instance/$end] \
                    -format $format -fields {slew cap} -digits 6
            }]
            puts "=== path $number $slew $load $edge"
            puts -nonewline $report

            # D reaches the open latch, so OpenSTA borrows time and goes on
            # from D through the D-to-Q arc into ff2.
            if {$kind eq "latch"} {
                set report [captured "report_checks" {
                    report_checks -path_delay max -through [get_pins latch0/$output_pin] \
                        -${edge}_to [get_pins ff2/$data_pin] \
                        -format $format -fields {slew cap} -digits 6
                }]
                puts "=== through $number $slew $load $edge"
                puts -nonewline $report
            }
        }
    }

    foreach net $nets {
        set report [captured "report_net" {report_net -digits 9 $net}]
        puts "=== net $number $net"
        puts -nonewline $report
    }
}
puts "=== end"
