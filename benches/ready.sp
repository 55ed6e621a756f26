skybiopot ready: time from power-up and from re-enable to a working channel
* Two copies share the electrodes (10 kohm each side, 1 pF load each):
*   up: supply and en ramp together from 0 in tramp (10 us, 10 ms, 50 ms by --at);
*   en: supply on from its disabled operating point, en rises at 10 ms in 10 us.
* The 2 mVpp 20 Hz tone starts at tone_t0, after both releases, so the held inputs take a zero
* input as their reference. trtol = 1 and a 10 us step: the default tolerance stepped over the
* us-scale release. benches/settle.py prints t_ready_up_ms (from the ramp's end) and t_ready_en_ms
* (from en rising): in 50 ms windows, the tone's gain within 0.5 dB (as a vector) and the mean
* within 50 mV of 100 times the input's, for good.
.include cells/sbp_core.spice
.include cells/sbp_channel.spice
.param vcm = {0.4*vdd}
.param tramp = 10u
.param tone_t0 = {max(tramp, 10m) + 10m}
.csparam trampc = {tramp}
Vep elecp 0 dc {vcm + 0.3} sin({vcm + 0.3} 0.5m 20 {tone_t0} 0 0)
Ven2 elecn 0 dc {vcm} sin({vcm} 0.5m 20 {tone_t0} 0 180)
* up: supply and en ramp together
Vddu vddu 0 pwl(0 0 {tramp} {vdd})
Rspu elecp inpu 10k
Rsnu elecn innu 10k
Xup inpu innu outu vrefu ovlu vddu vddu 0 sbp_channel
Cadcu outu 0 1p
* en: supply on, en low in the operating point, rising at 10 ms
Vdde vdde 0 {vdd}
Vene ene 0 pwl(0 0 10m 0 10.01m {vdd})
Rspe elecp inpe 10k
Rsne elecn inne 10k
Xen inpe inne oute vrefe ovle ene vdde 0 sbp_channel
Cadce oute 0 1p
.save v(outu) v(vrefu) v(oute) v(vrefe) v(elecp) v(elecn) v(xup.enc) v(xen.enc) v(vddu) v(vdde)
.options trtol=1
.tran 0.25m 0.5 0 10u
.control
run
meas tran trel_up when v(xup.enc)=0.5*v(vddu) rise=1
meas tran trel_en when v(xen.enc)=0.5*v(vdde) rise=1
echo "$&trel_up" > rel_up.txt
let tr_end = trampc
echo "$&tr_end" > ramp_up.txt
echo "$&trel_en" > rel_en.txt
linearize v(outu) v(vrefu) v(oute) v(vrefe) v(elecp) v(elecn)
let xu = v(outu) - v(vrefu)
let xe = v(oute) - v(vrefe)
let vin = v(elecp) - v(elecn) - 0.3
set wr_singlescale
wrdata ready_up.txt xu vin
wrdata ready_en.txt xe vin
.endc
.end
