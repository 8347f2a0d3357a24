#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# flow.tcl   routed back-off logic, its violations and slack
#------------------------------------------------------------------------------
# openroad runs this same file once for each timing corner, and then only
# corner_figures is called.

set derate_early 0.95
set derate_late  1.05

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

#==============================================================================
# One timing corner, inside openroad
#==============================================================================

proc corner_figures {} {
    global env derate_early derate_late

    foreach name {FLOW_CORNER FLOW_LIBERTY FLOW_RESULTS FLOW_SDC} {
        if {![info exists env($name)]} {
            fail "$name is not set for the corner run"
        }
    }

    #---- design and parasitics -----------------------------------------------
    foreach liberty $env(FLOW_LIBERTY) {
        read_liberty $liberty
    }
    read_db   $env(FLOW_RESULTS)/6_final.odb
    read_sdc  $env(FLOW_SDC)
    set_propagated_clock [all_clocks]
    read_spef $env(FLOW_RESULTS)/6_final.spef
    set_timing_derate -early $derate_early
    set_timing_derate -late  $derate_late

    # check_setup returns 0 even when it warns, so its output is read instead
    sta::with_output_to_variable warnings { check_setup -verbose }
    if {[string trim $warnings] ne ""} {
        fail "check_setup at $env(FLOW_CORNER):\n$warnings"
    }

    #---- slack ----------------------------------------------------------------
    # Recovery and removal of the reset pins are part of these figures.
    puts "corner setup [worst_slack -max]"
    puts "corner hold [worst_slack -min]"

    #---- layout ---------------------------------------------------------------
    set block [ord::get_db_block]
    set cells 0
    foreach instance [$block getInsts] {
        if {[[$instance getMaster] getType] eq "CORE"} {
            incr cells
        }
    }
    set core   [$block getCoreArea]
    set micron [$block getDbUnitsPerMicron]
    puts "corner cells $cells"
    puts "corner area [expr {double([$core dx]) * [$core dy] / $micron / $micron}]"
    puts "corner antenna [check_antennas]"
}

#==============================================================================
# Flow and figures, in tclsh
#==============================================================================

proc flow_variable {make_command name} {
    if {[catch {exec {*}$make_command -s print-$name} text]} {
        fail "make print-$name failed:\n$text"
    }
    if {![regexp -line "^$name: (.*)\$" $text -> value] || [string trim $value] eq ""} {
        fail "make print-$name gave no value"
    }
    return [string trim $value]
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "missing $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc is_number {value} {
    return [expr {[string is double -strict $value] && abs($value) < 1e6}]
}

proc main {} {
    global env

    #---- tools and paths ------------------------------------------------------
    foreach name {PDK_ROOT FLOW_HOME} {
        if {![info exists env($name)] || ![file isdirectory $env($name)]} {
            fail "$name does not name a folder"
        }
    }
    foreach tool {make yosys openroad} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not installed"
        }
    }
    set project [file dirname [file dirname [file normalize [info script]]]]
    set script  [file join $project flow flow.tcl]
    set sdc     [file join $project flow constraint.sdc]
    set work    [file join $project build flow]

    file delete -force $work
    file mkdir $work

    set make_command [list make -C $env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $project flow config.mk] \
        WORK_HOME=$work NUM_CORES=1]
    set results [flow_variable $make_command RESULTS_DIR]
    set reports [flow_variable $make_command REPORTS_DIR]
    set logs    [flow_variable $make_command LOG_DIR]
    set corners [flow_variable $make_command CORNERS]

    #---- stock flow to the final report ---------------------------------------
    # The final report writes 6_final.odb and the routed SPEF. The target stops
    # there to skip the GDS merge, which nothing here reads.
    if {[catch {exec {*}$make_command $logs/6_report.log \
            >& [file join $work make.log]}]} {
        fail "the flow failed, see [file join $work make.log]"
    }

    #---- detailed-route DRC ---------------------------------------------------
    # An empty DRC report is also what a run that never wrote one leaves, so
    # the count is taken from the route metrics and checked against it.
    set metrics [read_text $logs/5_2_route.json]
    if {![regexp {"detailedroute__route__drc_errors":\s*(-?[0-9]+)} $metrics -> drc]
            || $drc < 0} {
        fail "no DRC count in $logs/5_2_route.json"
    }
    set listed [regexp -all -line {^\s*violation type:} [read_text $reports/5_route_drc.rpt]]
    if {$listed != $drc} {
        fail "the route metrics give $drc DRC violations, its report lists $listed"
    }

    #---- timing at each corner ------------------------------------------------
    foreach corner $corners {
        set key [string toupper $corner]_LIB_FILES
        set env(FLOW_CORNER)  $corner
        set env(FLOW_LIBERTY) [flow_variable $make_command $key]
        set env(FLOW_RESULTS) $results
        set env(FLOW_SDC)     $sdc
        set log [file join $work sta_$corner.log]
        if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $script \
                >& $log}]} {
            fail "timing at the $corner corner failed, see $log"
        }
        foreach item {setup hold cells area antenna} {
            set matches [regexp -all -inline -line "^corner $item (\\S+)\$" [read_text $log]]
            if {[llength $matches] != 2 || ![is_number [lindex $matches 1]]} {
                fail "no single $item figure in $log"
            }
            set figure($corner,$item) [lindex $matches 1]
        }
    }

    #---- figures --------------------------------------------------------------
    set first   [lindex $corners 0]
    set antenna $figure($first,antenna)
    set worst   Inf
    foreach corner $corners {
        foreach item {setup hold} {
            set worst [expr {min($worst, $figure($corner,$item))}]
        }
    }

    puts "drc_violations = $drc"
    puts "antenna_violations = $antenna"
    puts "violations = [expr {$drc + $antenna}]"
    foreach corner $corners {
        puts [format "setup_slack_%s_ns = %.4f" $corner $figure($corner,setup)]
        puts [format "hold_slack_%s_ns = %.4f" $corner $figure($corner,hold)]
    }
    puts [format "worst_slack_ns = %.4f" $worst]
    puts "cell_count = $figure($first,cells)"
    puts [format "core_area_um2 = %.1f" $figure($first,area)]
}

if {[llength [info commands ord::get_db]]} {
    corner_figures
} else {
    main
}
