skybiopot noise: input-referred noise of the whole channel, 0.5 Hz to 1 kHz
* vn_uvrms: ngspice's .noise (vn_sim_uvrms) and, in quadrature, the junctions that the models
* leave silent (vn_added_uvrms): 4kT G of PR+, PR- and the S1, S2 drains, shaped by the channel.
.include cells/sbp_core.spice
.include cells/sbp_channel.spice
.param vcm = {0.4*vdd}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vcm elecn 0 dc {vcm}
Vsig elecp elecn dc 0.3 ac 1
Rsp elecp inp 10k
Rsn elecn inn 10k
Xch inp inn out vref ovl en vdd 0 sbp_channel
Cadc out 0 1p
Btemp ntemp 0 v = temper

* 1 A injections at the silent elements, ac 0 except in their own AC runs
* Ixp: PR+ and S1's drain, xp to vref; Ixno: PR-, xn to out; Ixnr: S2's drain, xn to vref
Ixp vref xch.xp dc 0 ac 0
Ixno out xch.xn dc 0 ac 0
Ixnr vref xch.xn dc 0 ac 0

* copies of the silent elements on their own nodes, at the channel's operating point, each
* referred to its b or pwell node at 0 V (same terminal voltages): at 0.6 V the rounding of the
* body network's currents (~1e-18 A) swamped the 1e-17 A steps
* PR+: a - b = v(xp) - v(vref), substrate at -v(vref); PR-: a - b = v(xn) - v(out), at -v(out)
Xcprp cpa 0 cpv sbp_pseudores
Vcpa cpa 0 0
Vcpv cpv 0 -0.6
Xcprn cna 0 cnv sbp_pseudores
Vcna cna 0 0
Vcnv cnv 0 -0.6
* S1, S2: the switch's device and geometry, source and pwell at 0, gate at vss - v(vref)
XCS1 cs1d csg 0 cs1b sky130_fd_pr__nfet_01v8 L=4 W=0.84 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
Vcs1b cs1b 0 0
Vcs1d cs1d 0 0
XCS2 cs2d csg 0 cs2b sky130_fd_pr__nfet_01v8 L=4 W=0.84 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
Vcs2b cs2b 0 0
Vcs2d cs2d 0 0
Vcsg csg 0 -0.6

.control
set ok = 1
* spot densities at exactly 1, 10, 100 Hz and 1 kHz (simulated part), and the density for the
* datasheet's plot
noise v(out, vref) Vsig dec 10 1 1k
setplot noise1
let vn1hz_nv = inoise_spectrum[0]*1e9
let vn10hz_nv = inoise_spectrum[10]*1e9
let vn100hz_nv = inoise_spectrum[20]*1e9
let vn1khz_nv = inoise_spectrum[30]*1e9
wrdata noise_density.txt inoise_spectrum
echo "vn1hz_nv = $&vn1hz_nv"
echo "vn10hz_nv = $&vn10hz_nv"
echo "vn100hz_nv = $&vn100hz_nv"
echo "vn1khz_nv = $&vn1khz_nv"
* simulated part, integrated over exactly 0.5 Hz to 1 kHz, each generator's share kept
set pprev = $curplot
noise v(out, vref) Vsig dec 40 0.5 1k 1000
set pns = $curplot
strcmp same $pns $pprev
if $same = 0
  set ok = 0
end
print all > noise_contrib.txt

* operating point of the channel
delete all
save xch.xp xch.xn out vref ntemp
op
set pop = $curplot
strcmp same $pop $pns
if $same = 0
  set ok = 0
end
let tk = 273.15 + mean(v(ntemp))
let vxp = v(xch.xp) - v(vref)
let vxn = v(xch.xn) - v(out)
let vxnr = v(xch.xn) - v(vref)
let vsub = -v(vref)
let vsubn = -v(out)
set vxp = "$&vxp"
set vxn = "$&vxn"
set vxnr = "$&vxnr"
set vsub = "$&vsub"
set vsubn = "$&vsubn"
alter Vcpv dc = $vsub
alter Vcnv dc = $vsubn
alter Vcsg dc = $vsub

* G = dI/dV of each copy, central difference over +-0.5 mV (within 0.1 % of the linearised G)
set dv = 0.5e-3
let vm = vxp - $dv
set vxpm = "$&vm"
let vm = vxn - $dv
set vxnm = "$&vm"
let vm = vxnr - $dv
set vxnrm = "$&vm"
let vm = vxp + $dv
set vxpp = "$&vm"
let vm = vxn + $dv
set vxnp = "$&vm"
let vm = vxnr + $dv
set vxnrp = "$&vm"
delete all
save vcpa#branch vcna#branch vcs1b#branch vcs2b#branch
alter Vcpa dc = $vxpm
alter Vcs1d dc = $vxpm
alter Vcna dc = $vxnm
alter Vcs2d dc = $vxnrm
op
set pm = $curplot
strcmp same $pm $pop
if $same = 0
  set ok = 0
end
alter Vcpa dc = $vxpp
alter Vcs1d dc = $vxpp
alter Vcna dc = $vxnp
alter Vcs2d dc = $vxnrp
op
set pp = $curplot
strcmp same $pp $pm
if $same = 0
  set ok = 0
end

* transfers on the noise grid: the signal per volt, then each injection per ampere
delete all
save out vref
ac dec 40 0.5 1k
set pv = $curplot
let hv = abs(v(out) - v(vref))
alter Vsig acmag = 0
alter Ixp acmag = 1
ac dec 40 0.5 1k
set pxp = $curplot
let hxp = abs(v(out) - v(vref))
alter Ixp acmag = 0
alter Ixno acmag = 1
ac dec 40 0.5 1k
set pxno = $curplot
let hxno = abs(v(out) - v(vref))
alter Ixno acmag = 0
alter Ixnr acmag = 1
ac dec 40 0.5 1k
set pxnr = $curplot
let hxnr = abs(v(out) - v(vref))
alter Ixnr acmag = 0
alter Vsig acmag = 1
strcmp same $pv $pp
if $same = 0
  set ok = 0
end
strcmp same $pxp $pv
if $same = 0
  set ok = 0
end
strcmp same $pxno $pxp
if $same = 0
  set ok = 0
end
strcmp same $pxnr $pxno
if $same = 0
  set ok = 0
end

* currents: a -> b through each PR copy, drain -> pwell out of each switch copy's body
let gprp = ({$pm}.vcpa#branch - {$pp}.vcpa#branch)/(2*$dv)
let gprn = ({$pm}.vcna#branch - {$pp}.vcna#branch)/(2*$dv)
let gs1 = ({$pp}.vcs1b#branch - {$pm}.vcs1b#branch)/(2*$dv)
let gs2 = ({$pp}.vcs2b#branch - {$pm}.vcs2b#branch)/(2*$dv)
* input-referred densities 4kT G |H_i/H_v|^2, trapezoids from 0.5 Hz to 1 kHz
let f = real(frequency)
let n = length(f)
let f0 = f[0]
let f1 = f[n-1]
let fkt = 4*1.380649e-23*{$pop}.tk
let zxp = ({$pxp}.hxp/{$pv}.hv)^2
let zxno = ({$pxno}.hxno/{$pv}.hv)^2
let zxnr = (hxnr/{$pv}.hv)^2
let df = f[1,n-1] - f[0,n-2]
let ixp = mean(df*(zxp[1,n-1] + zxp[0,n-2])/2)*(n-1)
let ixno = mean(df*(zxno[1,n-1] + zxno[0,n-2])/2)*(n-1)
let ixnr = mean(df*(zxnr[1,n-1] + zxnr[0,n-2])/2)*(n-1)
let v2prp = fkt*gprp*ixp
let v2prn = fkt*gprn*ixno
let v2s1 = fkt*gs1*ixp
let v2s2 = fkt*gs2*ixnr
let vsim = {$pns}.inoise_total
let vadd = sqrt(v2prp + v2prn + v2s1 + v2s2)
let vtot = sqrt(vsim^2 + vadd^2)
if (n <> 133) | (abs(f0 - 0.5) > 1e-9) | (abs(f1 - 1000) > 1e-6)
  set ok = 0
end
if (gprp <= 0) | (gprn <= 0) | (gs1 <= 0) | (gs2 <= 0) | (vsim <= 0) | (vadd <= 0) | (vtot <= 0)
  set ok = 0
end
let temp_c = {$pop}.tk - 273.15
let g_prp_ps = gprp*1e12
let g_prn_ps = gprn*1e12
let g_s1_ps = gs1*1e12
let g_s2_ps = gs2*1e12
let r0_prp_tohm = 1e-12/gprp
let r0_prn_tohm = 1e-12/gprn
let vn_prp_uvrms = sqrt(v2prp)*1e6
let vn_prn_uvrms = sqrt(v2prn)*1e6
let vn_s1_uvrms = sqrt(v2s1)*1e6
let vn_s2_uvrms = sqrt(v2s2)*1e6
let vn_sim_uvrms = vsim*1e6
let von_uvrms = {$pns}.onoise_total*1e6
let vn_added_uvrms = vadd*1e6
let vn_uvrms = vtot*1e6
echo "temp_c = $&temp_c"
echo "g_prp_ps = $&g_prp_ps"
echo "g_prn_ps = $&g_prn_ps"
echo "g_s1_ps = $&g_s1_ps"
echo "g_s2_ps = $&g_s2_ps"
echo "r0_prp_tohm = $&r0_prp_tohm"
echo "r0_prn_tohm = $&r0_prn_tohm"
echo "vn_prp_uvrms = $&vn_prp_uvrms"
echo "vn_prn_uvrms = $&vn_prn_uvrms"
echo "vn_s1_uvrms = $&vn_s1_uvrms"
echo "vn_s2_uvrms = $&vn_s2_uvrms"
echo "vn_sim_uvrms = $&vn_sim_uvrms"
echo "von_uvrms = $&von_uvrms"
echo "vn_added_uvrms = $&vn_added_uvrms"
if $ok = 1
  echo "vn_uvrms = $&vn_uvrms"
else
  echo "noise: an analysis or measure failed: no vn_uvrms"
end
.endc
.end
