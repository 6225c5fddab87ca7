#!/usr/bin/env tclsh

set script [file normalize [info script]]
set root [file dirname [file dirname $script]]
set design farna_logic
set corners {slow fast}
set number {-?[0-9]+(?:\.[0-9]+)?}

# Outputs that reach a switch, a bank or a pin
set flopped_ports {short_on tone_on tone_gnd mon_on sdo en1 en2}
foreach bit {0 1 2 3 4 5 6} {
    lappend flopped_ports "trim1\[$bit\]"
}
foreach bit {0 1 2 3 4 5 6 7} {
    lappend flopped_ports "trim2\[$bit\]"
}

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

# The lines between 'begin NAME' and 'end NAME', which must appear once each.
proc section {text path name} {
    set lines [split $text \n]
    set first [lsearch -all -exact $lines "begin $name"]
    set last [lsearch -all -exact $lines "end $name"]
    if {[llength $first] != 1 || [llength $last] != 1 || $last < $first} {
        fail "no single $name section in $path"
    }
    return [lrange $lines [expr {$first + 1}] [expr {$last - 1}]]
}

# Every item that check_setup lists counts: unconstrained endpoints, ports
# with no delay, unclocked or multiply clocked pins, loops.
proc setup_items {text path} {
    set count 0
    set listing 0
    foreach line [section $text $path check_setup] {
        set line [string trimright $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^Warning: There (?:is|are) ([0-9]+) \S.*\.$} $line -> items]} {
            incr count $items
            set listing 1
        } elseif {!$listing || ![regexp {^  \S} $line]} {
            fail "unparsed line in $path: $line"
        }
    }
    return $count
}

# OpenSTA prints no slack on a fanout violator that is over its limit by one.
proc check_type_violations {text path} {
    global number
    set count 0
    foreach line [section $text $path check_types] {
        set line [string trimright $line]
        if {$line eq "" || [regexp {^max (slew|capacitance|fanout)$} $line]
                || [regexp {^Pin +Limit +\S+ +Slack$} $line] || [regexp {^-+$} $line]} {
            continue
        }
        if {![regexp "^\\S+ +$number +$number +(?:$number )?\\(VIOLATED\\)\$" $line]} {
            fail "unparsed line in $path: $line"
        }
        incr count
    }
    return $count
}

# Each output port is listed once with its driver, and each buffer or
# inverter on the way once with the driver of its input. The outputs that
# reach a switch, a bank or a pin must all be there. An output counts as
# flopped when buffers and inverters alone lead back to a flip-flop.
proc unflopped_outputs {path} {
    global flopped_ports
    set drivers [dict create output {} through {}]
    foreach line [section [read_log $path] $path output_drivers] {
        set line [string trimright $line]
        if {![regexp {^(output|through) (\S+) (flop|logic|buffer|inverter|none|several) (\S+) \S+$} \
                $line -> type key kind pin]} {
            fail "unparsed line in $path: $line"
        }
        if {[dict exists $drivers $type $key]} {
            fail "$type $key listed twice in $path"
        }
        dict set drivers $type $key [list $kind $pin]
    }
    foreach port $flopped_ports {
        if {![dict exists $drivers output $port]} {
            fail "output $port missing from $path"
        }
    }

    set count 0
    dict for {port driver} [dict get $drivers output] {
        lassign $driver kind pin
        set passed {}
        while {$kind in {buffer inverter}} {
            if {$pin in $passed} {
                fail "loop of buffers through $pin in $path"
            }
            lappend passed $pin
            if {![dict exists $drivers through $pin]} {
                fail "no driver of the input of $pin in $path"
            }
            lassign [dict get $drivers through $pin] kind pin
        }
        if {$kind ne "flop"} {
            incr count
        }
    }
    return $count
}

# The driver bench simulates the cell that drives each trim port in the final
# netlist, so each port's cell there must be the bench's.
proc bench_cells {path} {
    set cells {}
    foreach line [split [read_log $path] \n] {
        if {[regexp {^xtrim([12])_([0-9])\s+\S+\s+0\s+0\s+vdd\s+vdd\s+\S+\s+(\S+)\s*$} $line -> bank bit cell]} {
            if {[dict exists $cells "trim$bank\[$bit\]"]} {
                fail "trim$bank\[$bit\] twice in $path"
            }
            dict set cells "trim$bank\[$bit\]" $cell
        }
    }
    if {[dict size $cells] != 15} {
        fail "[dict size $cells] trim cells in $path, 15 expected"
    }
    return $cells
}

proc changed_cells {path bench} {
    set expected [bench_cells $bench]
    set found {}
    foreach line [section [read_log $path] $path port_cells] {
        set line [string trimright $line]
        if {![regexp {^port (\S+) (\S+)$} $line -> port cell]} {
            fail "unparsed line in $path: $line"
        }
        if {[dict exists $found $port]} {
            fail "port $port listed twice in $path"
        }
        dict set found $port $cell
    }
    set count 0
    dict for {port cell} $expected {
        if {![dict exists $found $port]} {
            fail "port $port missing from $path"
        }
        if {[dict get $found $port] ne $cell} {
            incr count
        }
    }
    return $count
}

proc print_figures {folder} {
    global corners number root
    set setup {}
    set hold {}
    set open 0
    set unconstrained 0
    set slew_cap 0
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
        incr unconstrained [setup_items $text $path]
        incr slew_cap [check_type_violations $text $path]
    }
    set violations [expr {[route_violations [file join $folder 5_2_route.log]] + $open}]
    set unflopped [unflopped_outputs [file join $folder outputs.log]]
    set changed [changed_cells [file join $folder cells.log] [file join $root benches drivers.sp]]

    puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
    puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]
    puts "violations = $violations"
    puts "unflopped_outputs = $unflopped"
    puts "unconstrained_endpoints = $unconstrained"
    puts "slew_cap_violations = $slew_cap"
    puts "driver_cells_changed = $changed"
}

# FLOW
proc run_flow {folder} {
    global script root corners design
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

    puts "flow: $design from RTL to final report, log in $log"
    if {[catch {exec {*}$make finish >& $log}]} {
        fail "the flow stopped, see $log"
    }
    puts "flow: output drivers in the synthesised netlist"
    set ::env(FLOW_STEP) outputs
    if {[catch {exec {*}$make run RUN_SCRIPT=$script RUN_LOG_NAME_STEM=outputs >>& $log}]} {
        fail "the output check stopped, see $log"
    }
    puts "flow: output port cells in the final netlist"
    set ::env(FLOW_STEP) cells
    if {[catch {exec {*}$make run RUN_SCRIPT=$script RUN_LOG_NAME_STEM=cells >>& $log}]} {
        fail "the cell listing stopped, see $log"
    }
    foreach corner $corners {
        puts "flow: timing at the $corner corner"
        set ::env(FLOW_STEP) $corner
        if {[catch {exec {*}$make run RUN_SCRIPT=$script RUN_LOG_NAME_STEM=sta_$corner >>& $log}]} {
            fail "timing at the $corner corner stopped, see $log"
        }
    }
    return [file join $folder logs sky130hd $design base]
}

# OUTPUT DRIVERS
# This part and the next run inside openroad, started by the flow's own run
# target. A flop is a cell with a clock-to-output arc into the driving pin.
# Yosys puts buffers on output ports, so buffers and inverters are told apart
# and the driver of their input is listed too.
proc driver_kind {iterm} {
    set cell [sta::find_liberty_cell [[[$iterm getInst] getMaster] getName]]
    if {$cell eq "" || $cell eq "NULL"} {
        return logic
    }
    if {[$cell is_buffer]} {
        return buffer
    }
    if {[$cell is_inverter]} {
        return inverter
    }
    set pin [[$iterm getMTerm] getName]
    foreach arcs [$cell timing_arc_sets] {
        if {[$arcs role] eq "Reg Clk to Q" && [[$arcs to] name] eq $pin} {
            return flop
        }
    }
    return logic
}

proc pin_name {iterm} {
    return [[$iterm getInst] getName]/[[$iterm getMTerm] getName]
}

# Prints one line for the net's driver and returns it when it is a buffer or
# an inverter, so that its input is followed in turn.
proc print_driver {type key net} {
    set drivers {}
    if {$net ne "NULL"} {
        foreach iterm [$net getITerms] {
            if {[$iterm isOutputSignal]} {
                lappend drivers $iterm
            }
        }
    }
    if {[llength $drivers] == 0} {
        puts "$type $key none - -"
        return {}
    }
    set driver [lindex $drivers 0]
    if {[llength $drivers] > 1} {
        set kind several
    } else {
        set kind [driver_kind $driver]
    }
    puts "$type $key $kind [pin_name $driver] [[[$driver getInst] getMaster] getName]"
    if {$kind in {buffer inverter}} {
        return [list $driver]
    }
    return {}
}

proc output_drivers {} {
    read_db [file join $::env(RESULTS_DIR) 1_synth.odb]
    foreach library $::env(SLOW_LIB_FILES) {
        read_liberty $library
    }
    puts "begin output_drivers"
    set waiting {}
    foreach bterm [[ord::get_db_block] getBTerms] {
        if {[$bterm getIoType] eq "OUTPUT"} {
            lappend waiting {*}[print_driver output [$bterm getName] [$bterm getNet]]
        }
    }
    set listed {}
    while {[llength $waiting]} {
        set waiting [lassign $waiting driver]
        set pin [pin_name $driver]
        if {[dict exists $listed $pin]} {
            continue
        }
        dict set listed $pin 1
        set inputs {}
        foreach iterm [[$driver getInst] getITerms] {
            if {[$iterm isInputSignal]} {
                lappend inputs $iterm
            }
        }
        if {[llength $inputs] != 1} {
            puts "through $pin several - -"
            continue
        }
        lappend waiting {*}[print_driver through $pin [[lindex $inputs 0] getNet]]
    }
    puts "end output_drivers"
}

proc port_cells {} {
    read_db [file join $::env(RESULTS_DIR) 6_final.odb]
    puts "begin port_cells"
    foreach bterm [[ord::get_db_block] getBTerms] {
        if {[$bterm getIoType] ne "OUTPUT" || [$bterm getNet] eq "NULL"} {
            continue
        }
        foreach iterm [[$bterm getNet] getITerms] {
            if {[$iterm isOutputSignal]} {
                puts "port [$bterm getName] [[[$iterm getInst] getMaster] getName]"
            }
        }
    }
    puts "end port_cells"
}

# TIMING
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

# Both reports print nothing when clean, so each is printed between markers
# that the figures can tell from a report that never ran. A report is written
# to a file and copied a line at a time, because sta::redirect_string and a
# puts of more than about 4 KB in one string both garble it.
proc print_section {name command} {
    set path [file join $::env(LOG_DIR) $::env(FLOW_STEP)_$name.rpt]
    file delete -force $path
    sta::redirect_file_begin $path
    set failed [catch {uplevel 1 $command} message]
    sta::redirect_file_end
    if {$failed} {
        error $message
    }
    set text [string trimright [read_log $path]]
    puts "begin $name"
    if {[string trim $text] ne ""} {
        foreach line [split $text \n] {
            puts $line
        }
    }
    puts "end $name"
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

    print_section check_setup {check_setup -verbose}
    report_checks -path_delay max -format full_clock_expanded -digits 4
    report_checks -path_delay min -format full_clock_expanded -digits 4
    print_section check_types {report_check_types -max_slew -max_capacitance -max_fanout -violators}
    report_parasitic_annotation -report_unannotated
    puts "unrouted nets = [unrouted_nets]"
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
}

# MAIN
if {[info commands ord::get_db] ne ""} {
    if {$::env(FLOW_STEP) eq "outputs"} {
        output_drivers
    } elseif {$::env(FLOW_STEP) eq "cells"} {
        port_cells
    } else {
        time_corner $::env(FLOW_STEP)
    }
} elseif {[llength $argv] == 2 && [lindex $argv 0] eq "--report-only"} {
    print_figures [lindex $argv 1]
} elseif {[llength $argv] == 1 && ![string match -* [lindex $argv 0]]} {
    print_figures [run_flow [file normalize [lindex $argv 0]]]
} else {
    puts stderr "usage: tclsh flow/flow.tcl RUN_FOLDER | --report-only LOG_FOLDER"
    exit 2
}
