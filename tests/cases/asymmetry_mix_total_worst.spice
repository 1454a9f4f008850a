* Wiring asymmetry case: the roles of the lo_total case exchanged, so mix_n is 0.5 fF above mix_p and lo_n 0.35 fF above lo_p
.subckt gilbert_core vcc gnd if_p if_n lo_p lo_n mix_p mix_n vbn
Cw0 pair_p gnd 2.5f
Cw1 pair_n gnd 2.5f
Cw2 if_p gnd 1f
Cw3 if_n gnd 1f
Cw4 lo_p mix_p 0.1f
Cw5 lo_p mix_n 0.1f
Cw6 lo_n mix_p 0.1f
Cw7 lo_n mix_n 0.1f
Cw8 lo_p pair_p 0.1f
Cw9 lo_p pair_n 0.1f
Cw10 lo_n pair_p 0.1f
Cw11 lo_n pair_n 0.1f
Cw12 lo_p gnd 1.0f
Cw13 lo_n gnd 1.35f
Cw14 mix_p gnd 3.0f
Cw15 mix_n gnd 3.5f
.ends gilbert_core
