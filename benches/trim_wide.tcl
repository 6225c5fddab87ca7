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

# RUN
# Both coils are simulated before anything is printed, so a failure prints no figure.
proc run {} {
    global coils
    set folder [prepare_folder trim_wide {trim_wide_sweep.sp trim_wide_noise.sp} {farna_dual}]
    set results {}
    dict for {coil values} $coils {
        lassign $values inductance quality
        foreach name [list trim_wide_response.txt trim_wide_noise.txt trim_wide_codes.inc \
                trim_wide_response_$coil.txt trim_wide_noise_$coil.txt] {
            file delete $name
        }
        set channel [open trim_wide_coil.inc w]
        puts $channel ".param coil_ltotal = $inductance\n.param coil_qtotal = $quality"
        close $channel

        # RESONANCE OF EVERY CODE
        check_log [simulate $folder trim_wide_sweep.sp]
        file rename -force trim_wide_sweep.log trim_wide_sweep_$coil.log
        if {[file exists trim_wide_response.txt]} {
            file rename -force trim_wide_response.txt trim_wide_response_$coil.txt
        }
        set frequencies [resonances trim_wide_response_$coil.txt]
        set codes [choose_codes $frequencies]
        write_resonances trim_wide_resonance_$coil.txt $frequencies

        # NOISE AT THE CHOSEN CODES
        set channel [open trim_wide_codes.inc w]
        dict for {target code} $codes { puts $channel ".csparam code_$target = $code" }
        close $channel
        check_log [simulate $folder trim_wide_noise.sp]
        file rename -force trim_wide_noise.log trim_wide_noise_$coil.log
        if {[file exists trim_wide_noise.txt]} {
            file rename -force trim_wide_noise.txt trim_wide_noise_$coil.txt
        }
        set figures [noise_figures trim_wide_noise_$coil.txt $codes]
        write_noise_figures trim_wide_noise_figure_$coil.txt $frequencies $codes $figures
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
        default { error "usage: trim_wide.tcl run | tuning COIL RESPONSE \[TABLE\] | noise COIL RESPONSE NOISE \[TABLE\]" }
    }
} message]} {
    puts stderr "Error: $message"
    exit 1
}
