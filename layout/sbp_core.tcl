# sbp_core layout: the OTA and the bias (mirrored, west of the OTA) joined by hand in metal 2 to 4.

source layout/sbp_ota.tcl
source layout/sbp_bias.tcl

namespace eval sbp_core {

proc bx {x1 y1 x2 y2} {box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum [expr $v]}]}
proc rect {layer x1 y1 x2 y2} {bx $x1 $y1 $x2 $y2; paint $layer}
proc via {kind x1 y1 x2 y2} {bx $x1 $y1 $x2 $y2; ::sky130::${kind}_draw}
proc pin {name layer x1 y1 x2 y2} {bx $x1 $y1 $x2 $y2; label $name c $layer; port make}

# floorplan: OTA at the origin (511.93 x 136.2 um); bias mirrored, its port edge at xb, bottom at yb
variable xb -12.0
variable yb 77.5

proc build {} {
    variable xb; variable yb
    cellname create sbp_core
    load sbp_core
    bx 0 0 0 0
    getcell sbp_ota child 0 0
    bx $xb $yb $xb $yb
    getcell sbp_bias h child 0 0

    # bias ports (m2 squares at x xb-0.4..xb), y from the bias cell
    set pvbp [expr {$yb + 4.755}]
    set pen  [expr {$yb + 29.19}]
    set pvdd [expr {$yb + 28.19}]
    set pvss [expr {$yb + 3.455}]

    # vbp: m3 column at x -5 up to the OTA's vbp pin (m2, y 114.705..115.4 at x 0)
    rect m2 $xb-0.4 $pvbp-0.2 -4.5 $pvbp+0.2
    via via2 -5.5 $pvbp-0.4 -4.5 $pvbp+0.4
    rect m3 -5.5 $pvbp-0.4 -4.5 115.4
    via via2 -5.5 114.705 -4.5 115.4
    rect m2 -5.5 114.705 0.5 115.4

    # vdd: m3 column at x -7.5, then east at y 118..119 onto the OTA's vdd pin (m3, x 2..3)
    rect m2 $xb-0.4 $pvdd-0.2 -7.0 $pvdd+0.2
    via via2 -8.0 $pvdd-0.4 -7.0 $pvdd+0.4
    rect m3 -8.0 $pvdd-0.4 -7.0 119.0
    rect m3 -8.0 118.0 3.0 119.0

    # vss: m3 column at x -9.5 down below the OTA, then east and up onto its vss pin (x 2..3)
    rect m2 $xb-0.4 $pvss-0.2 -9.0 $pvss+0.2
    via via2 -10.0 $pvss-0.4 -9.0 $pvss+0.4
    rect m3 -10.0 -4.0 -9.0 $pvss+0.4
    rect m3 -10.0 -4.0 3.0 -3.0
    rect m3 2.0 -4.0 3.0 1.0

    # en: m3 column at x -11 up to the core's top edge
    rect m2 $xb-0.4 $pen-0.2 -10.5 $pen+0.2
    via via2 -11.5 $pen-0.4 -10.5 $pen+0.4
    rect m3 -11.5 $pen-0.4 -10.5 136.2

    # inputs from the west edge: inp on m4 onto the OTA's inp bus (m3, x 0..1), inn on m2
    rect m4 -107.0 64.5 1.0 65.5
    via via3 0.0 64.5 1.0 65.5
    rect m2 -107.0 53.7 0.5 54.545

    # run: the OTA's en pin (m3, x 321.5..322.5, bottom edge) down to the core's bottom edge
    rect m3 321.5 -4.0 322.5 1.0

    # ports
    pin inp metal4 -107.0 64.5 -106.0 65.5
    pin inn metal2 -107.0 53.7 -106.0 54.545
    rect m3 510.93 64.5 511.93 65.5
    pin out metal3 510.93 64.5 511.93 65.5
    pin vbp metal3 -5.5 82.5 -4.5 83.5
    pin en metal3 -11.5 135.2 -10.5 136.2
    pin run metal3 321.5 -4.0 322.5 -3.0
    pin vdd metal3 -8.0 118.0 -7.0 119.0
    pin vss metal3 -10.0 -4.0 -9.0 -3.0

}

}

sbp_core::build

# run alone: the GDS of the core (sbp_ota.tcl and sbp_bias.tcl run alone write their own)
if {[file tail [lindex $argv end]] eq [file tail [info script]]} {
    load sbp_core
    gds write build/layout/sbp_core.gds
    quit -noprompt
}
