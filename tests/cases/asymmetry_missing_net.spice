* Wiring asymmetry case: lo_n carries no capacitance, as if its label were lost
.subckt gilbert_core vcc gnd if_p if_n lo_p lo_n mix_p mix_n vbn
Cw0 pair_p gnd 2.5f
Cw1 pair_n gnd 2.5f
Cw2 lo_p mix_p 0.1f
Cw3 lo_p mix_n 0.1f
Cw4 mix_p gnd 3f
Cw5 mix_n gnd 3f
Cw6 if_p gnd 1f
Cw7 if_n gnd 1f
.ends gilbert_core
