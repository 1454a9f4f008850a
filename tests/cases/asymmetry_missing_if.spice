* Wiring asymmetry case: if_n carries no capacitance, as in an extraction that lost the IF input label
.subckt gilbert_core vcc gnd if_p if_n lo_p lo_n mix_p mix_n vbn
Cw0 pair_p gnd 2.5f
Cw1 pair_n gnd 2.5f
Cw2 lo_p mix_p 0.1f
Cw3 lo_p mix_n 0.1f
Cw4 lo_n mix_p 0.1f
Cw5 lo_n mix_n 0.1f
Cw6 if_p gnd 1f
.ends gilbert_core
