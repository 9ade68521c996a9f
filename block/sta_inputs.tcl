# ==============================================================================
# sta_inputs.tcl         design of the study scripts from the environment
# ==============================================================================

proc study_input {name} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
    return $::env($name)
}

proc study_file {name} {
    set path [study_input $name]
    if {![file isfile $path]} {
        error "$name: no file $path"
    }
    return $path
}

# Reads the Liberty, netlist, constraints and parasitics that HOLD_KIT_LIB,
# HOLD_JD_LIB, HOLD_NETLIST, HOLD_TOP, HOLD_SDC and HOLD_SPEF name, with the
# clocks propagated, because ideal clocks would hide the phase steps. An empty
# HOLD_SPEF times pin loads only. Returns the SPEF read, or "".
proc study_design {} {
    set top     [study_input HOLD_TOP]
    set kit_lib [study_file HOLD_KIT_LIB]
    set jd_lib  [study_file HOLD_JD_LIB]
    set netlist [study_file HOLD_NETLIST]
    set sdc     [study_file HOLD_SDC]
    set spef    [study_input HOLD_SPEF]
    if {$spef ne ""} {
        set spef [study_file HOLD_SPEF]
    }

    read_liberty $kit_lib
    read_liberty $jd_lib
    read_verilog $netlist
    if {![link_design $top]} {
        error "link_design $top failed"
    }

    # A cell without Liberty is linked as a black box with a warning only.
    # One without signal pins, such as a tap, times nothing and is left out.
    set boxes {}
    foreach instance [get_cells *] {
        if {[$instance liberty_cell] eq "NULL" && [llength [get_pins -quiet -of_objects $instance]] > 0} {
            lappend boxes [get_full_name $instance]
        }
    }
    if {[llength $boxes] > 0} {
        error "no Liberty cell for [llength $boxes] instances: [lrange $boxes 0 9]"
    }

    read_sdc $sdc
    if {[llength [all_clocks]] == 0} {
        error "$sdc defines no clock"
    }
    set_propagated_clock [all_clocks]
    if {$spef ne ""} {
        read_spef $spef
    }
    return $spef
}
