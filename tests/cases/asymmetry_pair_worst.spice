* Wiring asymmetry case: the same differences as the LO case with the roles exchanged, so pair_n is 0.4 fF above pair_p
.subckt gilbert_core vcc gnd if_p if_n lo_p lo_n mix_p mix_n vbn
Cw0 pair_p gnd 2.1f
Cw1 pair_n gnd 2.5f
Cw2 lo_p mix_p 0.1f
Cw3 lo_p mix_n 0.2f
Cw4 lo_n mix_p 0.3f
Cw5 lo_n mix_n 0.1f
Cw6 if_p gnd 1f
Cw7 if_n gnd 1f
.ends gilbert_core
