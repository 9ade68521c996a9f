# ==============================================================================
# pre_cts.tcl            clock tree built with the jd cells open to it
# ==============================================================================
# PRE_CTS_TCL of flow/jigdelay.mk. The tree builder moves the input of a jd cell
# on a clock net onto a leaf buffer, which a dont_touch instance refuses
# (ODB-0370).

source [file join [file dirname [info script]] lift.tcl]
jigdelay_lift clock_tree_synthesis
jigdelay_chain CTS
