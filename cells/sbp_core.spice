* sbp_core: the drawn core of skybiopot, the bias and the OTA and nothing else.
* Hand-written. Ports: inp inn out vbp en vdd vss (architecture section 2, plus vbp: see below).
* vbp, the bias line of PMOS gates, is a port: sbp_settle mirrors its timer current from it.
.subckt sbp_core inp inn out vbp en vdd vss
Xbias vbp en vdd vss sbp_bias
Xota  inp inn out vbp vdd vss sbp_ota
.ends sbp_core
