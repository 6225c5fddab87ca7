set root [file normalize [file join [file dirname [info script]] ..]]

# LOG READING
# a simulator error anywhere in a log voids it
proc check_log {path} {
    if {![file readable $path]} { error "$path: no such log" }
    set text [read [set channel [open $path]]]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [regexp -nocase {simulation(s)? (aborted|interrupted)} $line]} {
            error "$path: simulator error: [string trim $line]"
        }
    }
    return $text
}

# ngspice prints "name = value"; a name asked for must appear exactly once, as a finite number
proc read_figures {path names} {
    set text [check_log $path]
    set figures {}
    foreach name $names {
        set values [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $text]
        if {[llength $values] == 0} { error "$path: no line '$name = number'" }
        if {[llength $values] > 2} { error "$path: '$name' printed more than once" }
        set value [lindex $values 1]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$path: '$name' is not a finite number: $value"
        }
        dict set figures $name $value
    }
    return $figures
}

# RUN
# ngspice buffers its output but not its messages, so the two go to files of their
# own: a note such as "Starting dynamic gmin stepping" once split a printed figure.
proc simulate {folder deck} {
    set log [file rootname $deck].log
    set messages [file rootname $deck].err
    if {[catch {exec ngspice -b $deck > $log 2> $messages}]} {
        error "ngspice failed on $deck: see [file join $folder $log] and $messages"
    }
    check_log [file join $folder $messages]
    return [file join $folder $log]
}

# A folder under $SIGNOFF_DIR with signoff's header and netlist, the board parts,
# the decks and the own wiring of each level named (farna_top unless told); the
# caller works inside it.
proc prepare_folder {name decks {levels {farna_top}}} {
    global root env
    foreach variable {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($variable)]} { error "$variable is not set: run under signoff" }
    }
    set folder [file join $env(SIGNOFF_DIR) $name]
    file mkdir $folder
    file copy -force $env(SIGNOFF_HEADER) [file join $folder header.spice]
    file copy -force $env(SIGNOFF_NETLIST) [file join $folder cells.spice]
    file copy -force [file join $root benches board.inc] $folder
    foreach deck $decks {
        file copy -force [file join $root benches $deck] $folder
    }

    # each level without its includes, whose blocks come from signoff's netlist
    foreach level $levels {
        set text [read [set channel [open [file join $root spice $level.spice]]]]
        close $channel
        if {![regexp "(?w)^\\.subckt $level .*?^\\.ends $level" $text wiring]} {
            error "spice/$level.spice: no $level subcircuit"
        }
        set channel [open [file join $folder ${level}_wiring.spice] w]
        puts $channel $wiring
        close $channel
    }

    # the settings of signoff's own runs
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel

    cd $folder
    return $folder
}
