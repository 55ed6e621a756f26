* ota_ol: sbp_ota open loop with the channel's loads (block bench)
* Open loop in AC: inn (xn) is held by 1 F to the reference and closed at DC by 1 Tohm from out,
* so the operating point is the channel's (out = vref + offset). Loads as in the channel: out has
* the 1 pF ADC, Cf = 0.5 pF to xn and 20 fF of wiring. inp (xp) is driven at vref.
* Bias: an ideal 0.5 uA sink into a 2-unit pfet_01v8_lvt diode (0.25 uA per unit), on its own
* supply so that i(Vdd) is the OTA's current alone.
* Second run (loop closed as in the channel: the 1 F opened, Cin = 50 pF from xn to the drive):
* the OTA's input capacitance Cp seen in the loop, from the charge balance at xn at 1 kHz, and the
* channel's closed-loop -3 dB corner.
* Figures: a0_db, gbw_hz, f_u_hz, pm_ol_deg (OTA alone, at f_u), f_lp_est_hz (= gbw Cf/(Cin+Cf+Cp)), f_lp_cl_hz,
* cp_pf, pm_loop_deg (the channel's loop, T = A Cf/(Cin+Cf+Cp)), i_ua, out_dc_v (vref + offset),
* vn1hz_nv .. vn1khz_nv (input-referred), vn_uvrms (0.5 Hz-1 kHz), slew_vpms.

.param vr = {0.4*vdd}
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
XMb vbp vbp vddb vddb sky130_fd_pr__pfet_01v8_lvt w=4 l=6 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Ib vbp 0 0.5u

Xota xp xn out vbp vdd vdd 0 sbp_ota

Vref vref 0 {vr}
* non-inverting input: vref + AC 1 V (open-loop run) + a 50 mV step (slew)
Vin xp vref dc 0 ac 1 pulse(0 50m 20u 10n 10n 1 2)
* inverting input: DC loop through 1 Tohm, AC ground through 1 F (open loop)
Rfb out xn 1e12
Cbig xn vref 1
* the channel's capacitors on xn: Cin to the (low-impedance) drive sn, Cf to out
Vs sn vref dc 0 ac 0
Cin xn sn 50p
Cf xn out 0.5p
Cl out 0 1p
Cwo out 0 20f

.control
save v(out) v(vref) i(vdd)
op
let i_ua = -i(vdd)*1e6
let out_dc_v = v(out)
echo "i_ua = $&i_ua"
echo "out_dc_v = $&out_dc_v"
set vrx = $&v(vref)

* open loop: gain; gain-bandwidth product |A| f in the integrator region (1 kHz, where the
* channel's loop crosses; above the mirror's pole-zero doublet |A| f falls, so the unity
* crossing f_u is not the GBW that sets f_LP); unity crossing and the phase there
ac dec 40 1m 100meg
let a0_db = vdb(out)[0]
let amag = mag(v(out))
meas ac a1k find amag at=1k
let gbw_hz = a1k*1k
meas ac f_u_hz when vdb(out)=0 fall=1
let phd = cph(v(out))*180/pi
meas ac ph_u find phd at=f_u_hz
let pm_ol_deg = 180 + ph_u
echo "a0_db = $&a0_db"
echo "gbw_hz = $&gbw_hz"
echo "f_u_hz = $&f_u_hz"
echo "pm_ol_deg = $&pm_ol_deg"
set gbw = $&gbw_hz
set olplot = $curplot

* input-referred noise (default sparse solver; the save list must be empty for .noise):
* spot densities on an exact decade grid, then 0.5 Hz to 1 kHz
delete all
noise v(out) Vin dec 10 1 1k
setplot previous
let vn1hz_nv = inoise_spectrum[0]*1e9
let vn10hz_nv = inoise_spectrum[10]*1e9
let vn100hz_nv = inoise_spectrum[20]*1e9
let vn1khz_nv = inoise_spectrum[30]*1e9
echo "vn1hz_nv = $&vn1hz_nv"
echo "vn10hz_nv = $&vn10hz_nv"
echo "vn100hz_nv = $&vn100hz_nv"
echo "vn1khz_nv = $&vn1khz_nv"
noise v(out) Vin dec 40 0.5 1k
let vn_uvrms = inoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"

* slew: a 50 mV input step drives out up towards vdd. The rising edge is the slower one: M7
* (I6) charges Cc and the load, while a falling edge has the tail current into Cc and M6 fully on.
save v(out)
tran 0.1u 120u
let vlo = $vrx + 0.05
let vhi = $vrx + 0.35
meas tran tr1 when v(out)=vlo rise=1
meas tran tr2 when v(out)=vhi rise=1
let slew_vpms = 0.3/(tr2-tr1)/1e3
echo "slew_vpms = $&slew_vpms"

* loop closed as in the channel: drive through Cin, xp at vref
save v(out) v(xn) v(sn)
alter Cbig = 1e-18
alter @Vin[acmag] = 0
alter @Vs[acmag] = 1
ac dec 40 10 1meg
let ycp = (50p*(v(sn)-v(xn)) + 0.5p*(v(out)-v(xn)))/v(xn)
meas ac cp_f find ycp at=1k
let cp_pf = cp_f*1e12
let gcl = vdb(out)
meas ac g_lo find gcl at=20
let g3db = g_lo - 3
meas ac f_lp_cl_hz when gcl=g3db fall=1
let f_lp_est_hz = $gbw*0.5p/(50p+0.5p+cp_f)
echo "cp_pf = $&cp_pf"
echo "f_lp_est_hz = $&f_lp_est_hz"
echo "f_lp_cl_hz = $&f_lp_cl_hz"
* the channel's loop from the open-loop response: T = A Cf/(Cin+Cf+Cp), phase margin at |T| = 1
set beta_db = $&cp_f
setplot $olplot
let beta = 0.5p/(50p+0.5p+$beta_db)
let lg = vdb(out) + 20*log10(beta)
meas ac f_c when lg=0 fall=1
meas ac ph_c find phd at=f_c
let pm_loop_deg = 180 + ph_c
echo "pm_loop_deg = $&pm_loop_deg"
.endc
.end
