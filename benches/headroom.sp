skybiopot headroom: margin of every saturated device of the core in the channel's quiescent point
* Each device's Vds comes from the channel's nodes; its Vdsat from a replica, a kit device of the
* same size whose terminals B sources hold at the original's voltages (so the extracted core,
* whose devices are renumbered, is read the same way). margin_mv is the least |Vds| - |Vdsat|;
* cm_lo_v and cm_hi_v bound the input common mode that keeps the pair and the tail saturated.
.include cells/sbp_core.spice
.include cells/sbp_channel.spice
.param vcm = {0.4*vdd}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vep elecp 0 dc {vcm + 0.3}
Ven2 elecn 0 dc {vcm}
Rsp elecp inp 10k
Rsn elecn inn 10k
* the channel as its two halves, so that the core's inner nets are probed by its own instance
Xcore xp xn out vbp en enc vdd 0 sbp_core
Xfe inp inn xp xn out vref enc en vbp ovl vdd 0 sbp_frontend
Cadc out 0 1p

* replica nodes
Br_tail r_tail 0 V = v(xcore.xota.tail)
Br_n1 r_n1 0 V = v(xcore.xota.n1)
Br_nm r_nm 0 V = v(xcore.xota.nm)
Br_s3 r_s3 0 V = v(xcore.xota.s3)
Br_s4 r_s4 0 V = v(xcore.xota.s4)
Br_s6 r_s6 0 V = v(xcore.xota.s6)
Br_xp r_xp 0 V = v(xp)
Br_xn r_xn 0 V = v(xn)
Br_vbp r_vbp 0 V = v(vbp)
Br_out r_out 0 V = v(out)
Br_s7 r_s7 0 V = v(xcore.xota.s7)
Br_vgr r_vgr 0 V = v(xcore.xota.vgr)
Br_nx r_nx 0 V = v(xcore.xbias.nx)
Br_bnr r_bnr 0 V = v(xcore.xbias.nr)
* replicas
Xr_ota_m1 r_n1 r_xp r_tail r_tail sky130_fd_pr__pfet_01v8_lvt w=1248 l=4 nf=64 ad=181 as=187 pd=1267 ps=1306
Xr_ota_m2 r_nm r_xn r_tail r_tail sky130_fd_pr__pfet_01v8_lvt w=1248 l=4 nf=64 ad=181 as=187 pd=1267 ps=1306
Xr_ota_m3 r_nm r_nm r_s3 0 sky130_fd_pr__nfet_01v8_lvt w=352 l=10 nf=8 ad=102.1 as=102.1 pd=708.6 ps=708.6
Xr_ota_m4 r_n1 r_nm r_s4 0 sky130_fd_pr__nfet_01v8_lvt w=352 l=10 nf=8 ad=102.1 as=102.1 pd=708.6 ps=708.6
Xr_ota_m5 r_tail r_vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=6 nf=16 ad=4.64 as=5.22 pd=36.6 ps=41.2
Xr_ota_m6 r_out r_n1 r_s6 0 sky130_fd_pr__nfet_01v8_lvt w=88 l=10 nf=2 ad=25.52 as=25.52 pd=177.2 ps=177.2
Xr_ota_m7 r_out r_vbp r_s7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=6 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xr_ota_m5r r_vgr r_vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xr_bias_m1 r_nx r_nx 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xr_bias_m2 r_vbp r_nx r_bnr 0 sky130_fd_pr__nfet_01v8 L=4 W=128 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86
Xr_bias_m3 r_vbp r_vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xr_bias_m4 r_nx r_vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
op
let vds_ota_m1 = abs(v(xcore.xota.n1) - v(xcore.xota.tail))
let m_ota_m1 = 1000*(vds_ota_m1 - abs(@m.xr_ota_m1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "m_ota_m1_mv = $&m_ota_m1"
let vds_ota_m2 = abs(v(xcore.xota.nm) - v(xcore.xota.tail))
let m_ota_m2 = 1000*(vds_ota_m2 - abs(@m.xr_ota_m2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "m_ota_m2_mv = $&m_ota_m2"
let vds_ota_m3 = abs(v(xcore.xota.nm) - v(xcore.xota.s3))
let m_ota_m3 = 1000*(vds_ota_m3 - abs(@m.xr_ota_m3.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "m_ota_m3_mv = $&m_ota_m3"
let vds_ota_m4 = abs(v(xcore.xota.n1) - v(xcore.xota.s4))
let m_ota_m4 = 1000*(vds_ota_m4 - abs(@m.xr_ota_m4.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "m_ota_m4_mv = $&m_ota_m4"
let vds_ota_m5 = abs(v(xcore.xota.tail) - v(vdd))
let m_ota_m5 = 1000*(vds_ota_m5 - abs(@m.xr_ota_m5.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "m_ota_m5_mv = $&m_ota_m5"
let vds_ota_m6 = abs(v(out) - v(xcore.xota.s6))
let m_ota_m6 = 1000*(vds_ota_m6 - abs(@m.xr_ota_m6.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "m_ota_m6_mv = $&m_ota_m6"
let vds_ota_m7 = abs(v(out) - v(xcore.xota.s7))
let m_ota_m7 = 1000*(vds_ota_m7 - abs(@m.xr_ota_m7.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "m_ota_m7_mv = $&m_ota_m7"
let vds_ota_m5r = abs(v(xcore.xota.vgr) - v(vdd))
let m_ota_m5r = 1000*(vds_ota_m5r - abs(@m.xr_ota_m5r.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "m_ota_m5r_mv = $&m_ota_m5r"
let vds_bias_m1 = abs(v(xcore.xbias.nx) - 0)
let m_bias_m1 = 1000*(vds_bias_m1 - abs(@m.xr_bias_m1.msky130_fd_pr__nfet_01v8[vdsat]))
echo "m_bias_m1_mv = $&m_bias_m1"
let vds_bias_m2 = abs(v(vbp) - v(xcore.xbias.nr))
let m_bias_m2 = 1000*(vds_bias_m2 - abs(@m.xr_bias_m2.msky130_fd_pr__nfet_01v8[vdsat]))
echo "m_bias_m2_mv = $&m_bias_m2"
let vds_bias_m3 = abs(v(vbp) - v(vdd))
let m_bias_m3 = 1000*(vds_bias_m3 - abs(@m.xr_bias_m3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "m_bias_m3_mv = $&m_bias_m3"
let vds_bias_m4 = abs(v(xcore.xbias.nx) - v(vdd))
let m_bias_m4 = 1000*(vds_bias_m4 - abs(@m.xr_bias_m4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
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
let vsg1 = v(xcore.xota.tail) - v(xp)
let vdsat1 = abs(@m.xr_ota_m1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vdsat5 = abs(@m.xr_ota_m5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let cm_hi_v = v(vdd) - vsg1 - vdsat5
let cm_lo_v = v(xcore.xota.nm) - vsg1 + vdsat1
let stack_room_v = v(vdd) - v(xcore.xota.vgr)
let xp_vref_mv = 1000*(v(xp) - v(vref))
let xn_vref_mv = 1000*(v(xn) - v(vref))
echo "margin_mv = $&margin_mv"
echo "cm_lo_v = $&cm_lo_v"
echo "cm_hi_v = $&cm_hi_v"
echo "stack_room_v = $&stack_room_v"
echo "xp_vref_mv = $&xp_vref_mv"
echo "xn_vref_mv = $&xn_vref_mv"
.endc
.end
