# ==============================================================================
# sta_inputs.tcl         inputs of the study scripts from the environment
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
