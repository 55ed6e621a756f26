settle_hold: sbp_settle with the real core: hold time, release, leakage, current
* The core (sbp_bias + sbp_ota) is enabled by the settle cell's enc, as in the channel; inp = xp,
* inn = xn. xp and xn carry 51 pF each (Cin 50 pF to a bench source at the electrode level, Cf
* 0.5 pF to vref or out), out 1.5 pF (the 1 pF ADC and wiring), vref its Thevenin: 0.4 vdd behind
* 0.9 Mohm on 12 pF. No pseudo-resistors: the switches alone hold the inputs. en low from t = 0
* (the disabled operating point), rising at 100 us in 100 ns. The settle cell has its own supply.
* A second copy (Xlk, en high, after its hold in the operating point) has every terminal driven at
* 0.4 vdd: its xp current is the switch's off leakage (i_leak_fa); its supply current is the static
* draw after t_hold (i_static_na).
* Figures: t_hold_ms (en rising to enc rising), ron_on_kohm (S1 on, from a 10 mV step), i_hold_na
* (mean supply current of the cell during the hold), dv_inj_mv (the step of xp - xn at release, 5 us
* before to 50 us after), vout_rel_mv (out - vref 0.5 ms after release: the OTA's offset times the
* noise gain), i_leak_fa, i_static_na. A measure that fails prints no figure.
.include cells/sbp_core.spice

Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}
Ven en 0 pwl(0 0 100u 0 100.1u {vdd})
Vr vr0 0 {0.4*vdd}
Rr vr0 vref 900k
Cr vref 0 12p
Vsp sp 0 {0.4*vdd}
Vsn sn 0 {0.4*vdd}
Cinp xp sp 50p
Cfp xp vref 0.5p
Cinn xn sn 50p
Cfn xn out 0.5p
Cout out 0 1.5p
Xcore xp xn out vbp en enc vdd 0 sbp_core
Xs xp xn out vref en enc vdds 0 sbp_settle

* on-resistance copy: en low (switches on), a 10 mV step on one side of S1
Vdr vdr 0 {vdd}
Xr rxp rxn rout rvr 0 renc vdr 0 sbp_settle
Vrv rvr 0 dc {0.4*vdd} pwl(0 {0.4*vdd} 50u {0.4*vdd} 50.1u {0.4*vdd + 0.01})
Crxp rxp 0 51p
Crxn rxn 0 51p
Crout rout 0 1.5p

* leakage copy, after its hold (en high in its operating point)
Vdlk vdlk 0 {vdd}
Xlk lxp lxn lout lvr vdlk lenc vdlk 0 sbp_settle
Vlxp lxp 0 {0.4*vdd}
Vlxn lxn 0 {0.4*vdd}
Vlo lout 0 {0.4*vdd}
Vlv lvr 0 {0.4*vdd}

.control
op
let ilk = -i(Vlxp)*1e15
let ist = -i(Vdlk)*1e9
set ilks = "$&ilk"
set ists = "$&ist"
tran 2u 10m 0 2u
meas tran ten when v(en)=0.5*v(vdd) rise=1
meas tran tenc when v(enc)=0.5*v(vdd) rise=1
meas tran ihold avg i(Vdds) from=0.2m to=1m
let dxx = v(xp) - v(xn)
let vo = v(out) - v(vref)
let tb = tenc - 5u
let ta = tenc + 50u
let tr = tenc + 0.5m
meas tran dvb find dxx at=$&tb
meas tran dva find dxx at=$&ta
meas tran vrel find vo at=$&tr
meas tran v0 find v(rxp) at=50u
meas tran v1 find v(rxp) at=52u
let t_hold_ms = (tenc - ten)*1e3
let i_hold_na = -ihold*1e9
let tau = 2u/ln(0.01/(0.01 - (v1 - v0)))
let ron_on_kohm = tau/51p/1e3
let vout_rel_mv = vrel*1e3
let dv_inj_mv = (dva - dvb)*1e3
let i_leak_fa = $ilks
let i_static_na = $ists
echo "t_hold_ms = $&t_hold_ms"
echo "i_hold_na = $&i_hold_na"
echo "ron_on_kohm = $&ron_on_kohm"
echo "dv_inj_mv = $&dv_inj_mv"
echo "vout_rel_mv = $&vout_rel_mv"
echo "i_leak_fa = $&i_leak_fa"
echo "i_static_na = $&i_static_na"
.endc
.end
