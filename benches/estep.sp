skybiopot estep: recovery of the channel after a 300 mV electrode step
* Rows restore_elecp and restore_elecn (estep.t_rec_ms, 0.3 s records), and make estep (1 s). From
* the quiescent point with en high, a 2 mVpp 20 Hz differential tone over the 300 mV electrode
* offset (10 kohm each side, 1 pF load); at 0.1 s elec+ steps by stepp and elec- by stepn. The deck
* writes time, out - vref, the tone and run (enc as a share of vdd) to estep_wave.txt, and ovl to
* estep_ovl.txt. benches/settle.py fits the 20 Hz tone and the mean in 50 ms windows: t_rec_ms is
* the start of the first window from which on every window has the tone's amplitude within 0.5 dB
* of 40 dB and its mean within 100 mV of vref, and at least the last release (run rising); run
* must be high at the end; a record that ends unready gives its length after the step as a lower
* bound, so that the rows fail on a figure. t_rec_vector_ms judges the tone's phase too (printed only).
.include cells/sbp_core.spice
.include cells/sbp_channel.spice
.param stepp = 0
.param stepn = 0
.param trec = 30
.param vcm = {0.4*vdd}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vep elecp ep0 dc {vcm + 0.3} sin({vcm + 0.3} 0.5m 20 0 0 0)
Vsp ep0 0 dc 0 pwl(0 0 0.1 0 0.10001 {stepp})
Ven2 elecn en0 dc {vcm} sin({vcm} 0.5m 20 0 0 180)
Vsn en0 0 dc 0 pwl(0 0 0.1 0 0.10001 {stepn})
Rsp elecp inp 10k
Rsn elecn inn 10k
Xch inp inn out vref ovl en vdd 0 sbp_channel
Cadc out 0 1p
.save v(out) v(vref) v(elecp) v(elecn) v(ep0) v(en0) v(ovl) v(xch.enc) v(vdd)
* The step is held at 20 us: across a restore's release a 0.5 ms step let the kit's behavioural
* res_xhigh_po divider converge to a false solution (vref at 3.8 V, one node at -3e6 V). trtol = 1:
* at the default the hold timer's crossing came 0.5 ms late (1.92 against 1.43 ms at tt).
.options trtol=1
.tran 0.1m {trec} 0 20u
.control
run
linearize v(out) v(vref) v(elecp) v(elecn) v(ep0) v(en0) v(xch.enc) v(ovl) v(vdd)
let x = v(out) - v(vref)
let vin = v(elecp) - v(ep0) - v(elecn) + v(en0) - 0.3
set wr_singlescale
let enc_on = v(xch.enc)/v(vdd)
let ovl_on = v(ovl)/v(vdd)
wrdata estep_wave.txt x vin enc_on
wrdata estep_ovl.txt ovl_on
.endc
.end
