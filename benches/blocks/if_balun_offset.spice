IF balun input-referred offset

* supply, and the bias block fed 100 uA from vcc
vcc vcc 0 {vdd}
iiref vcc iref dc 100u
riref vcc iref 10meg
xbias vcc 0 iref vbn vbp vb_if vb_lo vb_ob vb_dac bias

* input held at vb_if
vin if_in vb_if dc 0

xdut vcc 0 if_in if_p if_n vb_if vbp if_balun

* next stages, the trim DAC at code 0 and the Gilbert core with its LO balun at rest, into the output balun and match
xdac vcc 0 if_p if_n vb_dac 0 0 0 0 0 0 0 trim_dac
xlo vcc 0 lo_in lo_p lo_n vb_lo vbn lo_balun
xcore vcc 0 if_p if_n lo_p lo_n mix_p mix_n vbp gilbert_core
xob vcc 0 mix_p mix_n ob_out vb_ob output_balun
xmatch ob_out rf_out 0 rf_match
rload rf_out 0 50

.control
* output offset at rest
op
let vout_mv = 1000*(v(if_p) - v(if_n))
* DC gain from the pair input
tf v(if_p,if_n) vin
let gain_dc = transfer_function
let vout_mv = op1.vout_mv
let offset_mv = vout_mv/gain_dc
print vout_mv gain_dc offset_mv
.endc
.end
