settle_hold: sbp_settle with the real core: hold time, release offset, hold current
* The settle cell enables the OTA's second stage (run) after its hold; the bias runs from en, as in
* the channel. xp and xn carry 51 pF each (Cin to a bench source, Cf to vref or out), out 1.5 pF,
* vref its Thevenin (0.4 vdd behind 6 Mohm on 12 pF). No pseudo-resistors: the switches alone hold
* the inputs. The supplies ramp up in 10 us with en low (an operating point with the core off
* leaves its nodes floating), and en rises at 8 ms; the settle cell has its own supply.
* vout_rel_mv is out - vref 0.5 ms after the release: the OTA's offset times the noise gain.
.include cells/sbp_core.spice

Vdd vdd 0 pwl(0 0 10u {vdd})
Vdds vdds 0 pwl(0 0 10u {vdd})
Ven en 0 pwl(0 0 8m 0 8.0001m {vdd})
Vr vr0 0 pwl(0 0 10u {0.4*vdd})
Rr vr0 vref 6meg
Cr vref 0 12p
Vsp sp 0 pwl(0 0 10u {0.4*vdd})
Vsn sn 0 pwl(0 0 10u {0.4*vdd})
Cinp xp sp 50p
Cfp xp vref 0.5p
Cinn xn sn 50p
Cfn xn out 0.5p
Cout out 0 1.5p
Xcore xp xn out vbp en enc vdd 0 sbp_core
Xs xp xn out vref en enc vbp ovl vdds 0 sbp_settle

.control
tran 2u 14m 0 2u
meas tran ten when v(en)=0.5*v(vdd) rise=1
meas tran tenc when v(enc)=0.5*v(vdd) rise=1
meas tran ihold avg i(Vdds) from=8.2m to=9m
let dxx = v(xp) - v(xn)
let vo = v(out) - v(vref)
let tb = tenc - 5u
let ta = tenc + 50u
let tr = tenc + 0.5m
meas tran dvb find dxx at=$&tb
meas tran dva find dxx at=$&ta
meas tran vrel find vo at=$&tr
let t_hold_ms = (tenc - ten)*1e3
let i_hold_na = -ihold*1e9
let vout_rel_mv = vrel*1e3
let dv_inj_mv = (dva - dvb)*1e3
echo "t_hold_ms = $&t_hold_ms"
echo "i_hold_na = $&i_hold_na"
echo "dv_inj_mv = $&dv_inj_mv"
echo "vout_rel_mv = $&vout_rel_mv"
.endc
.end
