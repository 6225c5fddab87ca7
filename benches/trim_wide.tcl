#!/usr/bin/env tclsh

source [file join [file dirname [info script]] command_bench.tcl]
source [file join [file dirname [info script]] tuning.tcl]

set code_count 256

# the class corners, by the name that their figures carry
set coils {4nh {4n 15} 6nh {6n 30}}

# the band over which the step is judged, and the targets of the code choice
set band_low_hz 445e6
set band_high_hz 555e6
set targets_mhz {450 500 550}

# RESPONSE
# rows of frequency, magnitude and code, as trim_wide_sweep.sp writes them; each
# code has its own window of rising frequencies, and every code must be there
proc read_response {path} {
    global code_count
    set response [read_rows $path]

    for {set code 0} {$code < $code_count} {incr code} {
        set points [dict get $response $code]
        if {[llength $points] < 3} { error "$path: code $code has fewer than 3 points" }
        for {set index 1} {$index < [llength $points]} {incr index} {
            if {[lindex $points $index 0] <= [lindex $points $index-1 0]} {
                error "$path: code $code: frequencies do not rise"
            }
        }
    }
    return $response
}

# NOISE FIGURE
# Total output noise over the part of the coil and both bond wires, all in V/rtHz.
# The three resistors are uncorrelated, so their powers add.
proc noise_figure {total coil wirep wiren} {
    foreach value [list $coil $wirep $wiren] {
        if {$value < 0} { error "negative noise $value V/rtHz" }
    }
    set source [expr {sqrt($coil * $coil + $wirep * $wirep + $wiren * $wiren)}]
    if {$source <= 0 || $total < $source} {
        error "total noise $total V/rtHz against the coil's and wires' own $source V/rtHz"
    }
    return [expr {20.0 * log10($total / $source)}]
}

# trim_wide_noise.sp prints each target's code back, so a run at other codes is refused
proc noise_figures {path codes} {
    set names {}
    dict for {target code} $codes {
        foreach part {code total coil wirep wiren} { lappend names noise_${part}_$target }
    }
    set figures [read_figures $path $names]
    set result {}
    dict for {target code} $codes {
        if {[dict get $figures noise_code_$target] != $code} {
            error "$path: $target MHz simulated at code [dict get $figures noise_code_$target], chosen $code"
        }
        set parts [lmap part {total coil wirep wiren} { dict get $figures noise_${part}_$target }]
        if {[catch {noise_figure {*}$parts} value]} { error "$path: $target MHz: $value" }
        dict set result $target $value
    }
    return $result
}

# every figure carries its coil's name, as nf_450_4nh_db
proc print_coil {coil tuning codes figures} {
    dict for {name value} $tuning {
        if {[regexp {^(.*)_mhz$} $name -> stem]} {
            puts "${stem}_${coil}_mhz = $value"
        } else {
            puts "${name}_${coil} = $value"
        }
    }
    dict for {target code} $codes { puts "code_${target}_${coil} = $code" }
    dict for {target value} $figures { puts "nf_${target}_${coil}_db = $value" }
}

# STARTING POINT
# wrnodev writes the operating point as ".ic v(NODE) = VALUE" lines under a few
# comment lines; every node must be a finite number
proc read_nodes {path} {
    set lines [read_lines $path "no operating point"]

    set nodes {}
    foreach line $lines {
        if {[string trim $line] eq "" || [string match {\**} $line]} { continue }
        if {![regexp {^\.ic v\(([^()\s]+)\) = (\S+)$} $line -> node value] || ![finite $value]} {
            error "$path: garbled line: $line"
        }
        dict set nodes $node $value
    }
    if {[dict size $nodes] == 0} { error "$path: no node voltages" }
    return $nodes
}

# Nodesets on farna_dual's nodes and its outputs. Every nodeset costs a scan of the
# whole matrix at each iteration that holds it, so the bench's own nodes and the
# resistors' inner taps (rb), which any solve finds at once, are left out. With
# drivers 0 the drivers of channel 2's bank are free as well, since their levels
# follow the code.
proc nodesets {nodes drivers} {
    set lines {}
    dict for {node value} $nodes {
        if {![string match xdut.* $node] && $node ni {outp1 outn1 outp2 outn2}} { continue }
        if {[string match *.rb $node]} { continue }
        if {!$drivers && [regexp {^xdut\.xbank2\.(drive|gate)[0-7]$} $node]} { continue }
        lappend lines ".nodeset v($node)=$value"
    }
    return $lines
}

proc write_start {mode lines} {
    set channel [open trim_wide_start.inc w]
    puts $channel ".csparam sweep_mode = $mode"
    foreach line $lines { puts $channel $line }
    close $channel
}

# a start holds if no operating point of its trial left the direct Newton solve
proc direct {path} {
    set text [check_log $path]
    return [expr {![regexp -nocase {gmin stepping|source stepping|transient op} $text]}]
}

proc write_coil {path inductance quality} {
    set channel [open $path w]
    puts $channel ".param coil_ltotal = $inductance\n.param coil_qtotal = $quality"
    close $channel
}

# COILS TOGETHER
# One ngspice run of the deck in each coil's folder, all at once and one thread
# each. Every run is waited for before a failure is raised.
proc simulate_coils {folders deck} {
    set runs {}
    foreach folder $folders {
        set log [file join $folder [file rootname $deck].log]
        set messages [file join $folder [file rootname $deck].err]
        set channel [open |[list sh -c {cd "$1" && exec ngspice -b "$2"} sh $folder $deck > $log 2> $messages] w]
        lappend runs $channel $folder $log $messages
    }
    set failed {}
    foreach {channel folder log messages} $runs {
        if {[catch {close $channel}]} { lappend failed $folder }
    }
    if {[llength $failed] > 0} { error "ngspice failed on $deck in [join $failed {, }]: see their logs under [pwd]" }
    foreach {channel folder log messages} $runs {
        check_log $messages
        check_log $log
    }
}

# RUN
# Both coils are simulated before anything is printed, so a failure prints no figure.
proc run {} {
    global coils
    set folder [prepare_folder trim_wide {trim_wide_sweep.sp trim_wide_noise.sp} {farna_dual}]
    file delete trim_wide_start.txt trim_wide_start.inc

    # START OF EVERY OPERATING POINT
    # Every code's operating point starts from code 0's node voltages, which at tt
    # takes a direct solve of about 15 Newton iterations in place of 0.3 s of gmin
    # stepping from scratch. A start is kept only if its trial converges directly.
    # With the bank drivers held at code 0's levels that fails at ss, -40 C, and at
    # ff, -40 C an NMOS that holds a node at vss converges only from a start near
    # vss, so there the sweep steps gmin from scratch. The coil barely moves the
    # operating point, so one start serves both coils.
    write_coil trim_wide_coil.inc {*}[lindex $coils 1]
    write_start 1 {}
    check_log [simulate $folder trim_wide_sweep.sp]
    file rename -force trim_wide_sweep.log trim_wide_start.log
    set nodes [read_nodes trim_wide_start.txt]
    set start [list ".option noopiter"]
    foreach drivers {1 0} {
        set lines [nodesets $nodes $drivers]
        write_start 2 $lines
        check_log [simulate $folder trim_wide_sweep.sp]
        file rename -force trim_wide_sweep.log trim_wide_trial_$drivers.log
        file rename -force trim_wide_sweep.err trim_wide_trial_$drivers.err
        if {[direct trim_wide_trial_$drivers.err]} {
            set start $lines
            break
        }
    }
    write_start 0 $start

    # A FOLDER FOR EACH COIL
    set shared {.spiceinit header.spice cells.spice farna_dual_wiring.spice board.inc
        trim_wide_sweep.sp trim_wide_noise.sp trim_wide_start.inc}
    dict for {coil values} $coils {
        file delete -force $coil
        file mkdir $coil
        foreach name $shared { file copy $name $coil }
        write_coil [file join $coil trim_wide_coil.inc] {*}$values
    }
    set folders [dict keys $coils]

    # RESONANCE OF EVERY CODE
    simulate_coils $folders trim_wide_sweep.sp
    set chosen {}
    foreach coil $folders {
        set frequencies [resonances [file join $coil trim_wide_response.txt]]
        set codes [choose_codes $frequencies]
        write_resonances [file join $coil trim_wide_resonance.txt] $frequencies
        set channel [open [file join $coil trim_wide_codes.inc] w]
        dict for {target code} $codes { puts $channel ".csparam code_$target = $code" }
        close $channel
        dict set chosen $coil [list $frequencies $codes]
    }

    # NOISE AT THE CHOSEN CODES
    simulate_coils $folders trim_wide_noise.sp
    set results {}
    dict for {coil values} $chosen {
        lassign $values frequencies codes
        set figures [noise_figures [file join $coil trim_wide_noise.txt] $codes]
        write_noise_figures [file join $coil trim_wide_noise_figure.txt] $frequencies $codes $figures
        dict set results $coil [list [tuning $frequencies] $codes $figures]
    }
    dict for {coil result} $results { print_coil $coil {*}$result }
}

# MAIN
set command [lindex $argv 0]
if {[catch {
    switch -- $command {
        run {
            if {$argc != 1} { error "usage: trim_wide.tcl run" }
            run
        }
        tuning {
            if {$argc < 3 || $argc > 4} { error "usage: trim_wide.tcl tuning COIL RESPONSE \[TABLE\]" }
            set coil [lindex $argv 1]
            set frequencies [resonances [lindex $argv 2]]
            if {$argc == 4} { write_resonances [lindex $argv 3] $frequencies }
            print_coil $coil [tuning $frequencies] [choose_codes $frequencies] {}
        }
        noise {
            if {$argc < 4 || $argc > 5} { error "usage: trim_wide.tcl noise COIL RESPONSE NOISE \[TABLE\]" }
            set coil [lindex $argv 1]
            set frequencies [resonances [lindex $argv 2]]
            set codes [choose_codes $frequencies]
            set figures [noise_figures [lindex $argv 3] $codes]
            if {$argc == 5} { write_noise_figures [lindex $argv 4] $frequencies $codes $figures }
            dict for {target value} $figures { puts "nf_${target}_${coil}_db = $value" }
        }
        nodesets {
            if {$argc != 3 || [lindex $argv 2] ni {0 1}} { error "usage: trim_wide.tcl nodesets OPERATING_POINT 0|1" }
            foreach line [nodesets [read_nodes [lindex $argv 1]] [lindex $argv 2]] { puts $line }
        }
        trial {
            if {$argc != 2} { error "usage: trim_wide.tcl trial MESSAGES" }
            puts "direct = [direct [lindex $argv 1]]"
        }
        default {
            error "usage: trim_wide.tcl run | tuning COIL RESPONSE \[TABLE\] | noise COIL RESPONSE NOISE \[TABLE\]\
                | nodesets OPERATING_POINT 0|1 | trial MESSAGES"
        }
    }
} message]} {
    puts stderr "Error: $message"
    exit 1
}
