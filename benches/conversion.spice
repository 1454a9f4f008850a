Fenmix conversion gain, -25 dBm IF at 290 MHz

.param if_dbm=-25 if_hz=290e6 if2_dbm=-200 if2_hz=319e6
.param lo_dbm=0 lo_on=1 lo_hz=5.51e9 port_ac=0
.param code_sign=0 code_mag0=0 code_mag1=0 code_mag2=0 code_mag3=0 code_mag4=0 code_mag5=0
.include fixture.spice

* settle 2 IF periods, then record 4
.tran 1p 20.6897n 0 2p

.control
run
wrdata conversion.txt v(rf_out)
meas tran supply_a avg i(vcc) from=6.8966n to=20.6897n
let supply_ma = -1000*supply_a
print supply_ma
.endc
.end
