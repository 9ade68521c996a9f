# ==============================================================================
# lift.tcl               commands of the flow wrapped for the jd cells
# ==============================================================================
# Sourced by the hooks of flow/jigdelay.mk. A hook runs inside a procedure, so
# everything here is global.

# command of the flow, run with every jd instance open to the resizer and then
# dont_touch again; a jd instance that it removed stops the flow
proc ::jigdelay_lift { command } {
    set original ::jigdelay_original_$command
    if { [info commands $original] ne "" } {
        return
    }
    rename ::$command $original
    proc ::$command { args } [string map [list ORIGINAL $original COMMAND $command] {
        set before [get_cells -hierarchical -filter "ref_name =~ jd_*" *]
        if { [llength $before] > 0 } {
            unset_dont_touch $before
        }
        set code [catch { uplevel 1 [list ORIGINAL {*}$args] } result options]
        set after [get_cells -hierarchical -filter "ref_name =~ jd_*" *]
        if { [llength $after] > 0 } {
            set_dont_touch $after
        }
        if { [llength $after] != [llength $before] } {
            error "jigdelay: COMMAND left [llength $after] of [llength $before] jd instances"
        }
        puts "jigdelay: dont_touch lifted for COMMAND on [llength $after] jd instances and set again"
        return -options $options $result
    }]
}


# command of the flow, with another one run just before it
proc ::jigdelay_before { command first } {
    set original ::jigdelay_original_$command
    if { [info commands $original] ne "" } {
        return
    }
    rename ::$command $original
    proc ::$command { args } [string map [list ORIGINAL $original FIRST $first] {
        FIRST
        uplevel 1 [list ORIGINAL {*}$args]
    }]
}

# the design's own hook of the step
proc ::jigdelay_chain { step } {
    set variable JIGDELAY_PRE_${step}_TCL
    if { [info exists ::env($variable)] && $::env($variable) ne "" } {
        uplevel 1 [list source $::env($variable)]
    }
}
