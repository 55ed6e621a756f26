vref_xhigh: the ngspice traps of res_xhigh_po, against res_high_po
* One unit of each poly resistor (xhigh w 0.35 l 678, 5.0 Mohm, sbp_vref's unit; high w 0.35 l 753,
* 750 kohm, the res_high_po divider's unit before it), each against an ideal resistor of its own
* simulated value on the same 1 pF.
* Figures:
*   xh_r_kohm, hp_r_kohm       the unit's resistance at the corner
*   xh_noise_pct, hp_noise_pct the unit's noise power at 1 Hz as % of 4kTR (100 = noisy, 0 = silent)
*   xh_tc_ppmk, hp_tc_ppmk     temperature coefficient, 0 to 70 C (kit body tc1: xhigh -2470, high
*                              about +500 ppm/K; 0 = lost)
*   xh_float_mv                operating point of a gated xhigh divider's middle with both switches
*                              off (a false operating point would show hundreds of volts)
* Any failed or implausible measure prints an error line and no figure.

Vx x 0 0.3 ac 1
XRx x ox 0 sky130_fd_pr__res_xhigh_po w=0.35 l=678
Cx ox 0 1p
XRh x oh 0 sky130_fd_pr__res_high_po w=0.35 l=753
Ch oh 0 1p
* ideal references, values set below to the units' simulated resistance
Rix x oix 5meg
Cix oix 0 1p
Rih x oih 1meg
Cih oih 0 1p
* dc-only copies, to read each unit's current alone
Vxd xd 0 0.3
XRxd xd 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=678
Vhd hd 0 0.3
XRhd hd 0 0 sky130_fd_pr__res_high_po w=0.35 l=753

* a gated divider of sbp_vref's five units, top pfet and bottom nfet switches off
Vdd vdd 0 {vdd}
XMP top vdd vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN bot 0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR5 top n4 0 sky130_fd_pr__res_xhigh_po w=0.35 l=678
XR4 n4 n3 0 sky130_fd_pr__res_xhigh_po w=0.35 l=678
XR3 n3 vx 0 sky130_fd_pr__res_xhigh_po w=0.35 l=678
XR2 vx n1 0 sky130_fd_pr__res_xhigh_po w=0.35 l=678
XR1 n1 bot 0 sky130_fd_pr__res_xhigh_po w=0.35 l=678
Cvx vx 0 11.8p

.control
op
let rx = 0.3/(-i(Vxd))
let rh = 0.3/(-i(Vhd))
set rxs = "$&rx"
set rhs = "$&rh"
let vf = v(vx)
set vfs = "$&vf"
alter Rix = $rxs
alter Rih = $rhs
noise v(ox) Vx lin 1 1 1
let s = onoise_spectrum
set sx = "$&s"
noise v(oix) Vx lin 1 1 1
let s = onoise_spectrum
set six = "$&s"
noise v(oh) Vx lin 1 1 1
let s = onoise_spectrum
set sh = "$&s"
noise v(oih) Vx lin 1 1 1
let s = onoise_spectrum
set sih = "$&s"
option temp=0
op
let rx0 = 0.3/(-i(Vxd))
let rh0 = 0.3/(-i(Vhd))
set rx0s = "$&rx0"
set rh0s = "$&rh0"
option temp=70
op
let rx70 = 0.3/(-i(Vxd))
let rh70 = 0.3/(-i(Vhd))
set rx70s = "$&rx70"
set rh70s = "$&rh70"
let rx = $rxs
let rh = $rhs
if (rx > 0) & (rh > 0) & ($six > 0) & ($sih > 0) & ($rx0s > 0) & ($rh0s > 0)
  let xr = rx/1e3
  let hr = rh/1e3
  let xn = 100*($sx/$six)^2
  let hn = 100*($sh/$sih)^2
  let xtc = 1e6*($rx70s/$rx0s - 1)/70
  let htc = 1e6*($rh70s/$rh0s - 1)/70
  let vfm = $vfs*1e3
  echo "xh_r_kohm = $&xr"
  echo "hp_r_kohm = $&hr"
  echo "xh_noise_pct = $&xn"
  echo "hp_noise_pct = $&hn"
  echo "xh_tc_ppmk = $&xtc"
  echo "hp_tc_ppmk = $&htc"
  echo "xh_float_mv = $&vfm"
else
  echo "vref_xhigh: measure failed or implausible: no figures"
end
.endc
.end
