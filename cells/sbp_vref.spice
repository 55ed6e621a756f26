* sbp_vref: vref = 0.4 vdd from a filtered res_xhigh_po divider
* Not gated by en: a floating vref would drift to vss while disabled and drag the held nodes with it.
* ngspice simulates the xhigh body without 4kTR noise and without its temperature coefficient, so
* the divider's noise and its hot current are added by hand (vref_op).
.subckt sbp_vref vref vdd vss

* divider, three units over two
* w 0.35: the narrowest kit width, least area at 7.4 kohm/um; l 678: 5.0 Mohm a unit, 25 Mohm in
* all, so 94 nA at ff_hot (1.8 V, rs -15%, -10% at 70 C) and 60 nA at tt; Thevenin 6 Mohm
XR5 vdd n4   vss sky130_fd_pr__res_xhigh_po w=0.35 l=678
XR4 n4  n3   vss sky130_fd_pr__res_xhigh_po w=0.35 l=678
XR3 n3  vref vss sky130_fd_pr__res_xhigh_po w=0.35 l=678
XR2 vref n1  vss sky130_fd_pr__res_xhigh_po w=0.35 l=678
XR1 n1  vss  vss sky130_fd_pr__res_xhigh_po w=0.35 l=678

* filter, 12 units of 22 x 22 um
* 11.8 pF, >= 10 pF at cap low; bottom plate (c1) on vss, so its parasitic is shorted
XC1  vref vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XC2  vref vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XC3  vref vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XC4  vref vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XC5  vref vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XC6  vref vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XC7  vref vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XC8  vref vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XC9  vref vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XC10 vref vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XC11 vref vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XC12 vref vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* start guess for the operating point
* The kit's xhigh body is a behavioural resistor without voltage limiting: at the channel's first
* Newton steps (ss_cold) it overflowed, gmin and source stepping failed, and the transient op that
* ngspice falls back to left vref at 0.25 vdd. Starting the divider near its own voltages avoids it.
* A transient with uic starts from these values, so power-up decks start from an op with vdd off.
.nodeset v(vref)=0.6 v(n1)=0.3 v(n3)=0.9 v(n4)=1.2

* wire estimates
Cw4 n1  vss 5f $ wire estimate
Cw5 n3  vss 5f $ wire estimate
Cw6 n4  vss 5f $ wire estimate
.ends sbp_vref
