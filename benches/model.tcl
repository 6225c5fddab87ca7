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

# NOISE FIT
# The receiver's noise at the tank is a voltage e and a current y e that it drives
# back into the tank, so a source Z across the tank reads e |1 + y Z|, where Z is
# the source in parallel with the receiver. e comes from a source of 0 ohm. Each
# other source puts y on a circle, and the circles of the 4 nH and 10 nH sources
# cross where y is; of the two crossings the one nearer the open tank's circle is
# taken. Nothing here uses the coil, against which the noise is compared.
set fit_hz 500e6
set fit_sources {four {1.0 4e-9} ten {1.0 10e-9}}

proc complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    if {$size == 0} { error "division by a zero impedance" }
    return [list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]]
}

proc complex_magnitude {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

proc parallel {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [complex_divide [complex_multiply $a $b] [list [expr {$ar + $br}] [expr {$ai + $bi}]]]
}

# the receiver across the tank from its parallel C and G
proc receiver_impedance {farad siemens hz} {
    return [complex_divide {1.0 0.0} [list $siemens [expr {2.0 * acos(-1) * $hz * $farad}]]]
}

# circle of y for a source of impedance Z (with the receiver) that reads ratio times e
proc noise_circle {impedance ratio} {
    lassign [complex_divide {-1.0 0.0} $impedance] x y
    return [list $x $y [expr {$ratio / [complex_magnitude $impedance]}]]
}

proc circle_miss {circle point} {
    lassign $circle x y radius
    lassign $point px py
    return [expr {abs(hypot($px - $x, $py - $y) - $radius)}]
}

# both crossings of two circles; circles that do not meet give their nearest points' middle twice
proc crossings {first second} {
    lassign $first x1 y1 r1
    lassign $second x2 y2 r2
    set distance [expr {hypot($x2 - $x1, $y2 - $y1)}]
    if {$distance == 0} { error "the noise circles are concentric" }
    set ux [expr {($x2 - $x1) / $distance}]
    set uy [expr {($y2 - $y1) / $distance}]
    set along [expr {($distance ** 2 + $r1 ** 2 - $r2 ** 2) / (2.0 * $distance)}]
    set across [expr {$r1 ** 2 - $along ** 2}]
    if {$across < 0} {
        if {$distance > $r1 + $r2} {
            set along [expr {($distance + $r1 - $r2) / 2.0}]
        } elseif {$r1 > $r2} {
            set along [expr {($r1 + $distance + $r2) / 2.0}]
        } else {
            set along [expr {-($r1 + $r2 - $distance) / 2.0}]
        }
        set across 0.0
    }
    set across [expr {sqrt($across)}]
    set mx [expr {$x1 + $along * $ux}]
    set my [expr {$y1 + $along * $uy}]
    return [list [list [expr {$mx - $across * $uy}] [expr {$my + $across * $ux}]] \
                 [list [expr {$mx + $across * $uy}] [expr {$my - $across * $ux}]]]
}

# e in nV/rtHz, and y as a conductance and a capacitance
proc noise_fit {figures} {
    global fit_hz fit_sources
    set zero [dict get $figures noise_zero_nv]
    if {$zero <= 0} { error "no receiver noise with a source of 0 ohm: $zero nV/rtHz" }
    set receiver [receiver_impedance [dict get $figures default_f] [dict get $figures default_s] $fit_hz]
    set circles {}
    dict for {name source} $fit_sources {
        lassign $source ohm henry
        set impedance [parallel [list $ohm [expr {2.0 * acos(-1) * $fit_hz * $henry}]] $receiver]
        lappend circles [noise_circle $impedance [expr {[dict get $figures noise_${name}_nv] / $zero}]]
    }
    set open [noise_circle $receiver [expr {[dict get $figures noise_open_nv] / $zero}]]
    lassign [crossings {*}$circles] first second
    set best [expr {[circle_miss $open $first] <= [circle_miss $open $second] ? $first : $second}]
    lassign $best conductance susceptance
    return [list $zero $conductance [expr {$susceptance / (2.0 * acos(-1) * $fit_hz)}]]
}

# PARAMETERS
# Channel 1 has seven bank bits and the tail monitor on atest. Channel 2 has eight
# bits, and its monitor copy is left open.
set bank_bits {1 7 2 8}

proc front_names {channel} {
    global bank_bits
    set names {coupling_1meg coupling_50meg coupling_500meg core_50meg core_500meg default_code default_f default_s
        tank_f tank_s short_ohm inject_f noise_zero_nv noise_four_nv noise_ten_nv noise_open_nv}
    if {$channel == 1} { lappend names monitor_ua }
    for {set bit 0} {$bit < [dict get $bank_bits $channel]} {incr bit} { lappend names bit${bit}_f bit${bit}_s }
    return $names
}

proc check_channel {channel} {
    global bank_bits
    if {![dict exists $bank_bits $channel]} { error "no channel $channel: 1 or 2" }
}

proc model_parameters {buffer_log front_log {temp_c 27} {channel 1}} {
    global dc_block_f cable_ohm bank_bits
    check_channel $channel
    set buffer [read_figures $buffer_log {follower_hp_1meg follower_hp_50meg follower_50ohm follower_100ohm}]
    set front [read_figures $front_log [front_names $channel]]

    dict with front {
        set coupling $coupling_500meg
        set input_hp [high_pass_corner 1e6 $coupling_1meg 50e6 $coupling_50meg]
        lassign [single_pole 50e6 $core_50meg 500e6 $core_500meg] core_gain core_pole
    }
    dict with buffer {
        set buffer_hp [high_pass_corner 1e6 $follower_hp_1meg 50e6 $follower_hp_50meg]
        lassign [thevenin $follower_50ohm $follower_100ohm] buffer_gain rout
    }
    set output_hp [expr {1.0 / (2.0 * acos(-1) * $dc_block_f * ($cable_ohm + $rout))}]
    lassign [noise_fit $front] noise_nv return_s return_f
    foreach name {tank_f short_ohm inject_f monitor_ua} {
        if {[dict exists $front $name] && [dict get $front $name] <= 0} {
            error "$front_log: $name is not positive: [dict get $front $name]"
        }
    }

    set parameters [dict create \
        TANK_COUPLING $coupling INPUT_HP_HZ $input_hp CORE_GAIN $core_gain CORE_POLE_HZ $core_pole \
        BUFFER_HP_HZ $buffer_hp BUFFER_GAIN $buffer_gain BUFFER_ROUT_OHM $rout OUTPUT_HP_HZ $output_hp \
        NOISE_NV $noise_nv RETURN_S $return_s RETURN_F $return_f \
        TANK_F [dict get $front tank_f] TANK_S [dict get $front tank_s]]
    for {set bit 0} {$bit < [dict get $bank_bits $channel]} {incr bit} {
        dict set parameters BIT${bit}_F [dict get $front bit${bit}_f]
        dict set parameters BIT${bit}_S [dict get $front bit${bit}_s]
    }
    dict set parameters SHORT_OHM [dict get $front short_ohm]
    dict set parameters INJECT_F [dict get $front inject_f]
    if {$channel == 1} { dict set parameters MONITOR_UA [dict get $front monitor_ua] }
    dict set parameters TEMP_C $temp_c
    dict set parameters CODE [expr {int(round([dict get $front default_code]))}]
    return $parameters
}

# the parameter list of farna_model as a macro, for every bench that builds the model;
# channel 2's macros end in 2
proc write_fit {path parameters {channel 1}} {
    check_channel $channel
    set suffix [expr {$channel == 1 ? "" : $channel}]
    set items {}
    dict for {name value} $parameters {
        if {$name ne "CODE"} { lappend items ".$name\([format %.10g $value]\)" }
    }
    set file [open $path w]
    puts $file "// Written by benches/model.tcl from the block runs at this corner"
    puts $file "`define FARNA_MODEL_FIT$suffix [join $items {, }]"
    puts $file "`define FARNA_MODEL_CODE$suffix [dict get $parameters CODE]"
    close $file
}

# COMPARISON
# The model's sweep prints "point HZ EMF_DB GAIN_DB" for each frequency, "probe HZ
# NOISE_NV LEAK_DB SHORTED_NV" at 450, 500 and 550 MHz, then "points N". Channel 2's
# adds "off OUT2_V OUT1_V", the peak of each output with en2 low and en1 high.
proc finite_fields {path line fields} {
    foreach field $fields {
        if {![string is double -strict $field] || [string match -nocase *nan* $field]
            || [string match -nocase *inf* $field]} {
            error "$path: garbled line: $line"
        }
    }
}

proc model_sweep {path} {
    global sweep_points
    if {![file readable $path]} { error "$path: no such log" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set points {}
    set probes {}
    set off {}
    set count -1
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            point {
                if {[llength $fields] != 4} { error "$path: garbled line: $line" }
                finite_fields $path $line [lrange $fields 1 end]
                dict set points [expr {round([lindex $fields 1] / 1e6)}] [lrange $fields 2 3]
            }
            probe {
                if {[llength $fields] != 5} { error "$path: garbled line: $line" }
                finite_fields $path $line [lrange $fields 1 end]
                dict set probes [expr {round([lindex $fields 1] / 1e6)}] [lrange $fields 2 4]
            }
            off {
                if {[llength $fields] != 3 || $off ne ""} { error "$path: garbled line: $line" }
                finite_fields $path $line [lrange $fields 1 end]
                set off [lrange $fields 1 2]
            }
            points {
                if {[llength $fields] != 2 || ![string is integer -strict [lindex $fields 1]]} {
                    error "$path: garbled line: $line"
                }
                set count [lindex $fields 1]
            }
        }
    }
    if {$count != $sweep_points || [dict size $points] != $sweep_points} {
        error "$path: [dict size $points] points of $sweep_points, count line $count"
    }
    foreach frequency {450 500 550} {
        if {![dict exists $points $frequency]} { error "$path: the sweep misses $frequency MHz" }
        if {![dict exists $probes $frequency]} { error "$path: no probe at $frequency MHz" }
    }
    return [list $points $probes $off]
}

proc decibels_apart {model chain} {
    if {$model <= 0 || $chain <= 0} { error "noise of $model and $chain nV/rtHz" }
    return [expr {abs(20.0 * log10($model / $chain))}]
}

# Channel 2's chain has no NOISE mode figures, and its sweep must hold the off line.
proc compare {sweep_log chain_log {channel 1}} {
    check_channel $channel
    set names [expr {$channel == 1 ? "chain_shorted_nv" : ""}]
    foreach frequency {450 500 550} {
        lappend names chain_gain${frequency}_db chain_emf${frequency}_db chain_noise${frequency}_nv
        if {$channel == 1} { lappend names chain_leak${frequency}_db }
    }
    set chain [read_figures $chain_log $names]
    lassign [model_sweep $sweep_log] points probes off

    set lowest {}
    dict for {frequency point} $points {
        set gain [lindex $point 1]
        if {$frequency >= 450 && $frequency <= 550 && ($lowest eq "" || $gain < $lowest)} { set lowest $gain }
    }
    set model500 [lindex [dict get $points 500] 1]
    set result [dict create model_gain500_db $model500 chain_gain500_db [dict get $chain chain_gain500_db] \
        gain_min_db $lowest gain_error_db [expr {abs($model500 - [dict get $chain chain_gain500_db])}]]

    set leak_error {}
    foreach frequency {450 500 550} {
        lassign [dict get $points $frequency] emf gain
        lassign [dict get $probes $frequency] noise leak shorted
        if {$frequency != 500} {
            dict set result gain_error_${frequency}_db [expr {abs($gain - [dict get $chain chain_gain${frequency}_db])}]
        }
        dict set result emf_error_${frequency}_db [expr {abs($emf - [dict get $chain chain_emf${frequency}_db])}]
        dict set result model_noise${frequency}_nv $noise
        dict set result noise_error_${frequency}_db [decibels_apart $noise [dict get $chain chain_noise${frequency}_nv]]
        if {$channel == 1} {
            set error [expr {abs($leak - [dict get $chain chain_leak${frequency}_db])}]
            if {$leak_error eq "" || $error > $leak_error} { set leak_error $error }
        }
    }
    if {$channel == 2} {
        if {$off eq ""} { error "$sweep_log: no line for channel 2 powered down" }
        lassign $off off_v on_v
        if {$on_v <= 0} { error "$sweep_log: channel 1 gave no output beside channel 2 powered down" }
        dict set result off_v $off_v
        return $result
    }
    dict set result leak_error_db $leak_error
    set shorted [lindex [dict get $probes 500] 2]
    dict set result model_shorted_nv $shorted
    dict set result shorted_error_db [decibels_apart $shorted [dict get $chain chain_shorted_nv]]
    return $result
}

# RUN
# Channel 2 is fitted and compared on farna_dual at its own reset code, and its
# figures are printed with the prefix channel2_.
proc run {} {
    global root env
    set folder [prepare_folder model {model_buffer.sp model_front.sp model_chain.sp model_front2.sp model_chain2.sp} \
        {farna_top farna_dual}]
    foreach block {buffer front chain front2 chain2} {
        set logs($block) [simulate $folder model_$block.sp]
    }
    set temp_c [expr {[info exists env(SIGNOFF_TEMP)] ? $env(SIGNOFF_TEMP) : 27}]
    set parameters [model_parameters $logs(buffer) $logs(front) $temp_c]
    set parameters2 [model_parameters $logs(buffer) $logs(front2) $temp_c 2]
    dict for {name value} $parameters { puts "[string tolower $name] = $value" }
    dict for {name value} $parameters2 { puts "channel2_[string tolower $name] = $value" }

    # MODEL SWEEPS
    write_fit model_fit.svh $parameters
    write_fit model_fit2.svh $parameters2 2
    set sources [list model_fit.svh model_fit2.svh [file join $root model farna_model.sv] \
        [file join $root model farna_dual_model.sv] [file join $root benches model_drive.sv]]
    exec iverilog -g2012 -o model_sweep.vvp -Pmodel_drive.CODE=[dict get $parameters CODE] {*}$sources >& iverilog.log
    exec iverilog -g2012 -o model_sweep2.vvp -Pmodel_drive.CHANNEL=2 -Pmodel_drive.CODE=[dict get $parameters2 CODE] \
        {*}$sources >& iverilog2.log
    exec vvp -n model_sweep.vvp > model_sweep.log 2>@1
    exec vvp -n model_sweep2.vvp > model_sweep2.log 2>@1

    dict for {name value} [compare [file join $folder model_sweep.log] $logs(chain)] {
        puts "$name = $value"
    }
    dict for {name value} [compare [file join $folder model_sweep2.log] $logs(chain2) 2] {
        puts "channel2_$name = $value"
    }
}

# Parameters alone, for a bench that builds the model at this corner
proc fit_run {path} {
    global env
    set folder [prepare_folder [file rootname [file tail $path]] {model_buffer.sp model_front.sp}]
    set buffer [simulate $folder model_buffer.sp]
    set front [simulate $folder model_front.sp]
    set temp_c [expr {[info exists env(SIGNOFF_TEMP)] ? $env(SIGNOFF_TEMP) : 27}]
    write_fit $path [model_parameters $buffer $front $temp_c]
}

# MAIN
set command [lindex $argv 0]
if {[catch {
    switch -- $command {
        run        { run }
        parameters { dict for {name value} [model_parameters {*}[lrange $argv 1 4]] { puts "[string tolower $name] = $value" } }
        fit-run    { fit_run [file normalize [lindex $argv 1]] }
        fit        {
            set channel [expr {[llength $argv] > 5 ? [lindex $argv 5] : 1}]
            write_fit [lindex $argv 4] [model_parameters {*}[lrange $argv 1 3] $channel] $channel
        }
        compare    { dict for {name value} [compare {*}[lrange $argv 1 3]] { puts "$name = $value" } }
        default    {
            error "usage: model.tcl run | parameters BUFFER FRONT \[TEMP \[CHANNEL\]\] | fit BUFFER FRONT TEMP FILE \[CHANNEL\] | fit-run FILE | compare SWEEP CHAIN \[CHANNEL\]"
        }
    }
} message]} {
    puts stderr "Error: $message"
    exit 1
}
