skybiopot noise: input-referred noise of the whole channel, 0.5 Hz to 1 kHz
* Row noise (noise.vn_uvrms). One differential source between the electrodes, 10 kohm on each
* side (their noise included), output v(out, vref), 1 pF SAR load. ngspice refers the output
* noise to Vsig through the gain at each frequency and integrates over the analysis band.
* Sparse solver (KLU breaks .noise).
.include cells/sbp_core.spice
.include cells/sbp_channel.spice
.param vcm = {0.4*vdd}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vcm elecn 0 dc {vcm}
Vsig elecp elecn dc 0.3 ac 1
Rsp elecp inp 10k
Rsn elecn inn 10k
Xch inp inn out vref en vdd 0 sbp_channel
Cadc out 0 1p
.control
noise v(out, vref) Vsig dec 40 0.5 1k
setplot noise1
let vin = inoise_spectrum
meas noise vn1hz find vin at=1
meas noise vn10hz find vin at=10
meas noise vn100hz find vin at=100
meas noise vn1khz find vin at=1k
let vn1hz_nv = vn1hz*1e9
let vn10hz_nv = vn10hz*1e9
let vn100hz_nv = vn100hz*1e9
let vn1khz_nv = vn1khz*1e9
echo "vn1hz_nv = $&vn1hz_nv"
echo "vn10hz_nv = $&vn10hz_nv"
echo "vn100hz_nv = $&vn100hz_nv"
echo "vn1khz_nv = $&vn1khz_nv"
setplot noise2
let vn_uvrms = inoise_total*1e6
let von_uvrms = onoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"
echo "von_uvrms = $&von_uvrms"
print all > noise_contrib.txt
.endc
.end
