# ==============================================================================
# hand_path.tcl          points of one endpoint's worst hold path
# ==============================================================================

source [file join [file dirname [info script]] sta_inputs.tcl]

# One row of report_checks with the fields cap and slew: a pin, with its load
# where it drives a net, or a label such as "library hold time".
proc hand_row {line section} {
    set number {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
    set numbers "^\\s*((?:$number\\s+){2,3}$number)\\s+"
    if {[regexp "${numbers}(\\^|v)\\s+(\\S+)\\s+\\((\\S+)\\)\\s*\$" $line -> values edge pin cell]} {
        set values [regexp -all -inline {\S+} $values]
        set load "-"
        if {[llength $values] == 4} {
            set load [lindex $values 0]
            set values [lrange $values 1 end]
        }
        lassign $values slew delay arrival
        set edge [expr {$edge eq "^" ? "rise" : "fall"}]
        if {$cell eq "in" || $cell eq "out"} {
            set cell "-"
        }
        return [format "hand point section %s pin %s cell %s edge %s slew %s load %s delay %s arrival %s" \
                    $section $pin $cell $edge $slew $load $delay $arrival]
    }
    if {[regexp "^\\s*($number)\\s+($number)\\s+clock (\\S+) \\((rise|fall) edge\\)\\s*\$" $line \
             -> delay arrival clock edge]} {
        return [format "hand clock section %s name %s edge %s arrival %s" $section $clock $edge $arrival]
    }
    foreach {label key} {"clock source latency" source_latency "clock reconvergence pessimism" crpr
                         "library hold time" hold_time} {
        if {[regexp "^\\s*($number)\\s+($number)\\s+$label\\s*\$" $line -> delay arrival]} {
            return [format "hand %s section %s delay %s arrival %s" $key $section $delay $arrival]
        }
    }
    return ""
}

# Inputs are those of block/hold_study.tcl, so an empty HOLD_SPEF times pin
# loads only, and HAND_ENDPOINT names the pin. Report lines start with "hand",
# in ps and fF.
proc hand_run {} {
    set endpoint [study_input HAND_ENDPOINT]
    set spef [study_design]
    set_cmd_units -time ps -capacitance fF

    set pin [get_pins -quiet $endpoint]
    if {[llength $pin] != 1} {
        error "no pin $endpoint"
    }
    set ends [find_timing_paths -path_delay min -to $pin]
    if {[llength $ends] != 1 || [[lindex $ends 0] check_role] ne "hold"} {
        error "$endpoint has no hold check"
    }
    # The report frees the path ends, so the slack is read before it.
    set slack [get_property [lindex $ends 0] slack]

    puts "hand begin"
    puts "hand endpoint $endpoint"
    puts "hand spef [expr {$spef eq "" ? "none" : $spef}]"

    # --------------------------------------------------------------------------
    # Points of launch and capture
    # --------------------------------------------------------------------------

    # The body of with_output_to_variable runs outside this procedure, so the
    # command is built before. A failing report leaves the text empty.
    set report [list report_checks -path_delay min -to [get_full_name $pin] -format full_clock_expanded \
                    -fields {cap slew input_pins} -digits 6 -no_line_splits]
    sta::with_output_to_variable text $report
    set section launch
    set rows 0
    set body 0
    foreach line [split $text "\n"] {
        if {!$body} {
            set body [regexp {^-+$} $line]
            continue
        }
        if {[regexp {^\s*(\S+)\s+data (arrival|required) time\s*$} $line -> time kind]} {
            puts "hand $kind $time"
            if {$kind eq "required"} {
                break
            }
            set section capture
            continue
        }
        if {[string trim $line] eq "" || [regexp {^\s*\S+ \(net\)\s*$} $line]} {
            continue
        }
        set row [hand_row $line $section]
        if {$row eq ""} {
            error "cannot read report line '[string trim $line]'"
        }
        puts $row
        incr rows
    }
    if {$rows == 0} {
        error "report_checks gave no path to $endpoint"
    }

    # --------------------------------------------------------------------------
    # Summary
    # --------------------------------------------------------------------------

    puts "hand slack $slack"
    puts "hand end"
}

if {[catch hand_run message]} {
    puts "hand error [string map {"\n" " "} $message]"
    exit 1
}
exit 0
