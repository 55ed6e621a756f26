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
* spot densities at exactly 1, 10, 100 Hz and 1 kHz
noise v(out, vref) Vsig dec 1 1 1k
setplot noise1
let vn1hz_nv = inoise_spectrum[0]*1e9
let vn10hz_nv = inoise_spectrum[1]*1e9
let vn100hz_nv = inoise_spectrum[2]*1e9
let vn1khz_nv = inoise_spectrum[3]*1e9
echo "vn1hz_nv = $&vn1hz_nv"
echo "vn10hz_nv = $&vn10hz_nv"
echo "vn100hz_nv = $&vn100hz_nv"
echo "vn1khz_nv = $&vn1khz_nv"
* the row: integrated over exactly 0.5 Hz to 1 kHz, each generator's share kept (one summary)
noise v(out, vref) Vsig dec 40 0.5 1k 1000
setplot noise4
let vn_uvrms = inoise_total*1e6
let von_uvrms = onoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"
echo "von_uvrms = $&von_uvrms"
print all > noise_contrib.txt
.endc
.end
