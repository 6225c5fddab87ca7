#!/usr/bin/env tclsh

source [file join [file dirname [info script]] command_bench.tcl]
source [file join [file dirname [info script]] tuning.tcl]

set code_count 128

# the band over which the step is judged, and the targets of the code choice
set band_low_hz 445e6
set band_high_hz 555e6
set targets_mhz {450 460 470 480 490 500 510 520 530 540 550}
set printed_targets_mhz {450 500 550}

# RESPONSE
# rows of frequency, magnitude and code, as trim_sweep.sp writes them; every code
# must be there with the same rising frequencies
proc read_response {path} {
    global code_count
    set response [read_rows $path]

    set grid {}
    for {set code 0} {$code < $code_count} {incr code} {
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
