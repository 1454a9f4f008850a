output balun common-mode rejection at 5.51 GHz

* Supplies, and the core's loads at their drop below vcc
* The balun copies take their own supply source, so their stack current reads apart from the bias.
* The core outputs are modelled by their DC level and their load resistance, because the balun
* alone is judged here. r_load and d_load follow the core's R_L and D_L.
.param r_load=112 d_load=0.23
vcc vcc 0 {vdd}
vstack stack_vcc 0 {vdd}
vmix mix_dc 0 {vdd - d_load}

* Bias each copy from its own bias block, fed 100 uA from vcc
iiref_d vcc iref_d dc 100u
riref_d vcc iref_d 10meg
xbias_d vcc 0 iref_d vbn_d vcas_d vb_if_d vb_lo_d vb_ob_d vb_dac_d bias
iiref_c vcc iref_c dc 100u
riref_c vcc iref_c 10meg
xbias_c vcc 0 iref_c vbn_c vcas_c vb_if_c vb_lo_c vb_ob_c vb_dac_c bias

* Drive differentially, half a volt a side
vdp dp mix_dc dc 0 ac 0.5
vdn dn mix_dc dc 0 ac 0.5 180
rdp dp dmix_p {r_load}
rdn dn dmix_n {r_load}
xdiff stack_vcc 0 dmix_p dmix_n dob vb_ob_d output_balun
xmatch_d dob dout 0 rf_match
rdout dout 0 50

* Drive in common mode, one volt
vcp cp mix_dc dc 0 ac 1
rcp cp cmix_p {r_load}
rcn cp cmix_n {r_load}
xcomm stack_vcc 0 cmix_p cmix_n cob vb_ob_c output_balun
xmatch_c cob cout 0 rf_match
rcout cout 0 50

.control

* Check the stack current of each copy
op
let stack_ma = -1000 * i(vstack) / 2
print stack_ma

* Compare the two paths at the LO frequency
ac lin 1 5.51e9 5.51e9
let diff_gain = abs(v(dout))
let comm_gain = abs(v(cout))
let diff_gain_db = db(diff_gain)
let cmrr_db = db(diff_gain / comm_gain)
print diff_gain_db
print cmrr_db
.endc
.end
