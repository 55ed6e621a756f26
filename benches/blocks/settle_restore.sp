settle_restore: sbp_settle with the real core: the hold of a restore
* As settle_hold (xp and xn on 51 pF each, vref its Thevenin 6 Mohm on 12 pF, no pseudo-resistors),
* but the supply is on from the operating point with en low (a supply ramp leaves the supply-rise
* reset holding the timer back for tens of ms); en rises at 0.1 ms, and at 5 ms xp's source steps
* by -0.3 V, as an electrode step reaches it. t_det_ms runs from the step to det
* rising, t_hold_restore_ms from det rising to the release (enc rising), and ovl_high_ms is how
* long ovl stayed high. trtol = 1: at the default the timer's crossing came 0.5 ms late at a
* 20 us step.
.include cells/sbp_core.spice

Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 0.1m 0 0.1001m {vdd})
Vr vref 0 {0.4*vdd}
Vsp sp 0 pwl(0 {0.4*vdd} 5m {0.4*vdd} 5.01m {0.4*vdd - 0.3})
Vsn sn 0 {0.4*vdd}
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
tran 2u 9m 0 2u
meas tran tdet when v(xs.det)=0.5*v(vdd) rise=1 td=5m
meas tran tfall when v(enc)=0.5*v(vdd) fall=1 td=5m
meas tran trel when v(enc)=0.5*v(vdd) rise=1 td=5m
meas tran tovl1 when v(ovl)=0.5*v(vdd) rise=1 td=5m
meas tran tovl2 when v(ovl)=0.5*v(vdd) fall=1 td=5m
let t_det_ms = (tdet - 5m)*1e3
let t_hold_restore_ms = (trel - tdet)*1e3
let ovl_high_ms = (tovl2 - tovl1)*1e3
echo "t_det_ms = $&t_det_ms"
echo "t_hold_restore_ms = $&t_hold_restore_ms"
echo "ovl_high_ms = $&ovl_high_ms"
.endc
.end
