core_ol: sbp_core open loop with the channel's loads and its own bias
* inn (xn) is closed to out at DC through 1 Tohm and held to vref in AC by 1 F, so the operating
* point is the channel's; out carries the 1 pF ADC and Cf, xn Cin and Cf. gbw_khz = |A| f at 1 kHz,
* where the channel's loop crosses. The loop is then closed as in the channel (1 F opened, Cin
* driven) for the core's input capacitance at xn, cp_pf, from the charge balance at xn at 1 kHz,
* and its part that bridges to xp, cpd_pf, from the current that xp's source takes: the pair's
* gate capacitance to a tail that follows the inputs. In the channel xp floats on Cin+, so the
* bridge carries part of xn's swing to xp and lowers the loop's feedback factor.
* cg_pf and cd_pf split it for the model, open loop at 1 kHz, from the currents into the core's
* input pins: cg_pf to ground on each input (the mean of the two under a common-mode drive), cd_pf
* across them (what a differential drive takes, less cg_pf / 2). xp takes more current from xn's
* swing than xn takes from xp's, mostly through M1's gate-drain capacitance to n1, which swings
* about 9 times the error at 1 kHz. So cp - cpd mixes the two and is not the part to ground (it
* comes out negative).
* vn*_nv: input-referred noise density at xp, open loop.
.include cells/sbp_core.spice
Vdd vdd 0 {vdd}
Vref vref 0 {0.4*vdd}
Vin xp vref dc 0 ac 1
Rfb out xn 1e12
Cbig xn xb 1
Vb xb vref dc 0 ac 0
Vs sn vref dc 0 ac 0
Cin xn sn 50p
Cf xn out 0.5p
Cl out 0 1p
* Vsx reads the core's current at xn
Vsx xn xnc 0
Xc xp xnc out vbp vdd vdd vdd 0 sbp_core
.control
save v(out)
ac dec 20 1 10meg
let amag = mag(v(out))
meas ac a1 find amag at=1
meas ac a1k find amag at=1k
meas ac f_u when amag=1 fall=1
let a0_db = 20*log10(a1)
let gbw_khz = a1k
let f_u_khz = f_u/1e3
echo "a0_db = $&a0_db"
echo "gbw_khz = $&gbw_khz"
echo "f_u_khz = $&f_u_khz"

* spot noise densities on an exact decade grid (the save list must be empty for .noise)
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

* loop closed as in the channel: Cp from the charge balance at xn
save v(out) v(xn) v(sn) v(xp) i(Vin)
alter Cbig = 1e-18
alter @Vin[acmag] = 0
alter @Vs[acmag] = 1
ac dec 20 100 10k
let ycp = (50p*(v(sn)-v(xn)) + 0.5p*(v(out)-v(xn)))/v(xn)
meas ac cp_f find ycp at=1k
let ycd = imag(i(Vin)/(v(xn) - v(xp)))/(2*pi*frequency)
meas ac cpd_f find ycd at=1k
let cp_pf = cp_f*1e12
let cpd_pf = cpd_f*1e12
echo "cp_pf = $&cp_pf"
echo "cpd_pf = $&cpd_pf"

* loop open again, xp and xn driven through Vin and Vb: common mode, then differential
save v(xp) v(xn) i(Vin) i(Vsx)
alter Cbig = 1
alter @Vs[acmag] = 0
alter @Vin[acmag] = 1
alter @Vb[acmag] = 1
ac lin 1 1k 1k
let ycg = 0.5*(-i(Vin)/v(xp) + i(Vsx)/v(xn))
let cg_pf = imag(ycg)/(2*pi*1k)*1e12
echo "cg_pf = $&cg_pf"
set cgs = "$&cg_pf"
alter @Vin[acmag] = 0.5
alter @Vb[acmag] = 0.5
alter @Vb[acphase] = 180
ac lin 1 1k 1k
let ydm = 0.5*(-i(Vin) - i(Vsx))/(v(xp) - v(xn))
let cd_pf = imag(ydm)/(2*pi*1k)*1e12 - $cgs/2
echo "cd_pf = $&cd_pf"
.endc
.end
