skybiopot headroom: operating point of every saturated device of the core at the corner
* Not a row (design review, findings 1 and 3): from the quiescent point of the whole channel,
* each saturated MOS of sbp_ota and sbp_bias prints |Vds| - |Vdsat| in mV; margin_mv is the
* least of them, with the OTA's input common-mode window (cm_lo_v, cm_hi_v: the pair and the
* tail saturated) against vref. The make target runs it at 1.35 V at each corner. Device
* parameters need the schematic's names (signoff sim --schematic).
.include cells/sbp_core.spice
.include cells/sbp_channel.spice
.param vcm = {0.4*vdd}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vep elecp 0 dc {vcm + 0.3}
Ven2 elecn 0 dc {vcm}
Rsp elecp inp 10k
Rsn elecn inn 10k
Xch inp inn out vref en vdd 0 sbp_channel
Cadc out 0 1p
.control
op
let m_ota_m1 = 1000*(abs(@m.xch.xcore.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xch.xcore.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "m_ota_m1_mv = $&m_ota_m1"
let m_ota_m2 = 1000*(abs(@m.xch.xcore.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xch.xcore.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "m_ota_m2_mv = $&m_ota_m2"
let m_ota_m3 = 1000*(abs(@m.xch.xcore.xota.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xcore.xota.xm3.msky130_fd_pr__nfet_01v8[vdsat]))
echo "m_ota_m3_mv = $&m_ota_m3"
let m_ota_m4 = 1000*(abs(@m.xch.xcore.xota.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xcore.xota.xm4.msky130_fd_pr__nfet_01v8[vdsat]))
echo "m_ota_m4_mv = $&m_ota_m4"
let m_ota_m5 = 1000*(abs(@m.xch.xcore.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xch.xcore.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "m_ota_m5_mv = $&m_ota_m5"
let m_ota_m6 = 1000*(abs(@m.xch.xcore.xota.xm6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xcore.xota.xm6.msky130_fd_pr__nfet_01v8[vdsat]))
echo "m_ota_m6_mv = $&m_ota_m6"
let m_ota_m7 = 1000*(abs(@m.xch.xcore.xota.xm7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xch.xcore.xota.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "m_ota_m7_mv = $&m_ota_m7"
let m_ota_m5r = 1000*(abs(@m.xch.xcore.xota.xm5r.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xch.xcore.xota.xm5r.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "m_ota_m5r_mv = $&m_ota_m5r"
let m_bias_m1 = 1000*(abs(@m.xch.xcore.xbias.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xcore.xbias.xm1.msky130_fd_pr__nfet_01v8[vdsat]))
echo "m_bias_m1_mv = $&m_bias_m1"
let m_bias_m2 = 1000*(abs(@m.xch.xcore.xbias.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xcore.xbias.xm2.msky130_fd_pr__nfet_01v8[vdsat]))
echo "m_bias_m2_mv = $&m_bias_m2"
let m_bias_m3 = 1000*(abs(@m.xch.xcore.xbias.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xch.xcore.xbias.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "m_bias_m3_mv = $&m_bias_m3"
let m_bias_m4 = 1000*(abs(@m.xch.xcore.xbias.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xch.xcore.xbias.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "m_bias_m4_mv = $&m_bias_m4"
let allm = vector(12)
let allm[0] = m_ota_m1
let allm[1] = m_ota_m2
let allm[2] = m_ota_m3
let allm[3] = m_ota_m4
let allm[4] = m_ota_m5
let allm[5] = m_ota_m6
let allm[6] = m_ota_m7
let allm[7] = m_ota_m5r
let allm[8] = m_bias_m1
let allm[9] = m_bias_m2
let allm[10] = m_bias_m3
let allm[11] = m_bias_m4
let margin_mv = vecmin(allm)
let vsg1 = v(xch.xcore.xota.tail) - v(xch.xp)
let vdsat1 = abs(@m.xch.xcore.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vdsat5 = abs(@m.xch.xcore.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let cm_hi_v = v(vdd) - vsg1 - vdsat5
let cm_lo_v = v(xch.xcore.xota.nm) - vsg1 + vdsat1
let vref_v = v(vref)
let stack_top_v = v(xch.xcore.xota.vgr)
let stack_room_v = v(vdd) - stack_top_v
echo "margin_mv = $&margin_mv"
echo "cm_lo_v = $&cm_lo_v"
echo "cm_hi_v = $&cm_hi_v"
echo "vref_v = $&vref_v"
echo "stack_room_v = $&stack_room_v"
let xp_vref_mv = 1000*(v(xch.xp) - v(vref))
let xn_vref_mv = 1000*(v(xch.xn) - v(vref))
echo "xp_vref_mv = $&xp_vref_mv"
echo "xn_vref_mv = $&xn_vref_mv"
.endc
.end
