rf match output reflection with the quad at rest

* Supply
vcc vcc 0 {vdd}
.options rshunt=1e12

* Set vbn with a replica tail unit at 250 uA
itail vcc tail_rep 250u
xq_tail_rep tail_rep tail_rep_b tail_rep_e 0 npn13G2 Nx=1
xr_tail_rep tail_rep_e 0 0 rppd w=1u l=1.3u
rtail_rep tail_rep_b vbn 1k
evbn vbn 0 table {v(tail_rep)} = (0, 0) (1.5, 1.5)

* Set vb_ob with a replica Q4 unit at 4.5 mA / 8 and its scaled bias resistor
iob vcc ob_rep 562.5u
xq_ob_rep ob_rep ob_rep_b ob_rep_e 0 npn13G2 Nx=1
xr_ob_rep ob_rep_e 0 0 rsil w=1u l=33u
rob_rep ob_rep_b vb_ob 16k
evb_ob vb_ob 0 table {v(ob_rep)} = (0, 0) (1.5, 1.5)

* Hold IF and LO at rest, lo_p = lo_n
vif if_src 0 {vdd - 0.7}
rifp if_src if_p 1.4k
rifn if_src if_n 1.4k
vlo lo_src 0 {vdd - 0.1}
rlop lo_src lo_p 100
rlon lo_src lo_n 100

* Blocks under test and the 50 ohm port
xcore vcc 0 if_p if_n lo_p lo_n mix_p mix_n vbn gilbert_core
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
