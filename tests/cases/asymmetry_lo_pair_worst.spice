* Wiring asymmetry case: lo_n 0.45 fF more to pair_n than to pair_p, if_p 0.35 fF above if_n, every other pair even
.subckt gilbert_core vcc gnd if_p if_n lo_p lo_n mix_p mix_n vbn
Cw0 pair_p gnd 2.5f
Cw1 pair_n gnd 2.05f
Cw2 lo_n pair_p 0.05f
Cw3 lo_n pair_n 0.5f
Cw4 lo_p pair_p 0.1f
Cw5 lo_p pair_n 0.1f
Cw6 if_p gnd 1.35f
Cw7 if_n gnd 1.0f
Cw8 lo_p mix_p 0.1f
Cw9 lo_p mix_n 0.1f
Cw10 lo_n mix_p 0.1f
Cw11 lo_n mix_n 0.1f
Cw12 lo_p gnd 0.35f
Cw13 mix_p gnd 3f
Cw14 mix_n gnd 3f
.ends gilbert_core
