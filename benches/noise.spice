Fenmix output noise density at 5.80 GHz, a .noise estimate with the LO at rest

.param if_dbm=-200 if_hz=290e6 if2_dbm=-200 if2_hz=319e6
.param lo_dbm=0 lo_on=0 lo_hz=5.51e9 port_ac=0
.param code_sign=0 code_mag0=0 code_mag1=0 code_mag2=0 code_mag3=0 code_mag4=0 code_mag5=0
.include fixture.spice

* ngspice has no periodic noise analysis, so the switching quad is taken at rest with its current shared.
.control
noise v(rf_out) vif1 lin 1 5.8e9 5.8e9
setplot noise1
let density = onoise_spectrum
let out_noise_dbm_hz = 10*log10(density*density/50/1e-3)
print out_noise_dbm_hz
.endc
.end
