IF balun gain, match and operating point

* supply, and the bias block fed 100 uA from vcc
vcc vcc 0 {vdd}
iiref vcc iref dc 100u
riref vcc iref 10meg
xbias vcc 0 iref vbn vbp vb_if vb_lo vb_ob vb_dac bias

* 50 ohm source, AC coupled
vs sig 0 dc 0 ac 1
rs sig src 50
cs src if_in 10n

xdut vcc 0 if_in if_p if_n vb_if vbp if_balun

* next stages, the trim DAC at code 0 and the Gilbert core with its LO balun at rest, into the output balun and match
xdac vcc 0 if_p if_n vb_dac 0 0 0 0 0 0 0 trim_dac
xlo vcc 0 lo_in lo_p lo_n vb_lo vbn lo_balun
xcore vcc 0 if_p if_n lo_p lo_n mix_p mix_n vbp gilbert_core
xob vcc 0 mix_p mix_n ob_out vb_ob output_balun
xmatch ob_out rf_out 0 rf_match
rload rf_out 0 50

.control
* operating point
op
let vdd_v = v(vcc)
let if_p_dc = v(if_p)
let if_n_dc = v(if_n)
let d_if = vdd_v - (v(if_p)+v(if_n))/2
let vb_if_dc = v(vb_if)
let tail_v = v(xdut.tail)
let vce_a = v(if_n) - v(xdut.ea)
let vce_b = v(if_p) - v(xdut.eb)
let vce_tail = v(xdut.tail) - v(xdut.et1)
print if_p_dc if_n_dc d_if vb_if_dc tail_v vce_a vce_b vce_tail
* gain and match at 290 MHz
ac lin 1 290meg 290meg
let gain = mag(v(if_p,if_n)/v(if_in))
let gain_db = db(v(if_p,if_n)/v(if_in))
let phase_deg = 180/pi*cph(v(if_p,if_n)/v(if_in))
let gain_emf = mag(v(if_p,if_n)/v(sig))
let s11_db = db(2*v(src)/v(sig) - 1)
let vbif_ratio = mag(v(vb_if)/v(if_in))
print gain gain_db phase_deg gain_emf s11_db vbif_ratio
.endc
.end
