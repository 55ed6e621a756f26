skybiopot stab: loop gain of the channel's feedback loop, by Tian's method
* Row pm (stab.pm_deg), every corner. The loop is broken between sbp_core's out (node oc) and
* sbp_frontend's out (node out), the two cells that sbp_channel joins there, with the 1 pF SAR
* load on out. A zero-volt probe in series (vi) and a zero-amp one into oc (ii) take two AC
* runs; T = -1/(1 - 1/(2 (i1 v2 - v1 i2) + v1 + i2)), with v = v(oc) and i = i(vi) of run 1
* (voltage injected) and run 2 (current injected). Every unity crossing from 1 mHz to 100 MHz
* is read; pm_deg is the worst, gm_db the gain margin where the phase crosses -180 degrees.
* No unity crossing prints no pm_deg, so the row fails.
.include cells/sbp_core.spice
.include cells/sbp_channel.spice
.param vcm = {0.4*vdd}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vep elecp 0 dc {vcm + 0.3}
Ven2 elecn 0 dc {vcm}
Rsp elecp inp 10k
Rsn elecn inn 10k
Xcore xp xn oc vbp en enc vdd 0 sbp_core
Xfe inp inn xp xn out vref enc en vbp ovl vdd 0 sbp_frontend
vi oc out dc 0 ac 1
ii 0 oc dc 0 ac 0
Cadc out 0 1p
.save v(oc) i(vi)
.control
ac dec 40 1m 100meg
let v1 = v(oc)
let i1 = i(vi)
alter vi acmag = 0
alter ii acmag = 1
ac dec 40 1m 100meg
let v2 = v(oc)
let i2 = i(vi)
let d = 2*(ac1.i1*v2 - ac1.v1*i2) + ac1.v1 + i2
let tl = -1/(1 - 1/d)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let f = frequency
let n = length(f)
let k = 1
let ncross = 0
let pm_worst = 1e9
let fc = 0
let gm_worst = 1e9
while k < n
  if (tdb[k-1] > 0) & (tdb[k] <= 0) | (tdb[k-1] <= 0) & (tdb[k] > 0)
    let w = tdb[k-1]/(tdb[k-1] - tdb[k])
    let phc = tph[k-1] + w*(tph[k] - tph[k-1])
    let pmk = 180 + phc
    if ncross = 0
      let fc = f[k-1] + w*(f[k] - f[k-1])
    end
    if pmk < pm_worst
      let pm_worst = pmk
    end
    let ncross = ncross + 1
  end
  if (tph[k-1] > -180) & (tph[k] <= -180) & (tdb[k] < 0)
    let gmk = -tdb[k]
    if gmk < gm_worst
      let gm_worst = gmk
    end
  end
  let k = k + 1
end
let t_lf_db = tdb[0]
echo "crossings = $&ncross"
echo "t_lf_db = $&t_lf_db"
if ncross > 0
  let pm_deg = real(pm_worst)
  let f_c_hz = real(fc)
  echo "pm_deg = $&pm_deg"
  echo "f_c_hz = $&f_c_hz"
end
if gm_worst < 1e9
  let gm_db = real(gm_worst)
  echo "gm_db = $&gm_db"
end
.endc
.end
