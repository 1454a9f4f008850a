* Wiring asymmetry case: the roles of the lo_pair case exchanged, so if_n is 0.45 fF above if_p and lo_n 0.35 fF more to pair_p
.subckt gilbert_core vcc gnd if_p if_n lo_p lo_n mix_p mix_n vbn
Cw0 pair_p gnd 2.5f
Cw1 pair_n gnd 2.85f
Cw2 lo_n pair_p 0.4f
Cw3 lo_n pair_n 0.05f
Cw4 lo_p pair_p 0.1f
Cw5 lo_p pair_n 0.1f
Cw6 if_p gnd 1.0f
Cw7 if_n gnd 1.45f
Cw8 lo_p mix_p 0.1f
Cw9 lo_p mix_n 0.1f
Cw10 lo_n mix_p 0.1f
Cw11 lo_n mix_n 0.1f
Cw12 lo_p gnd 0.25f
Cw13 mix_p gnd 3f
Cw14 mix_n gnd 3f
.ends gilbert_core
