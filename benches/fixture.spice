* Fenmix test fixture
* A bench sets, before the include and once each: if_dbm if_hz if2_dbm if2_hz lo_dbm lo_on lo_hz port_ac
* code_sign and code_mag0 to code_mag5 (0 or 1).

.include ../ip/fenmix.spice

* source amplitudes into 50 ohm
.param if_emf={2*sqrt(0.1*pwr(10, if_dbm/10))}
.param if2_emf={2*sqrt(0.1*pwr(10, if2_dbm/10))}
.param lo_emf={lo_on*2*sqrt(0.1*pwr(10, lo_dbm/10))}

* supply and reference
vcc vcc 0 {vdd}
iiref vcc iref dc 100u
riref vcc iref 10meg

* tone envelope
* Each tone rises as a raised cosine over the 6.9 ns of settling, because a tone that
* starts at full amplitude leaves a DC step on the coupling capacitors and the bias
* decoupling, which reads as LO feedthrough.
.param ramp_s=6.8966e-9
.func envelope(t) {t < ramp_s ? 0.5*(1 - cos(pi*t/ramp_s)) : 1}

* IF source, 50 ohm, coupled through 10 nF
bif1 if_tone1 0 v = {if_emf}*envelope(time)*sin(2*pi*{if_hz}*time)
bif2 if_tone2 if_tone1 v = {if2_emf}*envelope(time)*sin(2*pi*{if2_hz}*time)
vif1 if_emf if_tone2 dc 0 ac {1 - port_ac}
rif if_emf if_src 50
cif if_src if_in 10n

* LO source, 50 ohm, coupled through 10 nF
blo lo_emf 0 v = {lo_emf}*envelope(time)*sin(2*pi*{lo_hz}*time)
rlo lo_emf lo_src 50
clo lo_src lo_in 10n

* trim bits through 1 kohm
vtrim_sign sign_src 0 {code_sign*vdd}
vtrim_mag0 mag0_src 0 {code_mag0*vdd}
vtrim_mag1 mag1_src 0 {code_mag1*vdd}
vtrim_mag2 mag2_src 0 {code_mag2*vdd}
vtrim_mag3 mag3_src 0 {code_mag3*vdd}
vtrim_mag4 mag4_src 0 {code_mag4*vdd}
vtrim_mag5 mag5_src 0 {code_mag5*vdd}
rtrim_sign sign_src trim_sign 1k
rtrim_mag0 mag0_src trim_mag0 1k
rtrim_mag1 mag1_src trim_mag1 1k
rtrim_mag2 mag2_src trim_mag2 1k
rtrim_mag3 mag3_src trim_mag3 1k
rtrim_mag4 mag4_src trim_mag4 1k
rtrim_mag5 mag5_src trim_mag5 1k

* mixer
xdut vcc 0 if_in lo_in rf_out iref trim_sign trim_mag0 trim_mag1 trim_mag2 trim_mag3 trim_mag4 trim_mag5 fenmix

* 50 ohm load, also the S22 port
rload rf_out port 50 noisy=0
vport port 0 dc 0 ac {port_ac}
