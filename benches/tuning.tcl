proc finite {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *nan* $value]
        && ![string match -nocase *inf* $value]}]
}

# FILES
proc read_lines {path missing} {
    if {![file readable $path]} { error "$path: $missing" }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# RESPONSE ROWS
# rows of frequency, magnitude and code, as the sweep decks write them, by code;
# every code must be there
proc read_rows {path} {
    global code_count
    set lines [read_lines $path "no such response table"]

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
    for {set code 0} {$code < $code_count} {incr code} {
        if {![dict exists $response $code]} { error "$path: code $code missing" }
    }
    return $response
}

# RESONANCE
# Peak as the zero of the derivative: differences at the midpoints of the grid,
# interpolated linearly between the last rising one and the first falling one
proc peak {points} {
    set top 0
    for {set index 1} {$index < [llength $points]} {incr index} {
        if {[lindex $points $index 1] > [lindex $points $top 1]} { set top $index }
    }
    if {$top == 0 || $top == [llength $points] - 1} {
        error "peak at the edge of the points, [lindex $points $top 0] Hz"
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
