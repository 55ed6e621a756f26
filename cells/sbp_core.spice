* sbp_core: the drawn core of skybiopot, the bias and the OTA and nothing else.
* Hand-written. Ports: inp inn out vbp en vdd vss (architecture section 2, plus vbp: see below).
* vbp, the bias line of PMOS gates, is a port: the start-up bench reads the bias current through it
* (a probe unit at the port, so the same deck serves the extracted core), and a multichannel version
* shares it. en is driven by sbp_settle's enc in the channel.
.subckt sbp_core inp inn out vbp en vdd vss
Xbias vbp en vdd vss sbp_bias
Xota  inp inn out vbp en vdd vss sbp_ota
.ends sbp_core
