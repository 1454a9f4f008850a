* Wiring asymmetry case: lo_p 0.5 fF above lo_n in total, mix_p 0.35 fF above mix_n, every coupling even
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
Cw12 lo_p gnd 1.5f
Cw13 lo_n gnd 1.0f
Cw14 mix_p gnd 3.35f
Cw15 mix_n gnd 3.0f
.ends gilbert_core
