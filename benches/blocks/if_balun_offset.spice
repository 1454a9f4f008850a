IF balun input-referred offset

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

* input held at vb_if
vin if_in vb_if dc 0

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
