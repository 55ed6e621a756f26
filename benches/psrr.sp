skybiopot psrr: supply and reference rejection of the whole channel
* 1 Vac on vdd over its DC; the electrodes quiet through 10 kohm each, on ac.sp's DC (300 mV
* offset), en high from its own quiet source, 1 pF SAR load.
* a_out_vref_db, a_out_db, a_vref_db: 20 log10 of |out - vref|, |out|, |vref| per volt on vdd.
* psrr_in_db = gain_db - a_out_vref_db: referred to the input, for an ADC referenced to vref.
* psrr_out_in_db = gain_db - a_out_db: the same for an ADC referenced to ground or its own reference.
* gain_db: the channel's 20 Hz differential gain, same deck, same operating point.
* psrr_response.txt: frequency, |out - vref| dB, frequency, |out| dB per volt on vdd, 1 Hz to 100 kHz.
* ref_in_pct: a white current into vref (the divider's 4kTR, as a Norton source) over 0.5 Hz to
*   1 kHz: the rms of out - vref over the 20 Hz gain, as % of the rms it makes on vref.
.include cells/sbp_core.spice
.include cells/sbp_channel.spice
.param vcm = {0.4*vdd}
Vdd vdd 0 dc {vdd} ac 0
Ven en 0 {vdd}
Vep elecp 0 dc {vcm + 0.3} ac 0.5
Ven2 elecn 0 dc {vcm} ac 0.5 180
Rsp elecp inp 10k
Rsn elecn inn 10k
Xch inp inn out vref ovl en vdd 0 sbp_channel
Cadc out 0 1p
* the divider's noise current into vref, on for the reference run only
Iref 0 vref dc 0 ac 0
.save v(out) v(vref)
.control
set ok = 1
* differential gain at 20 Hz
ac lin 1 20 20
set pdm = $curplot
let f = real(frequency)
if abs(f - 20) > 1e-9
  set ok = 0
end
let adm = mag(v(out) - v(vref))
* supply alone at 100 Hz
alter Vep acmag = 0
alter Ven2 acmag = 0
alter Vdd acmag = 1
ac lin 1 100 100
set pps = $curplot
strcmp same $pps $pdm
if $same = 0
  set ok = 0
end
let f = real(frequency)
if abs(f - 100) > 1e-9
  set ok = 0
end
let aov = mag(v(out) - v(vref))
let aout = mag(v(out))
let avref = mag(v(vref))
* supply transfers for the plot
ac dec 20 1 100k
set psw = $curplot
strcmp same $psw $pps
if $same = 0
  set ok = 0
end
let n = length(frequency)
if n <> 101
  set ok = 0
end
let hovdb = db(v(out) - v(vref))
let houtdb = db(v(out))
wrdata psrr_response.txt hovdb houtdb
* reference alone: a white current into vref, 0.5 Hz to 1 kHz; band powers by trapezoids
alter Vdd acmag = 0
alter Iref acmag = 1
ac dec 20 0.5 1k
set prf = $curplot
strcmp same $prf $psw
if $same = 0
  set ok = 0
end
let f = real(frequency)
let nf = length(f)
if (nf < 60) | (abs(f[0] - 0.5) > 1e-9) | (abs(f[nf - 1] - 1000) > 1e-6)
  set ok = 0
end
let ph = mag(v(out) - v(vref))^2
let pz = mag(v(vref))^2
let sh = 0
let sz = 0
let i = 1
while i < nf
  let sh = sh + 0.5*(ph[i] + ph[i - 1])*(f[i] - f[i - 1])
  let sz = sz + 0.5*(pz[i] + pz[i - 1])*(f[i] - f[i - 1])
  let i = i + 1
end
let adm = {$pdm}.adm
let aov = {$pps}.aov
let aout = {$pps}.aout
let avref = {$pps}.avref
* positive tests, so that a nan or a missing vector fails them
set finite = 0
if (adm > 0) & (aov > 0) & (aout > 0) & (avref > 0) & (adm < 1e6) & (aov < 1e6) & (aout < 1e6) & (avref < 1e6) & (sh > 0) & (sz > 0)
  set finite = 1
end
if ($ok = 1) & ($finite = 1)
  let gain_db = 20*log10(adm)
  let a_out_vref_db = 20*log10(aov)
  let a_out_db = 20*log10(aout)
  let a_vref_db = 20*log10(avref)
  let psrr_in_db = gain_db - a_out_vref_db
  let psrr_out_in_db = gain_db - a_out_db
  let ref_in_pct = 100*sqrt(sh/sz)/adm
  echo "gain_db = $&gain_db"
  echo "a_out_vref_db = $&a_out_vref_db"
  echo "a_out_db = $&a_out_db"
  echo "a_vref_db = $&a_vref_db"
  echo "psrr_in_db = $&psrr_in_db"
  echo "psrr_out_in_db = $&psrr_out_in_db"
  echo "ref_in_pct = $&ref_in_pct"
else
  echo "psrr: an analysis or measure failed: no figures"
end
.endc
.end
