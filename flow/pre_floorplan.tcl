# ==============================================================================
# pre_floorplan.tcl      jd instances kept from the resizer, supplies first
# ==============================================================================
# PRE_FLOORPLAN_TCL of flow/jigdelay.mk

# Supplies first, because global_connect skips a dont_touch instance, and the
# platform connects them only after floorplan, in its pdn.tcl.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set jd_instances [get_cells -hierarchical -filter "ref_name =~ jd_*" *]
if { [llength $jd_instances] > 0 } {
    set_dont_touch $jd_instances
}
puts "jigdelay: dont_touch on [llength $jd_instances] jd instances"

source [file join [file dirname [info script]] lift.tcl]
jigdelay_chain FLOORPLAN
