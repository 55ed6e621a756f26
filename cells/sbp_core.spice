* sbp_core: the drawn core of skybiopot, bias and OTA
* en enables the bias (and with it the first stage), run the second stage; vbp is a port for
* the start-up bench's probe and for a bias shared between channels.
.subckt sbp_core inp inn out vbp en run vdd vss
Xbias vbp en vdd vss sbp_bias
Xota  inp inn out vbp run vdd vss sbp_ota
.ends sbp_core
