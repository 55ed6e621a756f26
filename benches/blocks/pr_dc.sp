pr_dc: DC sweep of sbp_pseudores over +-0.35 V, b at 0.4 vdd
* Figures (current a -> b is positive):
*   r0_tohm     small-signal resistance at 0 V (from the linearised operating point, ac at 1 uHz)
*   f_hp_hz     1/(2 pi r0 Cf), Cf = 0.5 pF
*   ratio_pos   I(+0.3 V)/I(+0.03 V); ratio_neg   I(-0.3 V)/I(-0.03 V); both must be >= 100
*   i_p300_pa   current a -> b at +0.3 V;  i_n300_pa   current b -> a at -0.3 V (both positive)
*   i_sub_pa    nwell-to-substrate leakage, b -> vss, at 0 V across the element
*   off_mv      a floating on Cf, b fed from 0.4 vdd through vref's 6 Mohm: v(a) - 0.4 vdd
*               (well leakage x 6 Mohm is tens of nV; the op's own resolution, reltol x 0.6 V, is ~0.05 mV)
*   gmin_pct    change of r0 when gmin falls 100x from the configuration's value (must be ~0)
*   noise_pct   ngspice's low-frequency noise of the element as % of 4kT/r0 (a resistor's)
*   c_ab_ff     capacitance from a to b (and the substrate) at 0 V, from the AC current at 1 kHz
* Any failed or implausible measure prints an error line and no figure.

* device under test: b driven at 0.4 vdd, vss through a 0 V source to read the well leakage
Xpr a b sub sbp_pseudores
Vsub sub 0 0
Vb b 0 {0.4*vdd}
Va a b 0 ac 1

* offset and noise copy: a floats on Cf, b behind the divider's Thevenin resistance
Xpf af bf 0 sbp_pseudores
Cf af bf 0.5p
Rth bf bref 6meg
Vbref bref 0 {0.4*vdd} ac 1

* reference resistor for the noise comparison, same Cf (its value is set to r0 below)
Rref ar bref 1e12
Cr ar bref 0.5p

.control
* small-signal resistance at 0 V, where the operating point has v(a) = v(b)
op
set isub = "$&i(Vsub)"
let dv = v(af) - v(bref)
set voff = "$&dv"
ac lin 1 1e-6 1e-6
let r0v = 1/real(-i(Va))
set r0 = "$&r0v"
* gmin check: 100x lower than the configuration's 1e-21 S
option gmin=1e-23
ac lin 1 1e-6 1e-6
let r0v = 1/real(-i(Va))
set r0lo = "$&r0v"
ac lin 1 1k 1k
let cab = -imag(i(Va))/(2*pi*1k)
set cab = "$&cab"
option gmin=1e-21
* noise of the element against a resistor of the same value, both on Cf, far below the corner
alter Rref = $r0
noise v(af) Vbref lin 1 1e-7 1e-7
let s = onoise_spectrum
set spr = "$&s"
noise v(ar) Vbref lin 1 1e-7 1e-7
let s = onoise_spectrum
set sref = "$&s"
* the sweep
dc Va -0.35 0.35 0.005
let ia = -i(Va)
let npts = length(ia)
meas dc ip300 find ia at=0.3
meas dc ip30 find ia at=0.03
meas dc in300 find ia at=-0.3
meas dc in30 find ia at=-0.03
let r0 = $r0
let isub = $isub
let cab = $cab
if (npts = 141) & (ip300 > 0) & (ip30 > 0) & (in300 < 0) & (in30 < 0) & (r0 > 0) & (isub > 0) & (cab > 0)
  let r0tohm = r0/1e12
  let fhp = 1/(2*pi*r0*0.5e-12)
  let rpos = ip300/ip30
  let rneg = in300/in30
  let ip300pa = ip300*1e12
  let in300pa = -in300*1e12
  let isubpa = isub*1e12
  let offmv = $voff*1e3
  let gminpct = 100*abs($r0lo/r0 - 1)
  let noisepct = 100*($spr/$sref)^2
  let cabff = cab*1e15
  echo "r0_tohm = $&r0tohm"
  echo "f_hp_hz = $&fhp"
  echo "ratio_pos = $&rpos"
  echo "ratio_neg = $&rneg"
  echo "i_p300_pa = $&ip300pa"
  echo "i_n300_pa = $&in300pa"
  echo "i_sub_pa = $&isubpa"
  echo "off_mv = $&offmv"
  echo "gmin_pct = $&gminpct"
  echo "noise_pct = $&noisepct"
  echo "c_ab_ff = $&cabff"
else
  echo "pr_dc: measure failed or implausible: no figures"
end
.endc
.end
