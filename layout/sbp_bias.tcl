# sbp_bias layout: beta-multiplier bias generator from the sky130A device generators, wired by hand.

namespace eval sbp_bias {
    variable dir build/layout
    # drawn about the row-b dummy's outer stripe, shifted so that the cell's box starts at 0 0
    variable ox 3.0
    variable oy 3.61

    # helpers
    proc at {x1 y1 x2 y2} {
        variable ox
        variable oy
        box values [expr {$x1 + $ox}]um [expr {$y1 + $oy}]um [expr {$x2 + $ox}]um [expr {$y2 + $oy}]um
    }
    proc r {layer x1 y1 x2 y2} {
        at $x1 $y1 $x2 $y2
        paint $layer
    }
    proc via {n x y} {
        set h [dict get {1 0.13 2 0.14 3 0.16} $n]
        at [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        sky130::via${n}_draw
    }
    # m1 on a source/drain column
    proc col {x y1 y2} {r m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2}
    # m2 track, 0.4 wide
    proc track {y x1 x2} {r m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]}
    # one generator cell per device shape, placed by its origin
    proc dev {name type x y orient args} {
        variable dir
        set cell sbp_bias_$name
        if {[lsearch -exact [cellname list allcells] $cell] < 0} {
            set p [dict merge [sky130::${type}_defaults] $args]
            cellname create $cell
            pushstack $cell
            sky130::${type}_draw $p
            property library sky130
            property gencell $type
            property parameters $p
            cellname filepath $cell $dir
            save
            popstack
        }
        variable ox
        variable oy
        getcell $cell $orient child 0 0 parent [expr {$x + $ox}]um [expr {$y + $oy}]um
    }
    # tap ring on its centre line, m1 over it (p: substrate, n: nwell)
    proc ring {kind x1 y1 x2 y2} {
        at $x1 $y1 $x2 $y2
        if {$kind eq "p"} {sky130::subconn_guard_draw} else {sky130::nwell_draw}
        foreach {a b c d} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
            r m1 [expr {$a - 0.15}] [expr {$b - 0.15}] [expr {$c + 0.15}] [expr {$d + 0.15}]
        }
        foreach y [list $y1 $y2] {r mcon [expr {$x1 + 0.5}] [expr {$y - 0.085}] [expr {$x2 - 0.5}] [expr {$y + 0.085}]}
        foreach x [list $x1 $x2] {r mcon [expr {$x - 0.085}] [expr {$y1 + 0.5}] [expr {$x + 0.085}] [expr {$y2 - 0.5}]}
    }
    proc pin {name layer x1 y1 x2 y2} {
        r $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make
    }

    proc build {} {
        variable dir
        set units_was [units]
        units internal
        file mkdir $dir
        load sbp_bias
        # a rebuild in the same Magic run starts from an empty cell
        select top cell
        select area
        delete
        set nf sky130_fd_pr__nfet_01v8

        # nmos array, per row: D | M2 x8 | M1 x2 | M2 x8 | D
        # The two rows' gate contacts face each other and share one nx bus.
        set p 4.29
        set groups {1 0 8 5.29 2 40.61 8 50.19 1 85.51}
        foreach y {0 5.0} c {{topc 1 botc 0} {topc 0 botc 1}} row {b a} {
            foreach {n x0} $groups {
                dev n${n}$row $nf [expr {$x0 + $n * $p / 2}] $y 0 w 4 l 4 nf $n guard 0 {*}$c
            }
        }
        # nx bus over both gate rows, M1 drains onto it
        r m1 5.455 2.005 84.345 2.995
        col 44.9 1.8 3.2
        # dummy gates onto their outer stripes
        foreach {x1 x2 xs} {-0.115 4.125 0 85.675 89.915 89.8} {
            r m1 $x1 2.005 $x2 2.995
            col $xs 1.8 3.2
        }
        # tracks per row: nr, vss, vbp (row b), mirrored in row a
        foreach {nr vss vbp} {-1.455 -0.155 1.145 6.455 5.155 3.855} {
            track $nr 5.1 91.95
            track $vss -1.63 91.43
            track $vbp 5.1 83.2
            foreach x0 {5.29 50.19} {
                for {set k 0} {$k <= 8} {incr k} {
                    via 1 [expr {$x0 + $k * $p}] [expr {$k % 2 ? $vbp : $nr}]
                }
            }
            foreach x {0 4.29 40.61 49.19 85.51 89.8 -1.5 91.3} {via 1 $x $vss}
            via 2 91.8 $nr
            via 2 83.0 $vbp
        }
        # vss and vbp ports from row b
        track -0.155 -3.0 -1.5
        track 1.145 -3.0 5.2
        # Rs pitch; the ring closes above its eighth segment
        set pr 1.17
        set yt [expr {8.845 + 7 * $pr + 1.545}]
        ring p -1.5 -3.4 91.3 $yt

        # Rs: eight segments in series, nr r1 ... r7 vss, heads joined left and right in turn
        dev rs sky130_fd_pr__res_high_po_0p69 44.9 [expr {8.845 + 3.5 * $pr}] 90 w 0.69 l 74 nx 8 guard 0
        for {set k 0} {$k < 7} {incr k} {
            set y [expr {8.845 + $k * $pr}]
            set x [expr {$k % 2 ? 82.3 : 6.3}]
            r m1 $x [expr {$y - 0.295}] [expr {$x + 1.2}] [expr {$y + $pr + 0.295}]
        }
        set y [expr {8.845 + 7 * $pr}]
        r m1 83.0 [expr {$y - 0.155}] 91.3 [expr {$y + 0.155}]
        via 1 82.9 8.845
        r m2 82.77 6.455 83.03 8.845
        # columns: nr joins the rows, vbp and nx rise to the pfet row
        r m3 91.6 -1.62 92.0 6.62
        via 1 83.3 2.5
        r m2 83.17 2.3 84.14 2.7
        via 2 84.0 2.5
        r m3 82.8 1.0 83.2 [expr {$yt + 3.85}]
        r m3 83.8 2.35 84.2 [expr {$yt + 4.45}]

        # pfet row: Mi1/Mpu | Me | Mst | Ms | M3/M4; nfets Mi2 | Mpd/Mr
        set x0 25.0
        set y0 [expr {$yt + 5.1}]
        set pf sky130_fd_pr__pfet_01v8
        set pl sky130_fd_pr__pfet_01v8_lvt
        set sm {w 0.42 guard 0 topc 1 botc 0}
        dev pd $pf [expr {$x0 + 0.79}] $y0 0 l 0.5 nf 2 {*}$sm
        dev pe $pf [expr {$x0 + 2.975}] $y0 0 l 0.5 nf 1 {*}$sm
        dev pc $pl [expr {$x0 + 6.515}] $y0 0 l 4 nf 1 {*}$sm
        dev pb $pl [expr {$x0 + 19.805}] $y0 0 l 20 nf 1 {*}$sm
        dev pa $pl [expr {$x0 + 43.53}] $y0 0 w 2 l 6 nf 2 guard 0 topc 1 botc 0
        dev ni $nf [expr {$x0 + 61.695}] $y0 0 l 0.5 nf 1 {*}$sm
        dev nq $nf [expr {$x0 + 63.88}] $y0 0 l 0.5 nf 2 {*}$sm
        ring n [expr {$x0 - 1.3}] [expr {$y0 - 3.4}] [expr {$x0 + 58.3}] [expr {$y0 + 2.4}]
        ring p [expr {$x0 + 60.0}] [expr {$y0 - 3.4}] [expr {$x0 + 66.0}] [expr {$y0 + 2.4}]
        r m1 [expr {$x0 + 62.85}] $yt [expr {$x0 + 63.15}] [expr {$y0 - 3.4}]

        # tracks under the row: nx, vbp, sa, enb; en above it
        set tnx [expr {$y0 - 0.8}]
        set tvbp [expr {$y0 - 1.4}]
        set tsa [expr {$y0 - 2.0}]
        set tenb [expr {$y0 - 2.6}]
        set ten [expr {$y0 + 1.9}]
        track $tnx [expr {$x0 + 8.5}] [expr {$x0 + 63.25}]
        track $tvbp [expr {$x0 - 0.15}] [expr {$x0 + 58.2}]
        track $tsa 14.5 [expr {$x0 + 64.8}]
        track $tenb [expr {$x0 + 1.45}] [expr {$x0 + 62.22}]
        track $ten -3.0 [expr {$x0 + 61.83}]
        via 2 83.0 $tvbp
        via 2 84.0 $tnx

        # sources to the rings: vdd (Mi1/Mpu, Me, Ms, M3/M4), vss (Mi2, Mpd/Mr)
        foreach dx {0.79 2.58 29.95 43.53 61.3 63.88} {
            col [expr {$x0 + $dx}] [expr {$y0 - 3.4}] [expr {$y0 - 0.3}]
        }
        # drains down to their tracks
        foreach {dx t} [list 0 $tvbp 1.58 $tenb 8.66 $tnx 9.66 $tsa 49.82 $tnx 62.09 $tenb 63.09 $tnx 64.67 $tsa] {
            col [expr {$x0 + $dx}] [expr {$t - 0.13}] [expr {$y0 - 0.3}]
            via 1 [expr {$x0 + $dx}] $t
        }
        # enb up to the gates of Me and Mpd/Mr, sa up to the gate of Mst
        foreach {xd xg xp yp} {1.58 2.08 2.9 0.35  9.66 9.16 8.0 0.35  62.09 62.59 63.5 0.33} {
            r m1 [expr {$x0 + min($xd, $xg) - 0.15}] [expr {$y0 - 0.75}] [expr {$x0 + max($xd, $xg) + 0.15}] [expr {$y0 - 0.45}]
            r m1 [expr {$x0 + $xg - 0.15}] [expr {$y0 - 0.75}] [expr {$x0 + $xg + 0.15}] [expr {$y0 + $yp + 0.115}]
            r m1 [expr {$x0 + min($xg, $xp) - 0.15}] [expr {$y0 + $yp - 0.115}] [expr {$x0 + max($xg, $xp)}] [expr {$y0 + $yp + 0.115}]
        }
        # sx: Me drain to Mst source
        r m1 [expr {$x0 + 3.37}] [expr {$y0 - 0.33}] [expr {$x0 + 4.37}] [expr {$y0 - 0.03}]
        # gate pads: Mi1/Mpu and Mpd/Mr fingers joined, en up to its track
        r m1 [expr {$x0 + 0.135}] [expr {$y0 + 0.235}] [expr {$x0 + 1.445}] [expr {$y0 + 0.465}]
        r m1 [expr {$x0 + 63.225}] [expr {$y0 + 0.215}] [expr {$x0 + 64.535}] [expr {$y0 + 0.445}]
        foreach {dx yp} {0.79 0.35 61.695 0.33} {
            via 1 [expr {$x0 + $dx}] [expr {$y0 + $yp}]
            r m2 [expr {$x0 + $dx - 0.13}] [expr {$y0 + $yp}] [expr {$x0 + $dx + 0.13}] [expr {$ten + 0.2}]
        }
        # vbp: M3/M4 gate bus, M3 drain onto it, on to the gate of Ms and down to its track
        r m1 [expr {$x0 + 28.6}] [expr {$y0 + 1.025}] [expr {$x0 + 57.15}] [expr {$y0 + 1.255}]
        col [expr {$x0 + 37.24}] [expr {$y0 + 0.7}] [expr {$y0 + 1.1}]
        r m1 [expr {$x0 + 28.6}] [expr {$y0 + 0.3}] [expr {$x0 + 28.9}] [expr {$y0 + 1.255}]
        r m1 [expr {$x0 + 56.85}] [expr {$tvbp - 0.13}] [expr {$x0 + 57.15}] [expr {$y0 + 1.255}]
        via 1 [expr {$x0 + 57.0}] $tvbp

        # Cs: bottom plate to vss, top plate to sa
        dev cs sky130_fd_pr__cap_mim_m3_1 6.5 [expr {$yt + 6.1}] 180 w 10 l 10
        r m4 11.5 [expr {$tsa - 0.25}] 14.25 [expr {$tsa + 0.25}]
        via 3 14.0 $tsa
        r m3 13.79 [expr {$tsa - 0.16}] 14.89 [expr {$tsa + 0.16}]
        via 2 14.7 $tsa
        r m3 1.8 [expr {$yt - 0.15}] 2.2 [expr {$yt + 1.0}]
        via 2 2.0 $yt
        r m2 1.86 [expr {$yt - 0.19}] 2.93 [expr {$yt + 0.19}]
        via 1 2.8 $yt

        # vdd from the nwell ring
        via 1 [expr {$x0 - 1.3}] [expr {$y0 + 0.9}]
        track [expr {$y0 + 0.9}] -3.0 [expr {$x0 - 1.17}]

        # ports on the west edge
        pin vbp metal2 -3.0 0.945 -2.6 1.345
        pin en metal2 -3.0 [expr {$ten - 0.2}] -2.6 [expr {$ten + 0.2}]
        pin vdd metal2 -3.0 [expr {$y0 + 0.7}] -2.6 [expr {$y0 + 1.1}]
        pin vss metal2 -3.0 -0.355 -2.6 0.045

        select top cell
        units {*}$units_was
        cellname filepath sbp_bias $dir
        save
    }
}

# build and save build/layout/sbp_bias.mag (paths from the repository root)
sbp_bias::build

# run alone as Magic's script: also the GDS
if {[file tail [lindex $argv end]] eq "sbp_bias.tcl"} {
    gds write $sbp_bias::dir/sbp_bias.gds
    quit -noprompt
}
