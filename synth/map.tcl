# ----------------------------------------------------------------------------
# map.tcl -- map one test design onto one written library
# ----------------------------------------------------------------------------
yosys -import

# Inputs from the environment
foreach name {SLIPCQ_DESIGN SLIPCQ_TOP SLIPCQ_LIBERTY SLIPCQ_MAP_LIBERTY
              SLIPCQ_GENERIC SLIPCQ_MAPPED} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "map.tcl: $name is not set"
    }
}
set design      $::env(SLIPCQ_DESIGN)
set top         $::env(SLIPCQ_TOP)
set liberty     $::env(SLIPCQ_LIBERTY)
set map_liberty $::env(SLIPCQ_MAP_LIBERTY)

# Barred storage cells and tied pins, each of which may be empty
foreach name {SLIPCQ_DONT_USE SLIPCQ_TIE_CELL SLIPCQ_TIE} {
    if {![info exists ::env($name)]} {
        error "map.tcl: $name is not set"
    }
}
set barred {}
foreach cell $::env(SLIPCQ_DONT_USE) {
    lappend barred -dont_use $cell
}
set tie_cell $::env(SLIPCQ_TIE_CELL)
set ties     $::env(SLIPCQ_TIE)
if {[llength $ties] % 2 != 0 || ($tie_cell eq "") != ([llength $ties] == 0)} {
    error "map.tcl: SLIPCQ_TIE '$ties' does not fit SLIPCQ_TIE_CELL '$tie_cell'"
}
foreach {pin level} $ties {
    if {$level ne "0" && $level ne "1"} {
        error "map.tcl: level '$level' of $pin is not 0 or 1"
    }
}

# Generic netlist
read_verilog $design
synth -top $top -flatten -noabc
write_json $::env(SLIPCQ_GENERIC)

# Flip-flops and latches onto the library, logic onto abc gates. The ports of
# the cells come from the written library even when dfflibmap reads a view
# of it.
read_liberty -lib $liberty
dfflibmap {*}$barred -liberty $map_liberty

# Pins left out of the view, tied on every instance of its cell. Tcl gets
# the instance list only through the result.string scratchpad.
if {$tie_cell ne ""} {
    set prefix "$top/"
    set names [tee -q -s result.string select -list t:$tie_cell]
    yosys cd $top
    foreach name [split [string trim $names] "\n"] {
        set instance [string range $name [string length $prefix] end]
        foreach {pin level} $ties {
            connect -port $instance $pin 1'b$level
        }
    }
    yosys cd ..
}

abc -g AND,NAND,OR,NOR,XOR,XNOR,ANDNOT,ORNOT,MUX
opt_clean
stat
write_json $::env(SLIPCQ_MAPPED)
