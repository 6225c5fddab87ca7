file mkdir build/layout
cd build/layout
snap internal
cellname rename (UNNAMED) farna_core

# HELPERS
# Coordinates are in um and rounded to the 5 nm grid.
proc c {v} { return [format %.3fum [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [c [expr {min($x1, $x2)}]] [c [expr {min($y1, $y2)}]] [c [expr {max($x1, $x2)}]] [c [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind]
    box values [c [expr {$x - $half}]] [c [expr {$y - $half}]] [c [expr {$x + $half}]] [c [expr {$y + $half}]]
    sky130::${kind}_draw
}

# via array over a box; Magic cuts it into as many squares as fit
proc vias {kind x1 y1 x2 y2} {
    box values [c $x1] [c $y1] [c $x2] [c $y2]
    sky130::${kind}_draw
}

# two via2 cuts on a metal2 track under a metal3 strap, or three under a wide one
proc cuts {n x y} {
    set half [expr {$n == 3 ? 0.54 : 0.34}]
    vias via2 [expr {$x - $half}] [expr {$y - 0.14}] [expr {$x + $half}] [expr {$y + 0.14}]
}

# a drain track lifted to metal4 through two via2 and two via3 cuts
proc lift {x y} {
    vias via2 [expr {$x - 0.34}] [expr {$y - 0.14}] [expr {$x + 0.34}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.42}] [expr {$y - 0.18}] [expr {$x + 0.42}] [expr {$y + 0.18}]
    vias via3 [expr {$x - 0.36}] [expr {$y - 0.16}] [expr {$x + 0.36}] [expr {$y + 0.16}]
}

# vias from metal a up to metal b
proc stack {a b x y} {
    foreach kind [lrange {via1 via2 via3} [expr {$a - 1}] [expr {$b - 2}]] { via $kind $x $y }
    if {$a < 3 && $b > 3} { rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] }
}

proc pin {name layer x y} {
    rect $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    box values [c $x] [c $y] [c $x] [c $y]
    label $name FreeSans 0 0 0 0 c $layer
    port make
}

# name an inner net for probes
proc name {net layer x y} {
    box values [c $x] [c $y] [c $x] [c $y]
    label $net FreeSans 0 0 0 0 c $layer
}

# place a generated device centred on x y
set count 0
proc gen {device x y args} {
    global count
    set name i[incr count]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [c [expr {$x - ($x1 - $x0) / 400.0}]] [c [expr {$y - ($y1 - $y0) / 400.0}]]
    select clear
}

# MOS unit of w um fingers (2 unless given) with both gate ends strapped
# Below 0.26 um the generator contacts each gate at one end only, so a poly bar
# joins every gate end and the contacts on it.
proc mos {model x y nf l {w 2}} {
    gen $model $x $y w $w l $l nf $nf guard 0
    set pitch [expr {$l + 0.29}]
    set pad [expr {max(0.145, $l / 2.0 - 0.02)}]
    set g0 [expr {$x - ($nf - 1) * $pitch / 2.0}]
    set g1 [expr {$x + ($nf - 1) * $pitch / 2.0}]
    set h [expr {$w / 2.0}]
    foreach s {1 -1} {
        if {$l < 0.26} {
            rect poly [expr {$g0 - 0.165}] [expr {$y + $s * ($h + 0.11)}] [expr {$g1 + 0.165}] [expr {$y + $s * ($h + 0.44)}]
            rect li [expr {$g0 - 0.165}] [expr {$y + $s * ($h + 0.19)}] [expr {$g1 + 0.165}] [expr {$y + $s * ($h + 0.36)}]
        }
        rect m1 [expr {$g0 - $pad}] [expr {$y + $s * ($h + 0.205)}] [expr {$g1 + $pad}] [expr {$y + $s * ($h + 0.39)}]
    }
    return [list $x $y $nf $pitch $w]
}

proc strip {dev k} {
    lassign $dev x y nf pitch
    return [expr {$x + ($k - $nf / 2.0) * $pitch}]
}

proc edge {dev side} {
    lassign $dev x y nf pitch
    return [expr {$x + $side * ($nf * $pitch / 2.0 + 0.145)}]
}

# source or drain strips of one parity onto a metal2 track
proc sd {dev parity ty} {
    lassign $dev x y nf
    for {set k $parity} {$k <= $nf} {incr k 2} { via via1 [strip $dev $k] $ty }
}

# gate bar extended to xe, and an end strap there if tall
proc bar {dev xe {strap 1}} {
    lassign $dev x y nf pitch w
    set h [expr {$w / 2.0}]
    foreach s {1 -1} { rect m1 [expr {$x}] [expr {$y + $s * ($h + 0.205)}] $xe [expr {$y + $s * ($h + 0.39)}] }
    if {$strap} { rect m1 [expr {$xe - 0.1}] [expr {$y - $h - 0.39}] [expr {$xe + 0.1}] [expr {$y + $h + 0.39}] }
}

# both gate bars tied in the gap on one side
proc tie {dev side} { bar $dev [expr {[edge $dev $side] + $side * 0.4}] }

# dummy: every terminal shorted under metal1, then tied to xe
proc dummy {dev xe} {
    lassign $dev x y nf pitch w
    set h [expr {$w / 2.0 + 0.44}]
    rect m1 [expr {[strip $dev 0] - 0.115}] [expr {$y - $h}] [expr {[strip $dev $nf] + 0.115}] [expr {$y + $h}]
    rect m1 $x [expr {$y - 0.3}] $xe [expr {$y + 0.3}]
}

# a row of units centred on x0 with 0.8 um between diffusions
proc row {x0 y model l units {w 2}} {
    set total -0.8
    foreach nf $units { set total [expr {$total + $nf * ($l + 0.29) + 0.29 + 0.8}] }
    set x [expr {$x0 - $total / 2.0}]
    set devs {}
    foreach nf $units {
        set width [expr {$nf * ($l + 0.29) + 0.29}]
        lappend devs [mos $model [expr {$x + $width / 2.0}] $y $nf $l $w]
        set x [expr {$x + $width + 0.8}]
    }
    return $devs
}

proc track {x1 x2 ty} { rect m2 $x1 [expr {$ty - 0.225}] $x2 [expr {$ty + 0.225}] }

# gate stub from a bar at yb to a metal2 line at yl
proc stub {x yb yl} {
    rect m1 [expr {$x - 0.15}] $yb [expr {$x + 0.15}] $yl
    via via1 $x $yl
}

proc ring {x1 y1 x2 y2 type} {
    lassign [dict get {p {psd psc} n {nsd nsc}} $type] diff cont
    foreach {a b d e} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        rect $diff [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$d + 0.145}] [expr {$e + 0.145}]
        rect li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$d + 0.085}] [expr {$e + 0.085}]
        rect m1 [expr {$a - 0.17}] [expr {$b - 0.17}] [expr {$d + 0.17}] [expr {$e + 0.17}]
        if {$b == $e} {
            set box [list [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$d - 0.3}] [expr {$e + 0.085}]]
        } else {
            set box [list [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$d + 0.085}] [expr {$e - 0.3}]]
        }
        rect $cont {*}$box
        rect mcon {*}$box
    }
    if {$type eq "n"} { rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}] }
}

# DIMENSIONS
set xbus 55.5                                  ;# outn and outp buses
set nt_y {2.0 5.4 8.8 12.2 15.6}              ;# NMOS tail rows
set np_y {26.4 21.6}                           ;# NMOS pair rows
set rl_y 37.5                                  ;# load resistors
set pp_y {54.0 49.2}                           ;# PMOS pair rows
set pt_top 103.0                               ;# PMOS tail diode row; tail rows below it
set sn_x {-24 -8 8 24}                         ;# sn straps
set vss_x {-32 -16 0 16 32 44}                 ;# vss straps from the NMOS tail rows
set sp_x {-40 -24 -8 8 24 40}                  ;# sp straps
set vdd_x {-48 -32 -16 16 32 48}               ;# vdd straps from the PMOS tail rows
set x_stack 68.5                               ;# gate lines rise to the coupling caps
set x_caps 70.5                                ;# inner edge of the coupling caps
set dy 32.6                                    ;# the CMFB block sits this far above its first place
set cm_x -14.27                                ;# Miller cap, its right margin over mid
set cm_y [expr {88.7 + $dy}]
set cmfb_x 35.5
set cmfb_y [list [expr {91.6 + $dy}] [expr {81.1 + $dy}]]   ;# CMFB pair, CMFB tail

# NMOS TAIL
# Each row's source track is strapped to the vss bus at the foot by metal3 straps
# with two via2 cuts at every crossing. The diode and the monitor copy sit at the
# right end of the first row, on the same source track.
set ring_l -35.5
set ring_r 49.5
foreach y $nt_y {
    set dev [lindex [row 0 $y nfet_01v8 0.25 {125}] 0]
    sd $dev 0 [expr {$y + 0.575}]
    sd $dev 1 [expr {$y - 0.575}]
    track [edge $dev -1] [edge $dev 1] [expr {$y + 0.575}]
    track $ring_l $ring_r [expr {$y - 0.575}]
    foreach x [list $ring_l $ring_r] { via via1 $x [expr {$y - 0.575}] }
    set x_strap [expr {[edge $dev 1] + 0.6}]
    bar $dev -$x_strap 0
    bar $dev $x_strap 0
}
foreach s {-1 1} {
    rect m1 [expr {$s * $x_strap - 0.15}] [expr {[lindex $nt_y 0] - 1.39}] [expr {$s * $x_strap + 0.15}] [expr {[lindex $nt_y end] + 1.39}]
}
set y [lindex $nt_y 0]
set diode [mos nfet_01v8 38.0 $y 10 0.25]
set copy [mos nfet_01v8 45.03 $y 12 0.25]
foreach dev [list $diode $copy] {
    sd $dev 0 [expr {$y - 0.575}]
    sd $dev 1 [expr {$y + 0.575}]
    bar $dev $x_strap 0
}
track [expr {$x_strap - 0.2}] [edge $diode 1] [expr {$y + 0.575}]
via via1 $x_strap [expr {$y + 0.575}]
track [edge $copy -1] 52.0 [expr {$y + 0.575}]
pin imon metal2 52.0 [expr {$y + 0.575}]
ring $ring_l 0 $ring_r 17.6 p
set y [expr {[lindex $nt_y 0] + 1.7}]
via via1 -$x_strap $y
rect m2 -$x_strap [expr {$y - 0.2}] -38 [expr {$y + 0.2}]
pin nbias metal2 -38 $y

# vss straps and the vss pin, a 2 um metal3 bus under the tail
foreach x $vss_x {
    rect m3 [expr {$x - 0.4}] -1.8 [expr {$x + 0.4}] [expr {[lindex $nt_y 0] + 14.0}]
    foreach y $nt_y { cuts 2 $x [expr {$y - 0.575}] }
}
rect m3 -36.5 -1.8 50.5 0.2
box values [c 7.0] [c -0.8] [c 7.0] [c -0.8]
label vss FreeSans 0 0 0 0 c metal3
port make

# INPUT PAIRS
# Rows ABBA over BAAB, A driving outn; one gate line per device in the channel.
# Each unit's drain track rises to metal4 at two points, and a 1 um metal4 strap
# for each device and row carries its current to the output bus.
proc pair {rows model l nf ring_x ring_y1 ring_y2 ring_type lifts straps} {
    global xbus x_stack
    set y1 [lindex $rows 0]
    set y2 [lindex $rows 1]
    set line_a [expr {$y1 - 2.0}]
    set line_b [expr {$y2 + 2.0}]
    foreach y $rows kinds {{D A B B A D} {D B A A B D}} s {-1 1} {
        set devs [row 0 $y $model $l [list 2 $nf $nf $nf $nf 2]]
        set reach [dict create A {} B {}]
        foreach dev $devs kind $kinds {
            lassign $dev x
            if {$kind eq "D"} {
                dummy $dev [expr {$x < 0 ? -$ring_x : $ring_x}]
                continue
            }
            set ty [expr {$kind eq "A" ? $y + 0.725 : $y - 0.725}]
            sd $dev 0 $ty
            track [edge $dev -1] [edge $dev 1] $ty
            foreach offset $lifts {
                lift [expr {$x + $offset}] $ty
                dict lappend reach $kind [expr {$x + $offset}]
            }
            sd $dev 1 $y
            tie $dev -1
            set line [expr {$kind eq "A" ? $line_a : $line_b}]
            stub [expr {$x - $s * 2.0}] [expr {$y + $s * 1.3}] $line
        }
        set inner [expr {-[edge [lindex $devs 1] -1]}]
        track -$inner $inner $y
        foreach x $straps { cuts 3 $x $y }

        # metal4 straps: outn to the left bus above the row centre, outp to the right below it
        set far [expr {[tcl::mathfunc::max {*}[dict get $reach A]] + 0.5}]
        rect m4 [expr {-$xbus - 0.8}] [expr {$y + 0.3}] $far [expr {$y + 1.3}]
        vias via3 [expr {-$xbus - 0.7}] [expr {$y + 0.35}] [expr {-$xbus + 0.7}] [expr {$y + 1.25}]
        set far [expr {[tcl::mathfunc::min {*}[dict get $reach B]] - 0.5}]
        rect m4 $far [expr {$y - 1.3}] [expr {$xbus + 0.8}] [expr {$y - 0.3}]
        vias via3 [expr {$xbus - 0.7}] [expr {$y - 1.25}] [expr {$xbus + 0.7}] [expr {$y - 0.35}]
    }
    rect m2 -$x_stack [expr {$line_a - 0.2}] [expr {$inner - 2.3}] [expr {$line_a + 0.2}]
    rect m2 [expr {2.3 - $inner}] [expr {$line_b - 0.2}] $x_stack [expr {$line_b + 0.2}]
    ring -$ring_x $ring_y1 $ring_x $ring_y2 $ring_type
    return $inner
}

pair $np_y nfet_01v8 0.25 25 32.3 19.4 28.6 p {-4.5 4.5} $sn_x
set inner [pair $pp_y pfet_01v8_lvt 0.35 37 52.8 47.0 56.2 n {-7.0 7.0} $sp_x]
foreach y $pp_y {
    rect m2 -52.8 [expr {$y - 0.225}] [expr {-$inner}] [expr {$y + 0.225}]
    rect m2 $inner [expr {$y - 0.225}] 52.8 [expr {$y + 0.225}]
    foreach s {-1 1} { via via1 [expr {$s * 52.8}] $y }
}
foreach s {-1 1} { rect m3 [expr {$s * $xbus - 0.8}] [expr {[lindex $np_y 1] - 1.6}] [expr {$s * $xbus + 0.8}] [expr {[lindex $pp_y 0] + 1.6}] }
pin outn metal3 -$xbus $rl_y
pin outp metal3 $xbus $rl_y

# LOAD RESISTORS
# dummy, outp A1, outn B1, outn B2, outp A2, dummy: each side two segments in series
# whose centroid is the row's centre. B2 and A2 meet mid at the top.
set rl_half 2.705                              ;# contact centre from the segment's centre
set yt [expr {$rl_y + $rl_half}]
set yb [expr {$rl_y - $rl_half}]
foreach x {-10.875 -6.525 -2.175 2.175 6.525 10.875} { gen res_high_po_2p85 $x $rl_y l 3.41 guard 0 }
foreach s {-1 1} {
    set x [expr {$s * 10.875}]
    rect m1 [expr {$x - 1.405}] [expr {$rl_y - 3.725}] [expr {$x + 1.405}] [expr {$rl_y + 3.725}]
    rect m1 $x [expr {$rl_y - 0.3}] [expr {$s * 13.55}] [expr {$rl_y + 0.3}]
}

# B1 and B2 joined at the bottom, B1's top to outn over the other contacts
rect m1 -2.175 [expr {$yb - 0.3}] 2.175 [expr {$yb + 0.3}]
via via1 -2.175 $yt
rect m2 -2.375 $yt -1.975 [expr {$yt + 1.0}]
rect m2 -$xbus [expr {$yt + 0.6}] -1.975 [expr {$yt + 1.0}]
via via2 -$xbus [expr {$yt + 0.8}]

# A1 and A2 joined at the bottom on metal2, A1's top to outp on metal3 under the row
foreach x {-6.525 6.525} { via via1 $x $yb }
rect m2 -6.525 [expr {$yb - 0.2}] 6.525 [expr {$yb + 0.2}]
stack 1 3 -6.525 $yt
rect m3 -6.925 [expr {$yb - 1.7}] -6.125 $yt
rect m3 -6.925 [expr {$yb - 1.7}] $xbus [expr {$yb - 0.9}]

# mid on the tops of B2 and A2
rect m1 -0.4 [expr {$yt - 0.3}] 6.525 [expr {$yt + 0.3}]
stack 1 3 0 $yt
ring -13.55 [expr {$rl_y - 7.33}] 13.55 [expr {$rl_y + 7.33}] p

# PMOS TAIL
# twelve rows of 150 fingers, the diode alone in the top row at the right; an n-tap
# stripe between the sixth and seventh rows keeps every finger within 15 um of a tap (LU.3)
set nrows 12
set pt_y {}
for {set k 0} {$k <= $nrows} {incr k} { lappend pt_y [expr {$pt_top - 3.4 * $k - ($k > 6 ? 1.2 : 0)}] }
set tap_y [expr {([lindex $pt_y 6] + [lindex $pt_y 7]) / 2.0}]
set ring_x 53.0
foreach y [lrange $pt_y 1 end] {
    set dev [mos pfet_01v8_lvt 0 $y 150 0.35]
    sd $dev 0 [expr {$y + 0.575}]
    sd $dev 1 [expr {$y - 0.575}]
    track -$ring_x $ring_x [expr {$y + 0.575}]
    track [edge $dev -1] [edge $dev 1] [expr {$y - 0.575}]
    foreach s {-1 1} { via via1 [expr {$s * $ring_x}] [expr {$y + 0.575}] }
    set x_strap [expr {[edge $dev 1] + 0.6}]
    bar $dev -$x_strap 0
    bar $dev $x_strap 0
}
set y $pt_top
set diode [mos pfet_01v8_lvt [expr {$x_strap - 0.6 - 7.185}] $y 22 0.35]
sd $diode 0 [expr {$y + 0.575}]
sd $diode 1 [expr {$y - 0.575}]
track -$ring_x $ring_x [expr {$y + 0.575}]
foreach s {-1 1} { via via1 [expr {$s * $ring_x}] [expr {$y + 0.575}] }
track [edge $diode -1] $x_strap [expr {$y - 0.575}]
via via1 $x_strap [expr {$y - 0.575}]
bar $diode $x_strap 0
foreach s {-1 1} {
    set top [expr {$s > 0 ? $pt_top + 1.39 : [lindex $pt_y 1] + 1.39}]
    rect m1 [expr {$s * $x_strap - 0.15}] [expr {[lindex $pt_y end] - 1.39}] [expr {$s * $x_strap + 0.15}] $top
}
set ring_top [expr {$pt_top + 2.0}]
ring -$ring_x [expr {[lindex $pt_y end] - 2.0}] $ring_x $ring_top n

# the tap stripe's metal1 stops short of the pg straps and reaches vdd through the vdd straps
rect nsd [expr {-$ring_x - 0.145}] [expr {$tap_y - 0.145}] [expr {$ring_x + 0.145}] [expr {$tap_y + 0.145}]
rect li [expr {-$ring_x - 0.085}] [expr {$tap_y - 0.085}] [expr {$ring_x + 0.085}] [expr {$tap_y + 0.085}]
rect nsc [expr {-$ring_x + 0.3}] [expr {$tap_y - 0.085}] [expr {$ring_x - 0.3}] [expr {$tap_y + 0.085}]
set inside [expr {$x_strap - 0.55}]
rect mcon -$inside [expr {$tap_y - 0.085}] $inside [expr {$tap_y + 0.085}]
rect m1 [expr {-$inside - 0.1}] [expr {$tap_y - 0.17}] [expr {$inside + 0.1}] [expr {$tap_y + 0.17}]
foreach x {-32 -16 16 32} { stack 1 3 $x $tap_y }

# SOURCE STRAPS
# sn from the tail's drain tracks to the NMOS pair, sp from the PMOS pair to the tail's drains
foreach x $sn_x {
    rect m3 [expr {$x - 0.6}] [expr {[lindex $nt_y 0] + 0.2}] [expr {$x + 0.6}] [expr {[lindex $np_y 0] + 0.4}]
    foreach y $nt_y { cuts 2 $x [expr {$y + 0.575}] }
}
foreach x $sp_x {
    rect m3 [expr {$x - 0.6}] [expr {[lindex $pp_y 1] - 0.4}] [expr {$x + 0.6}] [expr {[lindex $pt_y 1] - 0.2}]
    foreach y [lrange $pt_y 1 end] { cuts 2 $x [expr {$y - 0.575}] }
}

# vdd straps to the vdd pin, a 2 um metal4 bus over the top of the tail
set bus_y1 [expr {$pt_top + 0.8}]
set bus_y2 [expr {$bus_y1 + 2.0}]
foreach x $vdd_x {
    rect m3 [expr {$x - 0.4}] [expr {[lindex $pt_y end] + 0.2}] [expr {$x + 0.4}] [expr {$bus_y2 - 0.1}]
    foreach y $pt_y { cuts 2 $x [expr {$y + 0.575}] }
    vias via3 [expr {$x - 0.36}] [expr {$bus_y1 + 0.1}] [expr {$x + 0.36}] [expr {$bus_y2 - 0.2}]
}
rect m4 -$ring_x $bus_y1 67.5 $bus_y2
box values [c -30.0] [c [expr {$bus_y1 + 1.0}]] [c -30.0] [c [expr {$bus_y1 + 1.0}]]
label vdd FreeSans 0 0 0 0 c metal4
port make

# CMFB
# pair in 8 um fingers, ABBA with dummies, and its tail below
lassign $cmfb_y y1 y2
set devs [row $cmfb_x $y1 nfet_01v8_lvt 1 {1 9 9 9 9 1} 8]
set cring_l [expr {$cmfb_x - 28.8}]
set cring_r [expr {$cmfb_x + 28.8}]
foreach dev $devs kind {D A B B A D} {
    lassign $dev x
    if {$kind eq "D"} {
        dummy $dev [expr {$x < $cmfb_x ? $cring_l : $cring_r}]
        continue
    }
    sd $dev 0 [expr {$kind eq "A" ? $y1 + 0.725 : $y1 - 0.725}]
    sd $dev 1 $y1
    tie $dev -1
    stub $x [expr {$y1 + 4.3}] [expr {$kind eq "A" ? $y1 + 5.0 : $y1 + 5.8}]
}
set left [edge [lindex $devs 1] -1]
set right [edge [lindex $devs 4] 1]
set x_pg [expr {$cring_l - 1.7}]
set x_vddc [expr {$cring_r + 1.0}]
track $x_pg $right [expr {$y1 + 0.725}]
track $left $x_vddc [expr {$y1 - 0.725}]
track $left $right $y1
rect m2 [expr {$cring_l - 4.7}] [expr {$y1 + 4.8}] $right [expr {$y1 + 5.2}]
rect m2 [expr {$cring_l - 4.7}] [expr {$y1 + 5.6}] $right [expr {$y1 + 6.0}]
pin vcm metal2 [expr {$cring_l - 4.7}] [expr {$y1 + 5.0}]
pin sense metal2 [expr {$cring_l - 4.7}] [expr {$y1 + 5.8}]
set dev [mos nfet_01v8 $cmfb_x $y2 18 0.5 8]
sd $dev 1 [expr {$y2 + 0.575}]
sd $dev 0 [expr {$y2 - 0.575}]
track [edge $dev -1] [edge $dev 1] [expr {$y2 + 0.575}]
track $cring_l $cring_r [expr {$y2 - 0.575}]
foreach s {-1 1} {
    tie $dev $s
    via via1 [expr {$cmfb_x + $s * 28.8}] [expr {$y2 - 0.575}]
    set x [expr {$cmfb_x + $s * 2.0}]
    rect m3 [expr {$x - 0.4}] [expr {$y2 + 0.2}] [expr {$x + 0.4}] [expr {$y1 + 0.4}]
    via via2 $x [expr {$y2 + 0.575}]
    via via2 $x $y1
}
set x [expr {[edge $dev 1] + 0.4}]
via via1 $x $y2
rect m2 $x [expr {$y2 - 0.2}] [expr {$x + 2.0}] [expr {$y2 + 0.2}]
via via2 [expr {$x + 2.0}] $y2
rect m3 [expr {$x + 2.0}] [expr {$y2 - 0.3}] [expr {$cring_r + 4.0}] [expr {$y2 + 0.3}]
pin ncmfb metal3 [expr {$cring_r + 4.0}] $y2
ring $cring_l [expr {$y2 - 5.6}] $cring_r [expr {$y1 + 6.8}] p

# vdd for the CMFB pair from the bus, outside the CMFB ring
rect m2 [expr {$x_vddc - 0.2}] [expr {$bus_y1 + 1.0}] [expr {$x_vddc + 0.2}] [expr {$y1 - 0.725}]
stack 2 4 $x_vddc [expr {$bus_y1 + 1.0}]

# pg: diode and tail gates, CMFB drain, Miller cap
set y_pg [expr {74.3 + $dy}]
via via1 $x_strap [expr {$pt_top + 1.25}]
rect m2 [expr {$x_strap - 0.2}] [expr {$pt_top + 1.1}] [expr {$x_strap + 0.2}] $y_pg
stack 2 4 $x_strap $y_pg
rect m2 [expr {$x_pg - 0.2}] $y_pg [expr {$x_pg + 0.2}] [expr {$y1 + 0.725}]
stack 2 4 $x_pg $y_pg
rect m4 [expr {$cm_x - 6}] [expr {$y_pg - 0.3}] $x_strap [expr {$y_pg + 0.3}]
rect m4 [expr {$cm_x - 6}] [expr {$y_pg - 0.3}] [expr {$cm_x + 6}] [expr {$y_pg + 1.5}]

# MILLER CAP
# mid narrows to enter the bottom plate through its wide margin (capm.11)
gen cap_mim_m3_1 $cm_x $cm_y w 27 l 27
rect m3 -0.4 $yt 0.4 [expr {73.5 + $dy}]
rect m3 -0.16 [expr {73.0 + $dy}] 0.16 [expr {75.2 + $dy}]
pin mid metal3 0 60.0

# GATE BIAS AND COUPLING CAPS
# one side for each input: bias resistors beside the pairs, MIM arrays outside
proc side {s line_n line_p} {
    global rl_y x_stack x_caps
    set xr [lmap k {0 1 2 3} {expr {$s * (59.0 + $k * 2.19)}}]
    foreach x $xr { gen res_high_po_0p69 $x $rl_y l 42 guard 0 }
    set top [expr {$rl_y + 22.0}]
    set bottom [expr {$rl_y - 22.0}]
    foreach k {0 3} {
        set x [lindex $xr $k]
        rect m1 [expr {$x - 0.295}] [expr {$rl_y - 23.05}] [expr {$x + 0.295}] [expr {$rl_y + 23.05}]
        rect m1 $x [expr {$rl_y - 0.3}] [expr {$s * ($k ? 67.1 : 57.5)}] [expr {$rl_y + 0.3}]
    }
    lassign [lrange $xr 1 2] xn xp
    via via1 $xn $bottom
    rect m2 [expr {$xn - 0.2}] $bottom [expr {$xn + 0.2}] $line_n
    via via1 $xp $top
    rect m2 [expr {$xp - 0.2}] $line_p [expr {$xp + 0.2}] $top
    stack 1 4 $xn $top
    stack 1 4 $xp $bottom
    ring [expr {min($s * 57.5, $s * 67.1)}] [expr {$rl_y - 24.4}] [expr {max($s * 57.5, $s * 67.1)}] [expr {$rl_y + 24.4}] p
    rect m1 [expr {$s > 0 ? 49.5 : -35.5}] 13.6 [expr {$s * 57.5}] 14.4

    # coupling caps: rows 0 and 1 feed the NMOS pair, rows 2 and 3 the PMOS pair
    # Plates are joined only in the wide right margin of each unit, because Magic
    # wants any other metal3 edge 1.34 um clear of the cap (capm.11).
    set xs [lmap k {0 1 2 3 4} {expr {$s * ($x_caps + 10.93 + $k * 21.86)}}]
    foreach r {0 1 2 3} {
        set y [expr {10.2 + 22.4 * $r}]
        foreach x $xs {
            gen cap_mim_m3_1 $x $y w 20 l 20
            if {$r < 3} { rect m3 [expr {$x + 10.61}] [expr {$y + 10.0}] [expr {$x + 10.93}] [expr {$y + 12.4}] }
            set rise [expr {$r % 2 ? -1 : 1}]
            rect m4 [expr {$x - 5}] $y [expr {$x + 5}] [expr {$y + $rise * 11.7}]
        }
    }
    foreach line [list $line_n $line_p] bus {21.4 66.2} {
        stack 2 4 [expr {$s * $x_stack}] $line
        rect m4 [expr {$s * ($x_stack + 0.5)}] $line [expr {$s * ($x_stack - 0.5)}] $bus
        rect m4 [expr {$s * ($x_stack + 0.5)}] [expr {$bus - 0.5}] [expr {[lindex $xs end] - $s * 5}] [expr {$bus + 0.5}]
    }
    set x [expr {$s < 0 ? -$x_caps : [lindex $xs end] + 10.93}]
    rect m3 $x 9.7 [expr {$x + 1.3}] 10.7
    return [expr {$x + 0.9}]
}
pin inp metal3 [side -1 24.4 52.0] 10.2
pin inn metal3 [side 1 23.6 51.2] 10.2
rect m4 -61.19 59.0 61.19 60.0
rect m4 -63.38 15.0 63.38 16.0
pin vbn metal4 0 59.5
pin vbp metal4 0 15.5

# INNER NETS
name sn metal3 -8.0 18.0
name sp metal3 -8.0 58.0
name cs metal2 $cmfb_x [lindex $cmfb_y 0]
name pg metal4 $cm_x [expr {$y_pg + 0.6}]
foreach net {gnp gpp} y [list [lindex $np_y 0] [lindex $pp_y 0]] { name $net metal2 -60.0 [expr {$y - 2.0}] }
foreach net {gnn gpn} y [list [lindex $np_y 1] [lindex $pp_y 1]] { name $net metal2 60.0 [expr {$y + 2.0}] }

# SUBSTRATE
# p rings joined on metal1; the CMFB ring reaches the right bias ring
foreach s {-1 1} {
    rect m1 [expr {$s * 29.5}] 17.6 [expr {$s * 30.5}] 19.4
    rect m1 [expr {$s * 7.0}] 28.6 [expr {$s * 8.0}] 30.17
}
rect m1 59.5 61.9 60.5 [expr {[lindex $cmfb_y 1] - 5.4}]

# SAVE
select top cell
writeall force
gds write farna_core.gds
quit -noprompt
