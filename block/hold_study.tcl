# ==============================================================================
# hold_study.tcl         hold slacks of one variant at one corner
# ==============================================================================

source [file join [file dirname [info script]] sta_inputs.tcl]

proc study_instance {pin} {
    if {[$pin is_top_level_port]} {
        return "-"
    }
    return [get_full_name [$pin instance]]
}

# The driver of a clock pin's net: an instance pin, or the port
proc study_source {pin} {
    set net [get_nets -quiet -of_objects $pin]
    if {$net eq ""} {
        return "-"
    }
    foreach driver [get_pins -quiet -of_objects $net] {
        if {[get_property $driver direction] eq "output"} {
            return [get_full_name $driver]
        }
    }
    foreach port [get_ports -quiet -of_objects $net] {
        if {[get_property $port direction] eq "input"} {
            return [get_full_name $port]
        }
    }
    return "-"
}

# Prints the worst path of the given delay kind to each endpoint, with the
# cells between launch and capture as MASTER=DELAY. Returns role and slack of
# each endpoint as one flat list.
proc study_paths {kind} {
    set count [expr {[sta::endpoint_count] + 1}]
    set ends [find_timing_paths -path_delay $kind -group_path_count $count -endpoint_path_count 1]
    set roles {}
    foreach end $ends {
        set points [get_property $end points]
        set start [get_property [lindex $points 0] pin]
        set endpoint [$end pin]
        set capture [study_instance $endpoint]

        set cells {}
        set previous [study_instance $start]
        set entered 0
        foreach point [lrange $points 1 end] {
            set instance [study_instance [get_property $point pin]]
            set arrival [get_property $point arrival]
            if {$instance eq $previous && $instance ne "-" && $instance ne $capture} {
                lappend cells [format "%s=%.3f" [get_property [get_cells $instance] ref_name] \
                                   [expr {$arrival - $entered}]]
            }
            set previous $instance
            set entered $arrival
        }
        if {[llength $cells] == 0} {
            set cells "-"
        }

        set role [string map {" " _} [$end check_role]]
        set slack [get_property $end slack]
        puts [format "study endpoint %s role %s slack %s launch %s capture %s cells %s" \
                  [get_full_name $endpoint] $role $slack [study_instance $start] $capture [join $cells ","]]
        lappend roles $role $slack
    }
    return $roles
}

# Inputs come from the environment, as block/hold_study.py sets it. An empty
# HOLD_SPEF times pin loads only. Report lines start with "study", in ps.
proc study_run {} {
    set variant [study_input HOLD_VARIANT]
    set corner  [study_input HOLD_CORNER]
    set spef    [study_design]
    set_cmd_units -time ps

    puts "study begin"
    puts "study variant $variant"
    puts "study corner $corner"
    puts "study spef [expr {$spef eq "" ? "none" : $spef}]"

    # --------------------------------------------------------------------------
    # Parasitics
    # --------------------------------------------------------------------------

    # A driver whose loads the RC network does not reach counts as partial.
    sta::with_output_to_variable annotation { report_parasitic_annotation }
    if {![regexp {Found (\d+) unannotated drivers} $annotation -> unannotated]
        || ![regexp {Found (\d+) partially unannotated drivers} $annotation -> partial]} {
        error "report_parasitic_annotation gave no count of unannotated drivers"
    }
    puts "study unannotated_drivers $unannotated partial $partial"

    # --------------------------------------------------------------------------
    # Clock arrivals
    # --------------------------------------------------------------------------

    foreach pin [all_registers -clock_pins] {
        puts [format "study clock_pin %s instance %s source %s early %s late %s" \
                  [get_full_name $pin] [study_instance $pin] [study_source $pin] \
                  [get_property $pin arrival_min_rise] [get_property $pin arrival_max_rise]]
    }

    # --------------------------------------------------------------------------
    # Clock at each phase generator
    # --------------------------------------------------------------------------

    foreach generator [get_cells -quiet -filter "ref_name == jd_ph4gen_1" *] {
        set pin [get_pins [get_full_name $generator]/CLK]
        set clocks [get_property $pin clocks]
        if {[llength $clocks] != 1} {
            error "[get_full_name $pin] has [llength $clocks] clocks, not one"
        }
        set period [get_property [lindex $clocks 0] period]
        set edges {}
        foreach edge {arrival_min_rise arrival_max_rise arrival_min_fall arrival_max_fall} {
            lappend edges [get_property $pin $edge]
        }
        puts [format "study clock_duty %s period %s rise %s %s fall %s %s" [get_full_name $pin] $period {*}$edges]
    }

    # --------------------------------------------------------------------------
    # Worst min-delay and max-delay path to each endpoint
    # --------------------------------------------------------------------------

    set holds 0
    set violations 0
    set worst ""
    set early [study_paths min]
    foreach {role slack} $early {
        if {$role eq "hold"} {
            incr holds
            if {$slack < 0} {
                incr violations
            }
            if {$worst eq "" || $slack < $worst} {
                set worst $slack
            }
        }
    }
    if {$holds == 0} {
        error "no hold check is timed"
    }

    set setups 0
    set late [study_paths max]
    foreach {role slack} $late {
        if {$role eq "setup"} {
            incr setups
        }
    }
    if {$setups == 0} {
        error "no setup check is timed"
    }

    # --------------------------------------------------------------------------
    # Summary
    # --------------------------------------------------------------------------

    puts "study endpoints [expr {([llength $early] + [llength $late]) / 2}]"
    puts "study hold_endpoints $holds"
    puts "study worst_hold_slack $worst"
    puts "study violating_hold_endpoints $violations"
    puts "study setup_endpoints $setups"
    puts "study end"
}

if {[catch study_run message]} {
    puts "study error [string map {"\n" " "} $message]"
    exit 1
}
exit 0
