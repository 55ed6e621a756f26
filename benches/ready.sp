skybiopot ready: time from power-up and from re-enable to a working channel
* Not a row: a recorded figure (review finding 5; second review, case 1). Two copies of the
* channel share the electrodes (a 2 mVpp 20 Hz differential tone over the 300 mV offset, 10 kohm
* each side per copy, 1 pF load each):
*   up: its supply and en ramp together from 0 in 10 us (the op is taken with the supply off);
*   en: its supply is on and it starts from its disabled operating point (en low), the state that
*       any long disable ends in, since the reference is never gated and the settle switches hold
*       xp, xn and out at vref while disabled; en rises at 10 ms in 10 us.
* Both run 0.5 s with a 10 us maximum step and trtol = 1 (ngspice's default is 7): the release of
* the settle switches and the core's start are us-scale events inside the run, and with the
* default truncation-error tolerance a 2 to 250 us step jumped over them and gave offsets of
* hundreds of mV, or a relaxation oscillation at ff_hot, that a 0.1 us run does not show
* (doc/design_notes.md). trtol = 1 at 2, 5 or 20 us matched the 0.1 us run. The deck writes time, out - vref and the tone for each
* copy, and the instant each copy's core was enabled (the settle switches' release);
* benches/settle.py prints t_ready_up_ms and t_ready_en_ms: the time until out stays within 50 mV
* of its ideal value and the gain within 0.5 dB of 40 dB. The ideal value is 100 (vin - vin at the
* release): the held inputs take the electrodes' value at that instant as their zero, so a tone
* at its peak then leaves out 100 mV off vref, removed only at the HP time constant; that is the
* input's doing, not the channel's. No figure if a copy is not ready by 0.5 s.
* Each copy is its own mismatch draw.
.include cells/sbp_core.spice
.include cells/sbp_channel.spice
.param vcm = {0.4*vdd}
Vep elecp 0 dc {vcm + 0.3} sin({vcm + 0.3} 0.5m 20 0 0 0)
Ven2 elecn 0 dc {vcm} sin({vcm} 0.5m 20 0 0 180)
* up: supply and en ramp together
Vddu vddu 0 pwl(0 0 10u {vdd})
Rspu elecp inpu 10k
Rsnu elecn innu 10k
Xup inpu innu outu vrefu vddu vddu 0 sbp_channel
Cadcu outu 0 1p
* en: supply on, en low in the operating point, rising at 10 ms
Vdde vdde 0 {vdd}
Vene ene 0 pwl(0 0 10m 0 10.01m {vdd})
Rspe elecp inpe 10k
Rsne elecn inne 10k
Xen inpe inne oute vrefe ene vdde 0 sbp_channel
Cadce oute 0 1p
.save v(outu) v(vrefu) v(oute) v(vrefe) v(elecp) v(elecn) v(xup.enc) v(xen.enc) v(vddu) v(vdde)
.options trtol=1
.tran 0.25m 0.5 0 10u
.control
run
meas tran trel_up when v(xup.enc)=0.5*v(vddu) rise=1
meas tran trel_en when v(xen.enc)=0.5*v(vdde) rise=1
echo "$&trel_up" > rel_up.txt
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
