#!/usr/bin/env tclsh

set script [file normalize [info script]]
set root [file dirname [file dirname $script]]
set corners {slow fast}
set number {-?[0-9]+(?:\.[0-9]+)?}

proc fail {message} {
    puts stderr "Error: $message"
    exit 1
}

# REPORT READING
proc read_log {path} {
    if {![file isfile $path]} {
        fail "missing $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Every line that the key finds must match the pattern in full, and exactly one may.
proc only_value {text path key pattern} {
    set values {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {![regexp $key $line]} {
            continue
        }
        if {![regexp "^${pattern}\$" $line -> value]} {
            fail "unparsed line in $path: $line"
        }
        lappend values $value
    }
    if {[llength $values] != 1} {
        fail "[llength $values] lines for '$key' in $path, one expected"
    }
    return [lindex $values 0]
}

# The last count of the router is taken, and it must belong to a run that finished.
proc route_violations {path} {
    set counts {}
    set finished 0
    foreach line [split [read_log $path] \n] {
        set line [string trimright $line]
        if {[regexp {Number of violations} $line]} {
            if {![regexp {^\[INFO DRT-0199\] +Number of violations = ([0-9]+)\.$} $line -> count]} {
                fail "unparsed line in $path: $line"
            }
            lappend counts $count
            set finished 0
        } elseif {[regexp {^\[INFO DRT-0198\] Complete detail routing\.$} $line]} {
            set finished 1
        }
    }
    if {![llength $counts] || !$finished} {
        fail "no finished detailed routing in $path"
    }
    return [lindex $counts end]
}

proc print_figures {folder} {
    global corners number
    set setup {}
    set hold {}
    set open 0
    foreach corner $corners {
        set path [file join $folder sta_$corner.log]
        set text [read_log $path]
        set label [only_value $text $path {^corner\M} {corner = (\S+)}]
        if {$label ne $corner} {
            fail "$path was timed at the $label corner"
        }
        lappend setup [only_value $text $path {^worst slack max} "worst slack max ($number)"]
        lappend hold [only_value $text $path {^worst slack min} "worst slack min ($number)"]
        set unrouted [only_value $text $path {^unrouted nets} {unrouted nets = ([0-9]+)}]
        set partial [only_value $text $path {partially unannotated} {Found ([0-9]+) partially unannotated drivers\.}]
        set open [expr {max($open, $unrouted + $partial)}]
    }
    set violations [expr {[route_violations [file join $folder 5_2_route.log]] + $open}]

    puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
    puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]
    puts "violations = $violations"
}

# FLOW
proc run_flow {folder} {
    global script root corners
    if {![info exists ::env(FLOW_HOME)]} {
        fail "FLOW_HOME is not set"
    }
    file mkdir $folder
    foreach name {logs objects reports results klayout flow.log} {
        file delete -force [file join $folder $name]
    }
    set log [file join $folder flow.log]

    # A make above this one would pass its flags and variables on to the flow.
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
        unset -nocomplain ::env($name)
    }
    set ::env(TMPDIR) /tmp
    set ::env(KLAYOUT_HOME) [file join $folder klayout]
    set make [list make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$folder NUM_CORES=3]
    cd $folder

    puts "flow: farna_seq from RTL to final report, log in $log"
    if {[catch {exec {*}$make finish >& $log}]} {
        fail "the flow stopped, see $log"
    }
    foreach corner $corners {
        puts "flow: timing at the $corner corner"
        set ::env(TIMING_CORNER) $corner
        if {[catch {exec {*}$make run RUN_SCRIPT=$script RUN_LOG_NAME_STEM=sta_$corner >>& $log}]} {
            fail "timing at the $corner corner stopped, see $log"
        }
    }
    return [file join $folder logs sky130hd farna_seq base]
}

# TIMING
# This part runs inside openroad, started by the flow's own run target.
proc unrouted_nets {} {
    set count 0
    foreach net [[ord::get_db_block] getNets] {
        set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
        if {![$net isSpecial] && $pins > 1 && [$net getWire] eq "NULL"} {
            puts "unrouted net [$net getName]"
            incr count
        }
    }
    return $count
}

# Both corners read the flow's one extraction, which has nominal wire RC.
proc time_corner {corner} {
    set results $::env(RESULTS_DIR)
    puts "corner = $corner"
    read_db [file join $results 6_final.odb]
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty $library
    }
    read_sdc $::env(SDC_FILE)
    set_propagated_clock [all_clocks]
    read_spef [file join $results 6_final.spef]

    check_setup -verbose
    report_checks -path_delay max -format full_clock_expanded -digits 4
    report_checks -path_delay min -format full_clock_expanded -digits 4
    report_check_types -max_slew -max_capacitance -max_fanout -violators
    report_parasitic_annotation -report_unannotated
    puts "unrouted nets = [unrouted_nets]"
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
}

# MAIN
if {[info commands ord::get_db] ne ""} {
    time_corner $::env(TIMING_CORNER)
} elseif {[llength $argv] == 2 && [lindex $argv 0] eq "--report-only"} {
    print_figures [lindex $argv 1]
} elseif {[llength $argv] == 1 && ![string match -* [lindex $argv 0]]} {
    print_figures [run_flow [file normalize [lindex $argv 0]]]
} else {
    puts stderr "usage: tclsh flow/flow.tcl RUN_FOLDER | --report-only LOG_FOLDER"
    exit 2
}
