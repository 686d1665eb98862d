# ----------------------------------------------------------------------------
# map.tcl -- map the test design onto one written library
# ----------------------------------------------------------------------------
yosys -import

# Inputs from the environment
foreach name {SLIPCQ_DESIGN SLIPCQ_TOP SLIPCQ_LIBERTY SLIPCQ_GENERIC SLIPCQ_MAPPED} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "map.tcl: $name is not set"
    }
}
set design  $::env(SLIPCQ_DESIGN)
set top     $::env(SLIPCQ_TOP)
set liberty $::env(SLIPCQ_LIBERTY)

# Flip-flop cells barred from mapping, which may be none
if {![info exists ::env(SLIPCQ_DONT_USE)]} {
    error "map.tcl: SLIPCQ_DONT_USE is not set"
}
set barred {}
foreach cell $::env(SLIPCQ_DONT_USE) {
    lappend barred -dont_use $cell
}

# Generic netlist
read_verilog $design
synth -top $top -flatten -noabc
write_json $::env(SLIPCQ_GENERIC)

# Flip-flops onto the library, logic onto abc gates
read_liberty -lib $liberty
dfflibmap {*}$barred -liberty $liberty
abc -g AND,NAND,OR,NOR,XOR,XNOR,ANDNOT,ORNOT,MUX
opt_clean
stat
write_json $::env(SLIPCQ_MAPPED)
