Fenmix output reflection at rf_out, LO at rest

.param if_dbm=-200 if_hz=290e6 if2_dbm=-200 if2_hz=319e6
.param lo_dbm=0 lo_on=0 lo_hz=5.51e9 port_ac=1
.param code_sign=0 code_mag0=0 code_mag1=0 code_mag2=0 code_mag3=0 code_mag4=0 code_mag5=0
.include fixture.spice

.control
ac lin 41 5.7e9 5.9e9
let s22 = db(2*v(rf_out) - 1)
meas ac s22_max_db max s22
meas ac s22_band_low_db find s22 at=5.7e9
meas ac s22_band_high_db find s22 at=5.9e9
ac dec 40 1e8 3e10
let s22_wide = db(2*v(rf_out) - 1)
meas ac s22_peak_db max s22_wide
ac lin 161 5e9 6.6e9
let s22_curve = db(2*v(rf_out) - 1)
wrdata s22_curve.txt s22_curve
.endc
.end
