#!/usr/bin/env tclsh

source [file join [file dirname [info script]] command_bench.tcl]

set code_count 128

# the band over which the step is judged, and the targets of the code choice
set band_low_hz 445e6
set band_high_hz 555e6
set targets_mhz {450 460 470 480 490 500 510 520 530 540 550}
set printed_targets_mhz {450 500 550}

proc finite {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *nan* $value]
        && ![string match -nocase *inf* $value]}]
}

# RESPONSE
# rows of frequency, magnitude and code, as trim_sweep.sp writes them; every code
# must be there with the same rising frequencies
proc read_response {path} {
    global code_count
    if {![file readable $path]} { error "$path: no such response table" }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set response {}
    foreach line $lines {
        if {[string trim $line] eq ""} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} { error "$path: garbled row: $line" }
        foreach field $fields {
            if {![finite $field]} { error "$path: garbled row: $line" }
        }
        lassign $fields frequency magnitude code
        if {$code != round($code) || $code < 0 || $code >= $code_count} { error "$path: no such code: $line" }
        dict lappend response [expr {int(round($code))}] [list $frequency $magnitude]
    }

    set grid {}
    for {set code 0} {$code < $code_count} {incr code} {
        if {![dict exists $response $code]} { error "$path: code $code missing" }
        set frequencies [lmap point [dict get $response $code] { lindex $point 0 }]
        if {$grid eq ""} {
            set grid $frequencies
            if {[llength $grid] < 3} { error "$path: fewer than 3 points a code" }
            for {set index 1} {$index < [llength $grid]} {incr index} {
                if {[lindex $grid $index] <= [lindex $grid $index-1]} { error "$path: frequencies do not rise" }
            }
        } elseif {$frequencies ne $grid} {
            error "$path: code $code has other frequencies than code 0"
        }
    }
    return $response
}

# Peak as the zero of the derivative: differences at the midpoints of the grid,
# interpolated linearly between the last rising one and the first falling one
proc peak {points} {
    set top 0
    for {set index 1} {$index < [llength $points]} {incr index} {
        if {[lindex $points $index 1] > [lindex $points $top 1]} { set top $index }
    }
    if {$top == 0 || $top == [llength $points] - 1} {
        error "peak at the edge of the sweep, [lindex $points $top 0] Hz"
    }
    set slopes {}
    set middles {}
    foreach index [list [expr {$top - 1}] $top] {
        lassign [lindex $points $index] f1 m1
        lassign [lindex $points $index+1] f2 m2
        lappend slopes [expr {($m2 - $m1) / ($f2 - $f1)}]
        lappend middles [expr {($f1 + $f2) / 2.0}]
    }
    lassign $slopes rising falling
    lassign $middles before after
    return [expr {$before + ($after - $before) * $rising / ($rising - $falling)}]
}

proc resonances {path} {
    global code_count
    set response [read_response $path]
    set frequencies {}
    for {set code 0} {$code < $code_count} {incr code} {
        if {[catch {peak [dict get $response $code]} result]} { error "$path: code $code: $result" }
        lappend frequencies $result
    }
    return $frequencies
}

# TUNING
# A step goes the wrong way unless the resonance falls as the code rises. The
# largest step counts only pairs of codes that both resonate inside the band.
proc tuning {frequencies} {
    global band_low_hz band_high_hz
    set lowest [tcl::mathfunc::min {*}$frequencies]
    set highest [tcl::mathfunc::max {*}$frequencies]
    set reversals 0
    set step_max {}
    for {set code 1} {$code < [llength $frequencies]} {incr code} {
        set above [lindex $frequencies $code-1]
        set below [lindex $frequencies $code]
        if {$below >= $above} { incr reversals }
        if {$above >= $band_low_hz && $above <= $band_high_hz && $below >= $band_low_hz && $below <= $band_high_hz} {
            set step [expr {abs($above - $below)}]
            if {$step_max eq "" || $step > $step_max} { set step_max $step }
        }
    }
    if {$step_max eq ""} { error "no two adjacent codes resonate inside $band_low_hz to $band_high_hz Hz" }
    return [dict create resonance_min_mhz [expr {$lowest / 1e6}] resonance_max_mhz [expr {$highest / 1e6}] \
        step_max_mhz [expr {$step_max / 1e6}] reversals $reversals]
}

# the code that resonates nearest the target, the lower code on a tie
proc nearest_code {frequencies target_hz} {
    set best 0
    for {set code 1} {$code < [llength $frequencies]} {incr code} {
        if {abs([lindex $frequencies $code] - $target_hz) < abs([lindex $frequencies $best] - $target_hz)} {
            set best $code
        }
    }
    return $best
}

proc choose_codes {frequencies} {
    global targets_mhz
    set codes {}
    foreach target $targets_mhz {
        dict set codes $target [nearest_code $frequencies [expr {$target * 1e6}]]
    }
    return $codes
}

# NOISE FIGURE
# total output noise over the coil resistor's own part, both in V/rtHz
proc noise_figure {total coil} {
    if {$coil <= 0 || $total < $coil} {
        error "total noise $total V/rtHz against the coil's own $coil V/rtHz"
    }
    return [expr {20.0 * log10($total / $coil)}]
}

# trim_noise.sp prints each target's code back, so a run at other codes is refused
proc noise_figures {path codes} {
    set names {}
    dict for {target code} $codes {
        lappend names noise_code_$target noise_total_$target noise_coil_$target
    }
    set figures [read_figures $path $names]
    set result {}
    dict for {target code} $codes {
        if {[dict get $figures noise_code_$target] != $code} {
            error "$path: $target MHz simulated at code [dict get $figures noise_code_$target], chosen $code"
        }
        if {[catch {noise_figure [dict get $figures noise_total_$target] [dict get $figures noise_coil_$target]} value]} {
            error "$path: $target MHz: $value"
        }
        dict set result $target $value
    }
    return $result
}

# TABLES
proc write_resonances {path frequencies} {
    set channel [open $path w]
    puts $channel "code resonance_hz"
    set code 0
    foreach frequency $frequencies {
        puts $channel [format "%d %.6e" $code $frequency]
        incr code
    }
    close $channel
}

proc write_noise_figures {path frequencies codes figures} {
    set channel [open $path w]
    puts $channel "target_hz code resonance_hz nf_db"
    dict for {target code} $codes {
        puts $channel [format "%.6e %d %.6e %.4f" [expr {$target * 1e6}] $code [lindex $frequencies $code] [dict get $figures $target]]
    }
    close $channel
}

proc print_figures {figures} {
    dict for {name value} $figures { puts "$name = $value" }
}

proc print_codes {codes} {
    global printed_targets_mhz
    foreach target $printed_targets_mhz { puts "code_$target = [dict get $codes $target]" }
}

proc print_noise_figures {figures} {
    global printed_targets_mhz
    foreach target $printed_targets_mhz { puts "nf_${target}_db = [dict get $figures $target]" }
}

# RUN
proc run {} {
    set folder [prepare_folder trim {trim_sweep.sp trim_noise.sp}]
    file delete trim_response.txt trim_figures.txt trim_noise.txt trim_codes.inc

    check_log [simulate $folder trim_sweep.sp]
    set frequencies [resonances trim_response.txt]
    set fixed [read_figures trim_figures.txt {irn_all_on_nv tone_gain_code0_db tone_gain_code127_db}]
    set codes [choose_codes $frequencies]
    write_resonances trim_resonance.txt $frequencies

    # NOISE AT THE CHOSEN CODES
    set channel [open trim_codes.inc w]
    dict for {target code} $codes { puts $channel ".csparam code_$target = $code" }
    close $channel
    check_log [simulate $folder trim_noise.sp]
    set figures [noise_figures trim_noise.txt $codes]
    write_noise_figures trim_noise_figure.txt $frequencies $codes $figures

    print_figures [tuning $frequencies]
    print_codes $codes
    print_noise_figures $figures
    print_figures $fixed
}

# MAIN
set command [lindex $argv 0]
if {[catch {
    switch -- $command {
        run {
            if {$argc != 1} { error "usage: trim.tcl run" }
            run
        }
        tuning {
            if {$argc < 2 || $argc > 3} { error "usage: trim.tcl tuning RESPONSE \[TABLE\]" }
            set frequencies [resonances [lindex $argv 1]]
            set figures [tuning $frequencies]
            set codes [choose_codes $frequencies]
            if {$argc == 3} { write_resonances [lindex $argv 2] $frequencies }
            print_figures $figures
            print_codes $codes
        }
        noise {
            if {$argc < 3 || $argc > 4} { error "usage: trim.tcl noise RESPONSE NOISE \[TABLE\]" }
            set frequencies [resonances [lindex $argv 1]]
            set codes [choose_codes $frequencies]
            set figures [noise_figures [lindex $argv 2] $codes]
            if {$argc == 4} { write_noise_figures [lindex $argv 3] $frequencies $codes $figures }
            print_noise_figures $figures
        }
        default { error "usage: trim.tcl run | tuning RESPONSE \[TABLE\] | noise RESPONSE NOISE \[TABLE\]" }
    }
} message]} {
    puts stderr "Error: $message"
    exit 1
}
