settle_restore: sbp_settle with the real core: the hold of a restore
* As settle_hold (xp and xn on 51 pF each, vref its Thevenin 6 Mohm on 12 pF, no pseudo-resistors),
* but the supplies and en rise together in 10 us, and xp's source steps by -0.3 V at 0.5 s, as an
* electrode step reaches it: by then the supply-rise reset, which holds the timer back as
* 1/t after a ramp, takes under 1% of the timer's current (at 5 ms it made the hold 10 to 30%
* longer). Operating points with en low or high, instead of the ramp, fell back to a transient
* one at ss_cold. t_det_ms runs from the step to det
* rising, t_hold_restore_ms from det rising to the release (enc rising), and ovl_high_ms is how
* long ovl stayed high. trtol = 1: at the default the timer's crossing came 0.5 ms late at a
* 20 us step (estep).
.include cells/sbp_core.spice

Vdd vdd 0 pwl(0 0 10u {vdd})
Ven en 0 pwl(0 0 10u {vdd})
Vr vref 0 pwl(0 0 10u {0.4*vdd})
Vsp sp 0 pwl(0 0 10u {0.4*vdd} 0.5 {0.4*vdd} 0.50001 {0.4*vdd - 0.3})
Vsn sn 0 pwl(0 0 10u {0.4*vdd})
Rr vref vrefi 6meg
Cr vrefi 0 12p
Cinp xp sp 50p
Cfp xp vrefi 0.5p
Cinn xn sn 50p
Cfn xn out 0.5p
Cout out 0 1.5p
Xcore xp xn out vbp en enc vdd 0 sbp_core
Xs xp xn out vrefi en enc vbp ovl vdd 0 sbp_settle
Covl ovl 0 10f

.options trtol=1
.control
tran 20u 0.505 0 20u
meas tran tdet when v(xs.det)=0.5*v(vdd) rise=1 td=0.5
meas tran tfall when v(enc)=0.5*v(vdd) fall=1 td=0.5
meas tran trel when v(enc)=0.5*v(vdd) rise=1 td=0.5
meas tran tovl1 when v(ovl)=0.5*v(vdd) rise=1 td=0.5
meas tran tovl2 when v(ovl)=0.5*v(vdd) fall=1 td=0.5
let t_det_ms = (tdet - 0.5)*1e3
let t_hold_restore_ms = (trel - tdet)*1e3
let ovl_high_ms = (tovl2 - tovl1)*1e3
echo "t_det_ms = $&t_det_ms"
echo "t_hold_restore_ms = $&t_hold_restore_ms"
echo "ovl_high_ms = $&ovl_high_ms"
.endc
.end
