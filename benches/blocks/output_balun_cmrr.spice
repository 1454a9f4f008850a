output balun common-mode rejection at 5.51 GHz

* Supply and the core's 160 ohm loads at vcc - 0.32 V
vcc vcc 0 {vdd}
.options rshunt=1e12
vmix mix_dc 0 {vdd - 0.32}

* Set vb_ob with a replica Q4 unit at 4.5 mA / 8 and its scaled bias resistor
iob vcc ob_rep 562.5u
xq_ob_rep ob_rep ob_rep_b ob_rep_e 0 npn13G2 Nx=1
xr_ob_rep ob_rep_e 0 0 rsil w=1u l=33u
rob_rep ob_rep_b vb_ob 16k
evb_ob vb_ob 0 table {v(ob_rep)} = (0, 0) (1.5, 1.5)

* Drive differentially, half a volt a side
vdp dp mix_dc dc 0 ac 0.5
vdn dn mix_dc dc 0 ac 0.5 180
rdp dp dmix_p 160
rdn dn dmix_n 160
xdiff vcc 0 dmix_p dmix_n dob vb_ob output_balun
cdob dob dout 10n
rdout dout 0 50

* Drive in common mode, one volt
vcp cp mix_dc dc 0 ac 1
rcp cp cmix_p 160
rcn cp cmix_n 160
xcomm vcc 0 cmix_p cmix_n cob vb_ob output_balun
ccob cob cout 10n
rcout cout 0 50

.control

* Check the stack current of each copy
op
let stack_ma = (-i(vcc) * 1000 - 0.5625) / 2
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
