rf match output reflection with the quad at rest

* Supply, and the bias block fed 100 uA from vcc
vcc vcc 0 {vdd}
.options rshunt=1e12
iiref vcc iref dc 100u
riref vcc iref 10meg
xbias vcc 0 iref vbn vbp vb_if vb_lo vb_ob vb_dac bias

* Hold IF and LO at rest, each balun's input on its own termination
xif vcc 0 if_in if_p if_n vb_if vbp if_balun
xdac vcc 0 if_p if_n vb_dac 0 0 0 0 0 0 0 trim_dac
xlo vcc 0 lo_in lo_p lo_n vb_lo vbn lo_balun

* Blocks under test and the 50 ohm port
xcore vcc 0 if_p if_n lo_p lo_n mix_p mix_n vbp gilbert_core
xob vcc 0 mix_p mix_n ob_out vb_ob output_balun
xmatch ob_out rf_out 0 rf_match
vport port 0 dc 0 ac 1
rport port rf_out 50

.control

* Sweep the band, then 0.1 to 30 GHz
ac lin 21 5.7e9 5.9e9
let s22_band = db(2 * v(rf_out) - 1)
meas ac s22_max_db max s22_band
ac dec 40 1e8 3e10
let s22_wide = db(2 * v(rf_out) - 1)
meas ac s22_peak_db max s22_wide
meas ac s22_peak_above_1g_db max s22_wide from=1e9 to=3e10
.endc
.end
