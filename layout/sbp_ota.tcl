# sbp_ota layout: two-stage Miller OTA from the sky130A device generators, wired by hand.

namespace eval sbp_ota {

# helpers: coordinates in um, each one an expression in the caller's scope
proc ev {args} {lmap v $args {uplevel 2 [list expr $v]}}
proc bx {x1 y1 x2 y2} {box values {*}[lmap v [ev $x1 $y1 $x2 $y2] {format %.3fum $v}]}
proc rect {layer x1 y1 x2 y2} {bx {*}[ev $x1 $y1 $x2 $y2]; paint $layer}
proc via {kind x1 y1 x2 y2} {bx {*}[ev $x1 $y1 $x2 $y2]; ::sky130::${kind}_draw}
proc ring {kind x1 y1 x2 y2} {bx {*}[ev $x1 $y1 $x2 $y2]; ::sky130::${kind}_draw}
proc pin {name layer x1 y1 x2 y2} {bx {*}[ev $x1 $y1 $x2 $y2]; label $name c $layer; port make}
proc place {cell x y {orient 0}} {lassign [ev $x $y] x y; bx $x $y $x $y; getcell $cell $orient child 0 0}

# device cells, placed by their centre. Gate contacts are drawn on li at both ends, so that
# the generator keeps the device centred; the mcon goes on the end that is wired.
proc devcell {name type args} {
    set cell sbp_ota_$name
    if {![cellname list exists $cell]} {
        set p [::sky130::sky130_fd_pr__${type}_defaults]
        if {[string match *fet* $type]} {set p [dict merge $p {guard 0 topc 1 botc 1 viagate 0}]}
        set p [dict merge $p $args]
        cellname create $cell
        pushstack $cell
        ::sky130::sky130_fd_pr__${type}_draw $p
        property library sky130
        property gencell sky130_fd_pr__$type
        property parameters $p
        popstack
    }
    return $cell
}
# dummy: gate tied on li to both of its contacts
proc dumcell {name type w l gtp} {
    set cell [devcell $name $type w $w l $l nf 1]
    pushstack $cell
    rect li -$l/2.0-0.23 $w/2.0-0.3 $l/2.0+0.23 $w/2.0
    rect li -0.7 $w/2.0-0.15 0.7 $w/2.0+$gtp-0.085
    popstack
    return $cell
}
# gate contact over a gate of length l
proc gcon {x y l} {
    lassign [ev $x $y $l] x y l
    via mcon $x-$l/2.0+0.08 $y-0.085 $x+$l/2.0-0.08 $y+0.085
}
# contact strip at x onto the m2 track y1..y2
proc drop {x y1 y2} {lassign [ev $x $y1 $y2] x y1 y2; via via1 $x-0.13 $y1+0.15 $x+0.13 $y2-0.15}
# contact strip at x, from y0, stretched to the track y1..y2 and dropped on it
proc ext {x y0 y1 y2} {
    lassign [ev $x $y0 $y1 $y2] x y0 y1 y2
    rect m1 $x-0.115 min($y0,$y1) $x+0.115 max($y0,$y2)
    drop $x $y1 $y2
}
# m2 track onto the m3 bus at x
proc up23 {x y1 y2} {lassign [ev $x $y1 $y2] x y1 y2; via via2 $x-0.4 $y1+0.1 $x+0.4 $y2-0.1}
# m1 strip onto the m3 bus at x
proc up13 {x y1 y2} {
    lassign [ev $x $y1 $y2] x y1 y2
    rect m2 $x-0.5 $y1 $x+0.5 $y2
    via via1 $x-0.45 $y1+0.1 $x-0.15 $y2-0.1
    via via2 $x+0.1 $y1+0.1 $x+0.4 $y2-0.1
}
# ring side at x onto the m2 track y1..y2
proc ringtie {x y1 y2} {
    lassign [ev $x $y1 $y2] x y1 y2
    via mcon $x-0.085 $y1+0.15 $x+0.085 $y2-0.15
    drop $x $y1 $y2
}
# tap line across a ring, drawn as the kit draws a ring side
proc tapline {ctype dtype x1 y x2} {
    lassign [ev $x1 $y $x2] x1 y x2
    rect li $x1 $y-0.085 $x2 $y+0.085
    rect $dtype $x1 $y-0.085 $x2 $y+0.085
    rect $ctype $x1+0.3 $y-0.085 $x2-0.3 $y+0.085
}
# tracks: name {y1 y2} pairs, offset by y
proc tracks {y pairs} {
    set t {}
    foreach {n ab} $pairs {lassign $ab a b; dict set t $n [list [expr {$y + $a}] [expr {$y + $b}]]}
    return $t
}

# tap column up a ring, drawn as the kit draws a ring side
proc tapcol {ctype dtype x y1 y2} {
    lassign [ev $x $y1 $y2] x y1 y2
    rect li $x-0.085 $y1 $x+0.085 $y2
    rect $dtype $x-0.085 $y1 $x+0.085 $y2
    rect $ctype $x-0.085 $y1+0.3 $x+0.085 $y2-0.3
}

# floorplan: PMOS row, input pair, NMOS mirror from top to bottom; m3 buses in a channel right
# of the pair; the mirror's tracks run east under it to the buses, the resistor risers and Cc;
# right of the channel, over those tracks, the small NMOS row and the degeneration resistors;
# Cc right of them (out is its m3 sheet)
variable x0 6.5                  ;# first pair contact
variable xa [expr {$x0 - 1.5}]   ;# mirror ring, left side
variable un 11.4                 ;# mirror finger pitch: 10.58 diffusion, tap column, 0.27 spacings
variable xg [expr {$xa + 21 * $un}]
variable yn 25.5                 ;# mirror row
variable yt [expr {$yn + 24.2}]  ;# mirror ring top, bottom of the right ring
variable y0 [expr {$yt + 14.8}]  ;# pair row 0
variable xl [expr {$x0 - 4}]     ;# inn, vdd and vss buses; inp 2 um left, on the edge
variable xr [expr {$x0 + 303.5}] ;# tail bus; n1 nm vgr nr enb en out every 2 um right
variable yp [expr {$y0 + 49}]    ;# PMOS row
variable xq 328.0                ;# right ring, left side
variable xk [expr {$xq + 96.4}]  ;# right ring, right side
variable ys [expr {$yt + 16.8}]  ;# small NMOS row
variable ya [expr {$ys + 11.5}]  ;# lowest resistor
variable xh [expr {$xq + 46}]    ;# resistor array; heads 31 um either side
variable rise [list s6r [expr {$xh - 39.5}] s6 [expr {$xh + 39}] s3 [expr {$xh + 41}] s4 [expr {$xh + 43}]]
variable ytop [expr {$yp + 5.5}]
variable yq [expr {$ytop - 1.3}] ;# right ring top
variable xn [expr {$xk + 1.6}]   ;# nz riser beside Cc
variable xm [expr {$xk + 18.1}]  ;# Cc array
variable ym 14.5

# input pair: 2 rows x 32 two-finger units, ABBA / BAAB, a dummy at each row end
# A = M1 (inp, n1), B = M2 (inn, nm); sources and dummies on tail
proc pair {} {
    variable x0; variable y0; variable xl; variable xr
    set pu [devcell pu pfet_01v8_lvt w 19.5 l 4 nf 2]
    set pd [dumcell pd pfet_01v8_lvt 19.5 4 0.32]
    set p 4.29
    set xg [expr {$x0 + 66 * $p + 1.5}]
    foreach r {0 1} {
        set y [expr {$y0 + 22 * $r}]
        for {set u 0} {$u < 32} {incr u} {
            set a [expr {($u % 4 == 0 || $u % 4 == 3) ^ $r}]
            set xd [expr {$x0 + (2 + 2 * $u) * $p}]
            place $pu $xd $y
            set yg [expr {$y + ($a ? 10.07 : -10.07)}]
            gcon $xd-$p/2 $yg 4
            gcon $xd+$p/2 $yg 4
            if {$a} {drop $xd $y+4 $y+7} else {drop $xd $y-7 $y-4}
        }
        place $pd $x0+0.5*$p $y
        place $pd $x0+65.5*$p $y
        for {set k 0} {$k <= 66} {incr k} {
            if {$k % 2 || $k == 0 || $k == 66} {drop $x0+$k*$p $y-1.5 $y+1.5}
        }
        # gate strips to the left buses
        rect m1 $xl-2.5 $y+9.955 $x0+65*$p $y+10.8
        rect m1 $xl-0.5 $y-10.8 $x0+65*$p $y-9.955
        up13 $xl-2 $y+9.955 $y+10.8
        up13 $xl $y-10.8 $y-9.955
        # tracks n1 tail nm
        rect m2 $x0-0.3 $y+4 $xr+2.5 $y+7
        rect m2 $x0-0.3 $y-1.5 $xr+0.5 $y+1.5
        rect m2 $x0-0.3 $y-7 $xr+4.5 $y-4
        up23 $xr+2 $y+4 $y+7
        up23 $xr $y-1.5 $y+1.5
        up23 $xr+4 $y-7 $y-4
        ringtie $xg $y-1.5 $y+1.5
    }
    # well ring on tail; a tap line between the rows keeps every pdiff within 15 um of a tap
    ring nwell $x0-1.5 $y0-12 $xg $y0+34
    tapline nsc nsd $x0-1.5 $y0+11 $xg
}

# PMOS row of W 2 L 6 units: dummy, M5 x 8, M5r | M7 | dummy | Mei, M7s
proc pmos {} {
    variable x0; variable xl; variable xr; variable yp
    set pp 6.29
    set uu [devcell ppu pfet_01v8_lvt w 2 l 6 nf 2]
    set u1 [devcell pp1 pfet_01v8_lvt w 2 l 6 nf 1]
    set ud [dumcell ppd pfet_01v8_lvt 2 6 0.32]
    set ue [devcell pei pfet_01v8 w 0.42 l 0.5 nf 1]
    set us [devcell p7s pfet_01v8 w 2 l 0.5 nf 4]
    set t [tracks $yp {vdd {-3.4 -2.4} tail {-4.9 -3.9} out {-6.4 -5.4} vgr {-7.9 -6.9}
                       enb {-9.4 -8.4} s7 {-10.9 -9.9}}]
    set x7 [expr {$x0 + 19 * $pp + 1}]
    set xd2 [expr {$x0 + 20.5 * $pp + 2}]
    set xe [expr {$x0 + 21 * $pp + 5}]
    set xs [expr {$xe + 4}]
    set xg [expr {$xs + 3.5}]
    # M5, M5r
    place $ud $x0+0.5*$pp $yp
    for {set u 0} {$u < 8} {incr u} {
        set xd [expr {$x0 + (2 + 2 * $u) * $pp}]
        place $uu $xd $yp
        gcon $xd-$pp/2 $yp+1.32 6
        gcon $xd+$pp/2 $yp+1.32 6
        ext $xd $yp-0.9 {*}[dict get $t tail]
    }
    place $u1 $x0+17.5*$pp $yp
    gcon $x0+17.5*$pp $yp+1.32 6
    ext $x0+18*$pp $yp-0.9 {*}[dict get $t vgr]
    for {set k 0} {$k < 18} {incr k} {
        if {$k % 2 || $k == 0} {ext $x0+$k*$pp $yp-0.9 {*}[dict get $t vdd]}
    }
    # M7, its sources on s7
    place $uu $x7 $yp
    gcon $x7-$pp/2 $yp+1.32 6
    gcon $x7+$pp/2 $yp+1.32 6
    ext $x7 $yp-0.9 {*}[dict get $t out]
    ext $x7-$pp $yp-0.9 {*}[dict get $t s7]
    ext $x7+$pp $yp-0.9 {*}[dict get $t s7]
    place $ud $xd2 $yp
    ext $xd2-$pp/2 $yp-0.9 {*}[dict get $t vdd]
    ext $xd2+$pp/2 $yp-0.9 {*}[dict get $t vdd]
    # Mei, M7s; gates up to en and enb above the row
    place $ue $xe $yp
    ext $xe-0.395 $yp-0.15 {*}[dict get $t vdd]
    ext $xe+0.395 $yp-0.15 {*}[dict get $t enb]
    gcon $xe $yp+0.53 0.5
    ext $xe $yp+0.45 $yp+2.3 $yp+3
    rect m2 $xe-0.5 $yp+2.3 $xr+12.5 $yp+3
    up23 $xr+12 $yp+2.3 $yp+3
    place $us $xs $yp
    foreach k {-2 0 2} {ext $xs+$k*0.79 $yp-0.9 {*}[dict get $t vdd]}
    foreach k {-1 1} {ext $xs+$k*0.79 $yp-0.9 {*}[dict get $t s7]}
    foreach k {-1.5 -0.5 0.5 1.5} {gcon $xs+$k*0.79 $yp+1.32 0.5}
    rect m1 $xs-1.5*0.79-0.25 $yp+1.205 $xs+1.5*0.79+0.25 $yp+1.435
    ext $xs $yp+1.32 $yp+3.4 $yp+4.1
    rect m2 $xs-0.5 $yp+3.4 $xr+10.5 $yp+4.1
    up23 $xr+10 $yp+3.4 $yp+4.1
    # vbp gate strip to the left edge
    rect m1 0 $yp+1.205 $x7+$pp-0.3 $yp+1.9
    rect m2 0 $yp+1.205 1.5 $yp+1.9
    via via1 0.2 $yp+1.3 1.3 $yp+1.8
    # tracks
    lassign [dict get $t vdd] a b
    rect m2 $xl-0.5 $a $xg+0.3 $b
    up23 $xl $a $b
    ringtie $x0-1.5 $a $b
    ringtie $xg $a $b
    lassign [dict get $t s7] a b
    rect m2 $x7-$pp-0.5 $a $xs+1.3 $b
    foreach {n x1 xb} [list tail $x0+2*$pp 0 out $x7 14 vgr $x0+18*$pp 6 enb $xe 10] {
        lassign [dict get $t $n] a b
        rect m2 [expr $x1]-0.5 $a $xr+$xb+0.5 $b
        up23 $xr+$xb $a $b
    }
    # well ring on vdd
    ring nwell $x0-1.5 $yp-12 $xg $yp+5
}

# NMOS mirror of single W 44 L 10 fingers, each in its own diffusion between tap columns: from
# the ring alone the middle of a 44 um finger is out of the 15 um latch-up reach.
# One row, mirror-symmetric about its D finger, a dummy at each end:
# A B A B A B A B C D C B A B A B A B A
# A = M3 (nm, s3), B = M4 (n1, s4), C = M6 (out, s6), D = M6r (nr, s6r)
proc nmos {} {
    variable xa; variable un; variable xg; variable xl; variable xr; variable yn; variable yt
    variable xq; variable ys; variable xm; variable rise
    set l 10
    set hd [expr {$l / 2.0 + 0.145}] ;# contact column from the finger centre
    set nu [devcell nu nfet_01v8_lvt w 44 l $l nf 1]
    set nd [dumcell nd nfet_01v8_lvt 44 $l 0.275]
    set xc [expr {$xm - 14.6}]
    set y $yn
    set t [tracks $y {nm {17.6 19.6} n1 {13.2 15.2} nr {8.8 10.8} out {4.4 6.4} s6r {0 2}
                      s6 {-4.4 -2.4} s3 {-8.8 -6.8} s4 {-13.2 -11.2} vss {-17.6 -15.6}}]
    for {set f 0} {$f < 19} {incr f} {
        set x [expr {$xa + ($f + 1.5) * $un}]
        set d [string index ABABABABCDCBABABABA $f]
        # drains to the left in the left half and D, to the right in the right half
        set s [expr {$f <= 9 ? -1 : 1}]
        lassign [dict get {A {nm s3} B {n1 s4} C {out s6} D {nr s6r}} $d] dn sn
        place $nu $x $y
        drop $x+$s*$hd {*}[dict get $t $dn]
        drop $x-$s*$hd {*}[dict get $t $sn]
        switch $d {
            A {
                gcon $x $y+22.275 $l
                rect m1 $x+$s*$hd-0.115 $y+21.9 $x+$s*$hd+0.115 $y+22.9
            }
            B {gcon $x $y+22.275 $l}
            C {
                gcon $x $y-22.275 $l
                rect m1 $x-0.25 $y-22.39 $x+0.25 [lindex [dict get $t n1] 1]
                drop $x {*}[dict get $t n1]
            }
            D {
                gcon $x $y-22.275 $l
                set xi [expr {$x + $s * ($hd - 0.245)}]
                set xo [expr {$x + $s * ($hd + 0.115)}]
                rect m1 min($xi,$xo) $y-22.39 max($xi,$xo) $y-22.16
                rect m1 $x+$s*$hd-0.115 $y-22.39 $x+$s*$hd+0.115 $y-21.9
            }
        }
    }
    foreach f {-1 19} {
        place $nd $xa+($f+1.5)*$un $y
        drop $xa+($f+1.5)*$un-$hd {*}[dict get $t vss]
    }
    # nm gate strip over the A and B fingers; A drains join it
    rect m1 $xa+1.5*$un-$hd-0.115 $y+22.16 $xa+19.5*$un+$hd+0.115 $y+22.9
    # tracks, each from its first contact east to its bus, riser or Cc
    set xd [expr {$xa + 10.5 * $un}]
    foreach {n x1 x2} [list nm $xa $xr+4.5 n1 $xa $xr+2.5 nr $xd-$hd-0.355 $xr+8.5 \
                           out $xd-$un-$hd-0.455 $xc+1 s6r $xd-$hd-0.355 [dict get $rise s6r]+0.5 \
                           s6 $xd-$un+$hd-0.345 [dict get $rise s6]+0.5 \
                           s3 $xa [dict get $rise s3]+0.5 s4 $xa [dict get $rise s4]+0.5 \
                           vss $xl-0.5 $xq+2.5] {
        lassign [dict get $t $n] a b
        rect m2 $x1 $a $x2 $b
    }
    foreach {n x} [list nm $xr+4 n1 $xr+2 nr $xr+8 out $xc out $xr+14 {*}$rise vss $xl vss $xq+2] {
        up23 $x {*}[dict get $t $n]
    }
    ringtie $xa {*}[dict get $t vss]
    ringtie $xg {*}[dict get $t vss]
    # vss riser to the small row's vss track, which ties the right ring
    rect m3 $xq+1.5 $y-17.6 $xq+2.5 $ys-9.9
    up23 $xq+2 $ys-10.9 $ys-9.9
    # substrate ring on vss; tap columns between the fingers
    set yb [expr {$yn - 24.2}]
    ring subconn_guard $xa $yb $xg $yt
    for {set k 1} {$k < 21} {incr k} {tapcol psc psd $xa+$k*$un $yb $yt}
}

# degeneration resistors: one array of 16 res_high_po w 0.69 l 60 bodies across the right ring,
# from the bottom: dummy, R6r a-d, R6 a-b, R3, R4, R6 c-d, R6r e-h, dummy. R3 and R4 sit at the
# centre and R6 and R6r are split about it, so that all four share one centroid.
# Heads: neighbours joined on m1 over the heads, long jumps on m1 beside them, leads on m2 over
# those to vss (m1 lines to the ring top) or to m3 risers down to the mirror's source tracks.
proc res {} {
    variable ya; variable yq; variable yn; variable xh; variable rise
    set l 60
    set rc [devcell rh res_high_po_0p69 w 0.69 l $l nx 16 guard 0]
    set pr 1.17                      ;# generator's pitch: 0.69 body, 0.48 space
    set hw 0.295                     ;# head's m1, half width
    set hl [expr {$xh - $l / 2.0 - 1}]
    set hr [expr {$xh + $l / 2.0 + 1}]
    place $rc $xh $ya+7.5*$pr 90
    set yr {}
    for {set j 0} {$j < 16} {incr j} {lappend yr [expr {$ya + $j * $pr}]}
    # neighbours
    foreach {h j} {l 2 l 5 l 9 l 12 r 1 r 3 r 11 r 13} {
        set x [expr {$h eq "l" ? $hl : $hr}]
        rect m1 $x-1.05 [lindex $yr $j]-$hw $x+1.05 [lindex $yr $j+1]+$hw
    }
    # long jumps: R6r d to e on the left, R6 b to c on the right
    foreach {x xe j1 j2} [list $hl-2.8 $hl 4 11 $hr+2.8 $hr 6 9] {
        set x [expr $x]
        rect m1 $x-0.25 [lindex $yr $j1]-0.3 $x+0.25 [lindex $yr $j2]+0.3
        foreach j [list $j1 $j2] {rect m1 min($x,$xe) [lindex $yr $j]-0.3 max($x,$xe) [lindex $yr $j]+0.3}
    }
    # vss lines to the ring top; heads on vss
    foreach {x xe direct jumped} [list $hl-5.3 $hl {0 14 15} {7 8} $hr+5.3 $hr {0 10 15} {}] {
        set x [expr $x]
        rect m1 $x-0.25 [lindex $yr 0]-0.3 $x+0.25 $yq
        via mcon $x-0.085 $yq-0.085 $x+0.085 $yq+0.085
        foreach j $direct {rect m1 min($x,$xe) [lindex $yr $j]-0.3 max($x,$xe) [lindex $yr $j]+0.3}
        foreach j $jumped {
            set y [lindex $yr $j]
            via via1 $xe-0.4 $y-0.3 $xe+0.4 $y+0.3
            rect m2 min($x,$xe)-0.2 $y-0.35 max($x,$xe)+0.2 $y+0.35
            via via1 $x-0.13 $y-0.3 $x+0.13 $y+0.3
        }
    }
    # leads: s6r (R6r a) on the left, s6 (R6 a), s3 (R3), s4 (R4) on the right, each on a riser
    # down to its mirror track
    foreach {n xe j yb} [list s6r $hl 1 0 s6 $hr 5 -4.4 s3 $hr 7 -8.8 s4 $hr 8 -13.2] {
        set x [dict get $rise $n]
        set y [lindex $yr $j]
        via via1 $xe-0.4 $y-0.3 $xe+0.4 $y+0.3
        rect m2 min($x,$xe)-0.5 $y-0.35 max($x,$xe)+0.5 $y+0.35
        via via2 $x-0.4 $y-0.3 $x+0.4 $y+0.3
        rect m3 $x-0.5 $yn+$yb $x+0.5 $y+0.35
    }
}

# small NMOS row: Rz, Rd, Mcl | Mcl2 (one shared source), Men;
# gates up to tracks above the row, diffusions down to tracks below, west to the channel
proc small {} {
    variable xr; variable ys; variable xq; variable xk; variable xn
    set pz 4.29
    set cz [devcell rz nfet_01v8_lvt w 6 l 4 nf 6]
    set cd [devcell rd nfet_01v8_lvt w 6 l 4 nf 5]
    set cc [devcell cl nfet_01v8 w 0.42 l 1 nf 2]
    set ce [devcell en nfet_01v8 w 0.42 l 0.5 nf 1]
    set t [tracks $ys {n1 {-3.4 -2.4} nz {-4.9 -3.9} nr {-6.4 -5.4} enb {-7.9 -6.9} nm {-9.4 -8.4}
                       vss {-10.9 -9.9} vgr {4.3 5.1} enbg {5.6 6.4} eng {6.9 7.7}}]
    set xz [expr {$xq + 22}]
    set xd [expr {$xz + 30}]
    set xc [expr {$xz + 50}]
    set xe [expr {$xz + 58}]
    # Rz: n1 nz n1 ..., gates vgr
    place $cz $xz $ys
    for {set k 0} {$k <= 6} {incr k} {
        ext $xz+($k-3)*$pz $ys-2.9 {*}[dict get $t [expr {$k % 2 ? "nz" : "n1"}]]
    }
    for {set j 0} {$j < 6} {incr j} {gcon $xz+($j-2.5)*$pz $ys+3.275 2}
    # Rd: vgr nr vgr ..., drains up to its gate strip
    place $cd $xd $ys
    for {set k 0} {$k <= 5} {incr k} {
        set x [expr {$xd + ($k - 2.5) * $pz}]
        if {$k % 2} {ext $x $ys-2.9 {*}[dict get $t nr]} else {rect m1 $x-0.115 $ys+2.9 $x+0.115 $ys+3.3}
    }
    for {set j 0} {$j < 5} {incr j} {gcon $xd+($j-2)*$pz $ys+3.275 2}
    rect m1 $xz-2.5*$pz-1 $ys+3.16 $xd+2*$pz+1 $ys+3.9
    ext $xd+2*$pz $ys+3.5 {*}[dict get $t vgr]
    # Mcl | Mcl2: n1 vss nm, gates enb
    place $cc $xc $ys
    ext $xc-1.29 $ys-0.15 {*}[dict get $t n1]
    ext $xc $ys-0.15 {*}[dict get $t vss]
    ext $xc+1.29 $ys-0.15 {*}[dict get $t nm]
    gcon $xc-0.645 $ys+0.485 1
    gcon $xc+0.645 $ys+0.485 1
    rect m1 $xc-1.125 $ys+0.37 $xc+1.125 $ys+0.6
    ext $xc $ys+0.4 {*}[dict get $t enbg]
    # Men: enb vss, gate en
    place $ce $xe $ys
    ext $xe-0.395 $ys-0.15 {*}[dict get $t enb]
    ext $xe+0.395 $ys-0.15 {*}[dict get $t vss]
    gcon $xe $ys+0.485 0.5
    ext $xe $ys+0.4 {*}[dict get $t eng]
    # tracks west to the channel; nz east to Cc
    foreach {n x2 xb} [list n1 $xc-1.29 2 nr $xd+2.5*$pz 8 enb $xe-0.395 10 nm $xc+1.29 4 \
                           vgr $xd+2*$pz 6 enbg $xc 10 eng $xe 12] {
        lassign [dict get $t $n] a b
        rect m2 $xr+$xb-0.5 $a [expr $x2]+0.5 $b
        up23 $xr+$xb $a $b
    }
    lassign [dict get $t nz] a b
    rect m2 $xz-2*$pz-0.5 $a $xn+0.5 $b
    up23 $xn $a $b
    lassign [dict get $t vss] a b
    rect m2 $xq-0.3 $a $xk+0.3 $b
    ringtie $xq $a $b
    ringtie $xk $a $b
}

# Cc: 14 MIM units of 25 x 25 um, 3 columns x 5 rows less the bottom right one;
# bottom plates (out) on one m3 sheet, top plates (nz) joined on m4 above the array
proc mim {} {
    variable xm; variable ym; variable xn; variable ys
    set cm [devcell cc cap_mim_m3_1 w 25 l 25]
    set xe [expr {$xm + 56 + 13.43}]
    set yc [expr {$ym + 106.4 + 14.5}]
    rect m3 $xm-15.3 $ym-12.7 $xe $ym+106.4+12.7
    for {set c 0} {$c < 3} {incr c} {
        set x [expr {$xm + 28 * $c}]
        for {set r [expr {$c == 2}]} {$r < 5} {incr r} {
            set y [expr {$ym + 26.6 * $r}]
            place $cm $x $y
            rect m4 $x-4 $y+12.3 $x+2 $y+[expr {$r == 4 ? 15.3 : 14.3}]
        }
    }
    rect m4 $xn-0.5 $yc-0.5 $xm+58 $yc+0.5
    via via3 $xn-0.3 $yc-0.4 $xn+0.3 $yc+0.4
    rect m3 $xn-0.5 $ys-4.9 $xn+0.5 $yc+0.5
    return $xe
}

# right ring: substrate ring on vss about the small row and the resistors, its bottom side
# level with the mirror ring's top; a tap line above the small row
proc right {} {
    variable xq; variable yt; variable xk; variable yq; variable ys
    ring subconn_guard $xq $yt $xk $yq
    tapline psc psd $xq $ys+9 $xk
}

proc build {} {
    variable xl; variable xr; variable y0; variable yp; variable ys; variable yn
    variable ytop
    set prev [cellname list self]
    cellname create sbp_ota
    load sbp_ota
    pair
    pmos
    nmos
    res
    small
    right
    set xe [mim]
    # channel buses
    foreach {n dx y1 y2} [list tail 0 $y0-1.5 $yp-3.9  n1 2 $yn+13.2 $y0+29  nm 4 $yn+17.6 $y0+18 \
                              vgr 6 $ys+4.3 $yp-6.9  nr 8 $yn+8.8 $ys-5.4  enb 10 $ys-7.9 $yp+4.1 \
                              en 12 0 $yp+3  out 14 $yn+4.4 $yp-5.4] {
        rect m3 $xr+$dx-0.5 [expr $y1] $xr+$dx+0.5 [expr $y2]
    }
    # left buses: inp inn, vdd, vss
    rect m3 $xl-2.5 $y0-10.8 $xl-1.5 $y0+32.8
    rect m3 $xl-0.5 $y0-10.8 $xl+0.5 $y0+12.045
    rect m2 0 $y0-10.8 $xl $y0-9.955
    rect m3 $xl-0.5 $yp-3.4 $xl+0.5 $ytop
    rect m3 $xl-0.5 0 $xl+0.5 $yn-15.6
    # ports at the edges
    pin inp metal3 0 $y0 1 $y0+1
    pin inn metal2 0 $y0-10.8 0.5 $y0-9.955
    pin out metal3 $xe-1 $y0 $xe $y0+1
    pin vbp metal2 0 $yp+1.205 0.5 $yp+1.9
    pin en metal3 $xr+11.5 0 $xr+12.5 1
    pin vdd metal3 $xl-0.5 $ytop-1 $xl+0.5 $ytop
    pin vss metal3 $xl-0.5 0 $xl+0.5 1
    # save with its device cells
    file mkdir build/layout
    set cells [lsearch -all -inline [cellname list allcells] sbp_ota*]
    foreach c $cells {cellname filepath $c build/layout}
    writeall force {*}$cells
    if {$prev ne "" && $prev ne "(UNNAMED)" && $prev ne "sbp_ota"} {load $prev}
}

}

# build once; run alone, also write the GDS
if {![cellname list exists sbp_ota]} {sbp_ota::build}
if {[file tail [lindex $argv end]] eq [file tail [info script]]} {
    load sbp_ota
    gds write build/layout/sbp_ota.gds
    quit -noprompt
}
