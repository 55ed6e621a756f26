settle_sw: sbp_settle's switches: on-resistance, off leakage and static current after the hold
* Xr: en low (switches on), a 10 mV step on vref; ron_on_kohm from S1's settling into 51 pF.
* Xlk: en high, after its hold in the operating point, every terminal at 0.4 vdd: its xp current
* is S1's off leakage (i_leak_fa), its supply current the static draw after the hold (i_static_na).
Vdr vdr 0 {vdd}
Xr rxp rxn rout rvr 0 renc vdr rovl vdr 0 sbp_settle
Vrv rvr 0 dc {0.4*vdd} pwl(0 {0.4*vdd} 50u {0.4*vdd} 50.1u {0.4*vdd + 0.01})
Crxp rxp 0 51p
Crxn rxn 0 51p
Crout rout 0 1.5p

Vdlk vdlk 0 {vdd}
Xlk lxp lxn lout lvr vdlk lenc vdlk lovl vdlk 0 sbp_settle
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
tran 1u 100u 0 1u
meas tran v0 find v(rxp) at=50u
meas tran v1 find v(rxp) at=52u
let tau = 2u/ln(0.01/(0.01 - (v1 - v0)))
let ron_on_kohm = tau/51p/1e3
let i_leak_fa = $ilks
let i_static_na = $ists
echo "ron_on_kohm = $&ron_on_kohm"
echo "i_leak_fa = $&i_leak_fa"
echo "i_static_na = $&i_static_na"
.endc
.end
