core_ol: sbp_core open loop with the channel's loads and its own bias
* inn (xn) is closed to out at DC through 1 Tohm and held to vref in AC by 1 F, so the operating
* point is the channel's; out carries the 1 pF ADC and Cf, xn Cin and Cf. gbw_khz = |A| f at 1 kHz,
* where the channel's loop crosses.
.include cells/sbp_core.spice
Vdd vdd 0 {vdd}
Vref vref 0 {0.4*vdd}
Vin xp vref dc 0 ac 1
Rfb out xn 1e12
Cbig xn vref 1
Cin xn vref 50p
Cf xn out 0.5p
Cl out 0 1p
Xc xp xn out vbp vdd vdd vdd 0 sbp_core
.control
save v(out)
ac dec 20 1 10meg
let amag = mag(v(out))
meas ac a1 find amag at=1
meas ac a1k find amag at=1k
meas ac f_u when amag=1 fall=1
let a0_db = 20*log10(a1)
let gbw_khz = a1k
let f_u_khz = f_u/1e3
echo "a0_db = $&a0_db"
echo "gbw_khz = $&gbw_khz"
echo "f_u_khz = $&f_u_khz"
.endc
.end
