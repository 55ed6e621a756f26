# sbp_ota layout: two-stage Miller OTA from the sky130A device generators, wired by hand.

namespace eval sbp_ota {

# helpers: coordinates in um, each one an expression in the caller's scope
proc ev {args} {lmap v $args {uplevel 2 [list expr $v]}}
proc bx {x1 y1 x2 y2} {box values {*}[lmap v [ev $x1 $y1 $x2 $y2] {format %.3fum $v}]}
proc rect {layer x1 y1 x2 y2} {bx {*}[ev $x1 $y1 $x2 $y2]; paint $layer}
proc via {kind x1 y1 x2 y2} {bx {*}[ev $x1 $y1 $x2 $y2]; ::sky130::${kind}_draw}
proc ring {kind x1 y1 x2 y2} {bx {*}[ev $x1 $y1 $x2 $y2]; ::sky130::${kind}_draw}
proc pin {name layer x1 y1 x2 y2} {bx {*}[ev $x1 $y1 $x2 $y2]; label $name c $layer; port make}
proc place {cell x y} {lassign [ev $x $y] x y; bx $x $y $x $y; getcell $cell child 0 0}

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

# floorplan: PMOS row, input pair, NMOS mirror, small NMOS row from top to bottom; m3 buses
# in a channel right of them (out is the Cc sheet), Cc right of the channel
variable x0 6.5                  ;# first pair contact
variable y0 87.0                 ;# pair row 0
variable xl [expr {$x0 - 4}]     ;# inn, vdd and vss buses; inp 2 um left, on the edge
variable xr [expr {$x0 + 303.5}] ;# tail bus; n1 nm vgr nr enb en nz every 2 um right
variable yp [expr {$y0 + 49}]    ;# PMOS row
variable yn1 [expr {$y0 - 28}]   ;# NMOS rows
variable yn0 [expr {$yn1 - 26.5}]
variable ys [expr {$yn0 - 19}]   ;# small NMOS row
variable xm [expr {$xr + 30}]    ;# Cc array
variable ym 14.5
variable ytop [expr {$yp + 5.5}]

# input pair: 2 rows x 64 two-finger units, ABBA / BAAB, a dummy at each row end
# A = M1 (inp, n1), B = M2 (inn, nm); sources and dummies on tail
proc pair {} {
    variable x0; variable y0; variable xl; variable xr
    set pu [devcell pu pfet_01v8_lvt w 19.5 l 2 nf 2]
    set pd [dumcell pd pfet_01v8_lvt 19.5 2 0.32]
    set p 2.29
    set xg [expr {$x0 + 130 * $p + 1.5}]
    foreach r {0 1} {
        set y [expr {$y0 + 22 * $r}]
        for {set u 0} {$u < 64} {incr u} {
            set a [expr {($u % 4 == 0 || $u % 4 == 3) ^ $r}]
            set xd [expr {$x0 + (2 + 2 * $u) * $p}]
            place $pu $xd $y
            set yg [expr {$y + ($a ? 10.07 : -10.07)}]
            gcon $xd-$p/2 $yg 2
            gcon $xd+$p/2 $yg 2
            if {$a} {drop $xd $y+4 $y+7} else {drop $xd $y-7 $y-4}
        }
        place $pd $x0+0.5*$p $y
        place $pd $x0+129.5*$p $y
        for {set k 0} {$k <= 130} {incr k} {
            if {$k % 2 || $k == 0 || $k == 130} {drop $x0+$k*$p $y-1.5 $y+1.5}
        }
        # gate strips to the left buses
        rect m1 $xl-2.5 $y+9.955 $x0+129*$p $y+10.8
        rect m1 $xl-0.5 $y-10.8 $x0+129*$p $y-9.955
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

# PMOS row of W 2 L 6 units: dummy, M5 x 10, M5r | M7 | dummy | Mei, M7s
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
    set x7 [expr {$x0 + 23 * $pp + 1}]
    set xd2 [expr {$x0 + 24.5 * $pp + 2}]
    set xe [expr {$x0 + 25 * $pp + 5}]
    set xs [expr {$xe + 4}]
    set xg [expr {$xs + 3.5}]
    # M5, M5r
    place $ud $x0+0.5*$pp $yp
    for {set u 0} {$u < 10} {incr u} {
        set xd [expr {$x0 + (2 + 2 * $u) * $pp}]
        place $uu $xd $yp
        gcon $xd-$pp/2 $yp+1.32 6
        gcon $xd+$pp/2 $yp+1.32 6
        ext $xd $yp-0.9 {*}[dict get $t tail]
    }
    place $u1 $x0+21.5*$pp $yp
    gcon $x0+21.5*$pp $yp+1.32 6
    ext $x0+22*$pp $yp-0.9 {*}[dict get $t vgr]
    for {set k 0} {$k < 22} {incr k} {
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
    foreach {n x1 xb} [list tail $x0+2*$pp 0 out $x7 16 vgr $x0+22*$pp 6 enb $xe 10] {
        lassign [dict get $t $n] a b
        rect m2 [expr $x1]-0.5 $a $xr+$xb+0.5 $b
        up23 $xr+$xb $a $b
    }
    # well ring on vdd
    ring nwell $x0-1.5 $yp-12 $xg $yp+5
}

# NMOS mirror of W 22 L 20 units, a dummy at each row end:
# row 1 = M3 M4 M3 M4 M3 M6, row 0 = M4 M3 M4 M3 M4 M6r (one finger)
proc nmos {} {
    variable x0; variable xl; variable xr; variable yn0; variable yn1
    set pn 20.29
    set nu [devcell nu nfet_01v8 w 22 l 20 nf 2]
    set n1 [devcell n1 nfet_01v8 w 22 l 20 nf 1]
    set nd [dumcell nd nfet_01v8 22 20 0.275]
    set xg [expr {$x0 + 14 * $pn + 1.5}]
    foreach y [list $yn1 $yn0] pat {{A B A B A C} {B A B A B}} {
        set u 0
        foreach d $pat {
            set xd [expr {$x0 + (2 + 2 * $u) * $pn}]
            place $nu $xd $y
            set yg [expr {$d eq "C" ? $y - 11.275 : $y + 11.275}]
            gcon $xd-$pn/2 $yg 20
            gcon $xd+$pn/2 $yg 20
            switch $d {
                A {drop $xd $y+3.5 $y+6.5}
                B {drop $xd $y+7.5 $y+10}
                C {drop $xd $y-6.5 $y-3.5}
            }
            incr u
        }
        place $nd $x0+0.5*$pn $y
        for {set k 1} {$k <= 2 * $u + 1} {incr k 2} {drop $x0+$k*$pn $y-1.5 $y+1.5}
        drop $x0 $y-1.5 $y+1.5
        # nm gate strip
        rect m1 $x0+$pn $y+11.16 $xr+4.5 $y+11.9
        up13 $xr+4 $y+11.16 $y+11.9
        # tracks nm n1 vss
        rect m2 $x0+$pn $y+3.5 $xr+4.5 $y+6.5
        rect m2 $x0+$pn $y+7.5 $xr+2.5 $y+10
        rect m2 $xl-0.5 $y-1.5 $xg+0.3 $y+1.5
        up23 $xr+4 $y+3.5 $y+6.5
        up23 $xr+2 $y+7.5 $y+10
        up23 $xl $y-1.5 $y+1.5
        ringtie $x0-1.5 $y-1.5 $y+1.5
        ringtie $xg $y-1.5 $y+1.5
    }
    # row 1 end: dummy; M6 gate strip to n1, drain track to out
    place $nd $x0+13.5*$pn $yn1
    drop $x0+14*$pn $yn1-1.5 $yn1+1.5
    rect m1 $x0+11*$pn+0.3 $yn1-11.9 $xr+2.5 $yn1-11.16
    up13 $xr+2 $yn1-11.9 $yn1-11.16
    rect m2 $x0+12*$pn-0.5 $yn1-6.5 $xr+16.5 $yn1-3.5
    up23 $xr+16 $yn1-6.5 $yn1-3.5
    # row 0 end: M6r, gate on drain; a dummy past a diffusion break
    place $n1 $x0+11.5*$pn $yn0
    gcon $x0+11.5*$pn $yn0-11.275 20
    rect m1 $x0+12*$pn-1 $yn0-11.39 $x0+12*$pn+0.115 $yn0-10.9
    drop $x0+12*$pn $yn0-6.5 $yn0-3.5
    rect m2 $x0+12*$pn-0.5 $yn0-6.5 $xr+8.5 $yn0-3.5
    up23 $xr+8 $yn0-6.5 $yn0-3.5
    set xd2 [expr {$x0 + 12.5 * $pn + 1}]
    place $nd $xd2 $yn0
    drop $xd2-$pn/2 $yn0-1.5 $yn0+1.5
    drop $xd2+$pn/2 $yn0-1.5 $yn0+1.5
}

# small NMOS row: Rz, Rd, Mcl | Mcl2 (one shared source), Men;
# gates up to tracks above the row, diffusions down to tracks below
proc small {} {
    variable x0; variable xl; variable xr; variable ys; variable yn0; variable yn1
    set pz 4.29
    set cz [devcell rz nfet_01v8_lvt w 6 l 4 nf 6]
    set cd [devcell rd nfet_01v8_lvt w 6 l 4 nf 5]
    set cc [devcell cl nfet_01v8 w 0.42 l 1 nf 2]
    set ce [devcell en nfet_01v8 w 0.42 l 0.5 nf 1]
    set t [tracks $ys {n1 {-3.4 -2.4} nz {-4.9 -3.9} nr {-6.4 -5.4} enb {-7.9 -6.9} nm {-9.4 -8.4}
                       vss {-10.9 -9.9} vgr {4.3 5.1} enbg {5.6 6.4} eng {6.9 7.7}}]
    set xz [expr {$x0 + 200}]
    set xd [expr {$x0 + 230}]
    set xc [expr {$x0 + 250}]
    set xe [expr {$x0 + 258}]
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
    # tracks
    foreach {n x1 xb} [list n1 $xz-3*$pz 2 nz $xz-2*$pz 14 nr $xd-1.5*$pz 8 enb $xe-0.395 10 \
                           nm $xc+1.29 4 vgr $xd+2*$pz 6 enbg $xc 10 eng $xe 12] {
        lassign [dict get $t $n] a b
        rect m2 [expr $x1]-0.5 $a $xr+$xb+0.5 $b
        up23 $xr+$xb $a $b
    }
    set xg [expr {$x0 + 14 * 20.29 + 1.5}]
    lassign [dict get $t vss] a b
    rect m2 $xl-0.5 $a $xg+0.3 $b
    up23 $xl $a $b
    ringtie $x0-1.5 $a $b
    ringtie $xg $a $b
    # substrate ring on vss around all nfets; tap lines between the rows (latch-up distance)
    ring subconn_guard $x0-1.5 $ys-12.2 $xg $yn1+13.2
    tapline psc psd $x0-1.5 $yn0+13.25 $xg
    tapline psc psd $x0-1.5 $ys+6.4 $xg
}

# Cc: 14 MIM units of 25 x 25 um, 3 columns x 5 rows less the top right one;
# bottom plates (out) on one m3 sheet, top plates (nz) joined on m4, out below the array
proc mim {} {
    variable xr; variable xm; variable ym
    set cm [devcell cc cap_mim_m3_1 w 25 l 25]
    set xe [expr {$xm + 56 + 13.43}]
    rect m3 $xr+15.5 $ym-12.7 $xe $ym+106.4+12.7
    for {set c 0} {$c < 3} {incr c} {
        set x [expr {$xm + 28 * $c}]
        for {set r 0} {$r < 5 - ($c == 2)} {incr r} {
            set y [expr {$ym + 26.6 * $r}]
            place $cm $x $y
            if {$r == 0} {rect m4 $x-4 $y-13 $x+2 $y-12.3}
            if {$r < 4 - ($c == 2)} {rect m4 $x-4 $y+12.3 $x+2 $y+14.3}
        }
    }
    rect m4 $xr+13.5 $ym-14 $xm+58 $ym-13
    via via3 $xr+13.7 $ym-13.9 $xr+14.3 $ym-13.1
    return $xe
}

proc build {} {
    variable xl; variable xr; variable y0; variable yp; variable ys; variable yn0; variable yn1
    variable ytop
    set prev [cellname list self]
    cellname create sbp_ota
    load sbp_ota
    pair
    pmos
    nmos
    small
    set xe [mim]
    # right channel buses
    foreach {n dx y1 y2} [list tail 0 $y0-1.5 $yp-3.9  n1 2 $ys-3.4 $y0+29  nm 4 $ys-9.4 $y0+18 \
                              vgr 6 $ys+2.3 $yp-6.9  nr 8 $ys-6.4 $yn0-3.5  enb 10 $ys-7.9 $yp+4.1 \
                              en 12 0 $yp+3  nz 14 0.5 $ys-3.9] {
        rect m3 $xr+$dx-0.5 [expr $y1] $xr+$dx+0.5 [expr $y2]
    }
    # left buses: inp inn, vdd, vss
    rect m3 $xl-2.5 $y0-10.8 $xl-1.5 $y0+32.8
    rect m3 $xl-0.5 $y0-10.8 $xl+0.5 $y0+12.045
    rect m2 0 $y0-10.8 $xl $y0-9.955
    rect m3 $xl-0.5 $yp-3.4 $xl+0.5 $ytop
    rect m3 $xl-0.5 0 $xl+0.5 $yn1+1.5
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
