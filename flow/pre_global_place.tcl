# ==============================================================================
# pre_global_place.tcl   jd inputs kept off nets of many loads
# ==============================================================================
# PRE_GLOBAL_PLACE_TCL of flow/jigdelay.mk. Timing-driven placement buffers a
# net of many loads and stops (RSZ-3006) when one load is a dont_touch jd
# input. Once the flow has removed its buffers, the other loads of such a net
# are put behind a buffer of their own, and the jd cells stay dont_touch. Clock
# nets are left to the clock tree.

source [file join [file dirname [info script]] lift.tcl]

set ::jigdelay_most_loads 4
set ::jigdelay_buffer sg13g2_buf_1

proc ::jigdelay_isolate { } {
    set count 0
    foreach instance [get_cells -hierarchical -filter "ref_name =~ jd_*" *] {
        foreach pin [get_pins -of_objects $instance -filter "direction == input"] {
            set net [get_nets -of_objects $pin]
            if { $net eq "" } {
                continue
            }
            set loads [get_pins -of_objects $net -filter "direction == input"]
            set clocks [get_pins -of_objects $net -filter "is_clock == 1"]
            if { [llength $loads] <= $::jigdelay_most_loads || [llength $clocks] > 0 } {
                continue
            }
            set others [lsearch -all -inline -not -exact $loads $pin]
            insert_buffer -buffer_cell $::jigdelay_buffer -net [get_full_name $net] -load_pins $others \
                -buffer_name jigdelay_split_$count -net_name jigdelay_split_net_$count
            incr count
        }
    }
    puts "jigdelay: $count jd inputs put on a net of their own"
}

jigdelay_before global_placement jigdelay_isolate
jigdelay_chain GLOBAL_PLACE
