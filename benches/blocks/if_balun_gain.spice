IF balun gain, match and operating point

* supply
vcc vcc 0 {vdd}

* tail bias stand-in, 250 uA a unit
ibn vcc dbn 250u
xqbn dbn dbn ebn 0 npn13G2
xrbn ebn 0 0 rppd w=1u l=1.3u
ebn vbn 0 dbn 0 1

* vb_if stand-in, vcc - 0.55 V through 200 ohm
eif vbif_src 0 vcc 0 1
vif vbif_src vbif_int 0.55
rif vbif_int vb_if 200

* 50 ohm source, AC coupled
vs sig 0 dc 0 ac 1
rs sig src 50
cs src if_in 10n

xdut vcc 0 if_in if_p if_n vb_if vbn if_balun

* Gilbert IF pair load, 8 units a side at 250 uA
vgc gc 0 {vdd-1.0}
xgp1 gc if_p gep 0 npn13G2
xgp2 gc if_p gep 0 npn13G2
xgp3 gc if_p gep 0 npn13G2
xgp4 gc if_p gep 0 npn13G2
xgp5 gc if_p gep 0 npn13G2
xgp6 gc if_p gep 0 npn13G2
xgp7 gc if_p gep 0 npn13G2
xgp8 gc if_p gep 0 npn13G2
xgn1 gc if_n gen 0 npn13G2
xgn2 gc if_n gen 0 npn13G2
xgn3 gc if_n gen 0 npn13G2
xgn4 gc if_n gen 0 npn13G2
xgn5 gc if_n gen 0 npn13G2
xgn6 gc if_n gen 0 npn13G2
xgn7 gc if_n gen 0 npn13G2
xgn8 gc if_n gen 0 npn13G2
rgep gep gt 37
rgen gen gt 37
igt gt 0 4m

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
