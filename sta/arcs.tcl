# ----------------------------------------------------------------------------
# arcs.tcl -- timing arcs that OpenSTA builds from one library
# ----------------------------------------------------------------------------

set script_name "arcs"
source [file join [file dirname [info script]] common.tcl]

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

# One library per run, because OpenSTA compares cells of the same name
# across the libraries of a session and warns on every difference.
set liberty [require_env STA_LIBERTY]
if {![file isfile $liberty] || ![file readable $liberty]} {
    fail "cannot read Liberty file $liberty"
}

# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

captured "read_liberty" {read_liberty $liberty}

set lib_cells [get_lib_cells -quiet */*]
if {[llength $lib_cells] == 0} {
    fail "no cell in $liberty"
}

# ----------------------------------------------------------------------------
# Arcs
# ----------------------------------------------------------------------------

# A cell line comes first, so that a cell without any arc is still listed.
# The role goes last because it can hold spaces ("Reg Clk to Q").
foreach lib_cell $lib_cells {
    set cell_name [get_name $lib_cell]
    puts "cell $cell_name"
    foreach arc_set [$lib_cell timing_arc_sets] {
        set from [get_name [$arc_set from]]
        set to   [get_name [$arc_set to]]
        set role [$arc_set role]
        foreach arc [$arc_set timing_arcs] {
            puts "arc $cell_name $from $to [$arc from_edge_name] [$arc to_edge_name] $role"
        }
    }
}
