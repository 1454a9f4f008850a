Fenmix two-tone intermodulation, two -31 dBm tones at 261 and 319 MHz

.param if_dbm=-31 if_hz=261e6 if2_dbm=-31 if2_hz=319e6
.param lo_dbm=0 lo_on=1 lo_hz=5.51e9 port_ac=0
.param code_sign=0 code_mag0=0 code_mag1=0 code_mag2=0 code_mag3=0 code_mag4=0 code_mag5=0
.include fixture.spice

* settle 6.9 ns, then one period of the 29 MHz grid
.tran 1p 41.4n 0 2p

.control
run
wrdata two_tone.txt v(rf_out)
.endc
.end
