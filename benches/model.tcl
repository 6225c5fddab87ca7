#!/usr/bin/env tclsh

source [file join [file dirname [info script]] command_bench.tcl]

# Board values of farna_load, which sets the output high-pass with the followers
set dc_block_f 10e-9
set cable_ohm 50.0

set sweep_points 21

# FITS
# first-order high pass through two magnitudes: the corner frequency
proc high_pass_corner {f1 gain1 f2 gain2} {
    set numerator [expr {$gain2 ** 2 - $gain1 ** 2}]
    set denominator [expr {($gain1 / $f1) ** 2 - ($gain2 / $f2) ** 2}]
    if {$gain1 <= 0 || $gain2 <= 0 || $f2 <= $f1 || $numerator <= 0 || $denominator <= 0} {
        error "no high-pass corner: gain $gain1 at $f1 Hz, $gain2 at $f2 Hz"
    }
    return [expr {sqrt($numerator / $denominator)}]
}

# single pole through two magnitudes: mid-band gain and pole frequency
proc single_pole {f1 gain1 f2 gain2} {
    set numerator [expr {$gain2 ** 2 * $f2 ** 2 - $gain1 ** 2 * $f1 ** 2}]
    set denominator [expr {$gain1 ** 2 - $gain2 ** 2}]
    if {$gain1 <= 0 || $gain2 <= 0 || $f2 <= $f1 || $denominator <= 0 || $numerator <= 0} {
        error "no single pole: gain $gain1 at $f1 Hz, $gain2 at $f2 Hz"
    }
    set pole [expr {sqrt($numerator / $denominator)}]
    return [list [expr {$gain2 * sqrt(1.0 + ($f2 / $pole) ** 2)}] $pole]
}

# Thevenin source from the gains into 50 and 100 ohm: open-circuit gain and output resistance
proc thevenin {gain_50 gain_100} {
    set ratio [expr {double($gain_100) / $gain_50}]
    if {$gain_50 <= 0 || $ratio <= 1.0 || $ratio >= 2.0} {
        error "no Thevenin source: gain $gain_50 into 50 ohm, $gain_100 into 100 ohm"
    }
    set resistance [expr {100.0 * ($ratio - 1.0) / (2.0 - $ratio)}]
    return [list [expr {$gain_50 * (50.0 + $resistance) / 50.0}] $resistance]
}

# PARAMETERS
proc model_parameters {core_log buffer_log front_log} {
    global dc_block_f cable_ohm
    set core [read_figures $core_log {coupling_1meg coupling_50meg coupling_500meg core_50meg core_500meg}]
    set buffer [read_figures $buffer_log {follower_hp_1meg follower_hp_50meg follower_50ohm follower_100ohm}]
    set front [read_figures $front_log {noise_nv short_residual tone_gain}]

    dict with core {
        set coupling $coupling_500meg
        set input_hp [high_pass_corner 1e6 $coupling_1meg 50e6 $coupling_50meg]
        lassign [single_pole 50e6 $core_50meg 500e6 $core_500meg] core_gain core_pole
    }
    dict with buffer {
        set buffer_hp [high_pass_corner 1e6 $follower_hp_1meg 50e6 $follower_hp_50meg]
        lassign [thevenin $follower_50ohm $follower_100ohm] buffer_gain rout
    }
    set output_hp [expr {1.0 / (2.0 * acos(-1) * $dc_block_f * ($cable_ohm + $rout))}]

    return [dict create \
        TANK_COUPLING $coupling INPUT_HP_HZ $input_hp CORE_GAIN $core_gain CORE_POLE_HZ $core_pole \
        BUFFER_HP_HZ $buffer_hp BUFFER_GAIN $buffer_gain BUFFER_ROUT_OHM $rout OUTPUT_HP_HZ $output_hp \
        NOISE_NV [dict get $front noise_nv] TONE_GAIN [dict get $front tone_gain] \
        SHORT_RESIDUAL [dict get $front short_residual]]
}

# COMPARISON
# the model's sweep prints "point HZ DB" for each frequency, then "points N"
proc model_gains {path} {
    global sweep_points
    if {![file readable $path]} { error "$path: no such log" }
    set gains {}
    set count -1
    foreach line [split [read [set channel [open $path]]] \n] {
        if {[regexp {^point\s+(\S+)\s+(\S+)\s*$} $line -> frequency gain]} {
            if {![string is double -strict $frequency] || ![string is double -strict $gain]
                || [string match -nocase *nan* $gain] || [string match -nocase *inf* $gain]} {
                close $channel
                error "$path: garbled point: $line"
            }
            dict set gains [expr {round($frequency / 1e6)}] $gain
        } elseif {[regexp {^points\s+(\d+)\s*$} $line -> count]} {
        } elseif {[regexp {^point} $line]} {
            close $channel
            error "$path: garbled point: $line"
        }
    }
    close $channel
    if {$count != $sweep_points || [dict size $gains] != $sweep_points} {
        error "$path: [dict size $gains] points of $sweep_points, count line $count"
    }
    if {![dict exists $gains 500] || ![dict exists $gains 450] || ![dict exists $gains 550]} {
        error "$path: the sweep misses 450, 500 or 550 MHz"
    }
    return $gains
}

proc compare {sweep_log chain_log} {
    set gains [model_gains $sweep_log]
    set chain [dict get [read_figures $chain_log chain_gain500_db] chain_gain500_db]
    set model [dict get $gains 500]
    set lowest {}
    dict for {frequency gain} $gains {
        if {$frequency >= 450 && $frequency <= 550 && ($lowest eq "" || $gain < $lowest)} { set lowest $gain }
    }
    return [dict create model_gain500_db $model chain_gain500_db $chain \
        gain_min_db $lowest gain_error_db [expr {abs($model - $chain)}]]
}

# RUN
proc run {} {
    global root
    set folder [prepare_folder model {model_core.sp model_buffer.sp model_front.sp model_chain.sp}]
    foreach block {core buffer front chain} {
        set logs($block) [simulate $folder model_$block.sp]
    }
    set parameters [model_parameters $logs(core) $logs(buffer) $logs(front)]

    # MODEL SWEEP
    set options {}
    dict for {name value} $parameters {
        puts "[string tolower $name] = $value"
        lappend options -P model_drive.$name=$value
    }
    set channel [open parameters.txt w]
    dict for {name value} $parameters { puts $channel $name=$value }
    close $channel
    exec iverilog -g2012 -o model_sweep.vvp {*}$options \
        [file join $root model farna_model.sv] [file join $root benches model_drive.sv] >& iverilog.log
    exec vvp -n model_sweep.vvp > model_sweep.log 2>@1

    dict for {name value} [compare [file join $folder model_sweep.log] $logs(chain)] {
        puts "$name = $value"
    }
}

# MAIN
set command [lindex $argv 0]
if {[catch {
    switch -- $command {
        run        { run }
        parameters { dict for {name value} [model_parameters {*}[lrange $argv 1 3]] { puts "[string tolower $name] = $value" } }
        compare    { dict for {name value} [compare {*}[lrange $argv 1 2]] { puts "$name = $value" } }
        default    { error "usage: model.tcl run | parameters CORE BUFFER FRONT | compare SWEEP CHAIN" }
    }
} message]} {
    puts stderr "Error: $message"
    exit 1
}
