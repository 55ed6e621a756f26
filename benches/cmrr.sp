skybiopot cmrr: common-mode rejection of the whole channel at 50 Hz
* Row cmrr (cmrr.cmrr_db), worst of 20 mismatch samples, at 1.35 V (the row's `at`).
* The same circuit (one mismatch draw) is driven twice at 50 Hz through the 10 kohm sources:
* differentially (1 Vac between the electrodes) and in common mode (1 Vac on both).
* cmrr_db = 20 log10(|Adm| / |Acm|), both gains to v(out, vref).
.include cells/sbp_core.spice
.include cells/sbp_channel.spice
.param vcm = {0.4*vdd}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vep elecp 0 dc {vcm + 0.3} ac 0.5
Ven2 elecn 0 dc {vcm} ac 0.5 180
Rsp elecp inp 10k
Rsn elecn inn 10k
Xch inp inn out vref ovl en vdd 0 sbp_channel
Cadc out 0 1p
.save v(out) v(vref)
.control
ac lin 1 50 50
let adm = mag(v(out) - v(vref))
alter Vep acmag = 1
alter Ven2 acmag = 1
alter Ven2 acphase = 0
ac lin 1 50 50
let acm = mag(v(out) - v(vref))
let cmrr_db = 20*log10(ac1.adm/acm)
let adm_db = 20*log10(ac1.adm)
let acm_db = 20*log10(acm)
echo "cmrr_db = $&cmrr_db"
echo "adm_db = $&adm_db"
echo "acm_db = $&acm_db"
.endc
.end
