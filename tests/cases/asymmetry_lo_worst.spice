* Wiring asymmetry case: pair_p 0.1 fF below pair_n, lo_n 0.4 fF more to mix_p, lo_p 0.3 fF more to mix_n
.subckt gilbert_core vcc gnd if_p if_n lo_p lo_n mix_p mix_n vbn
Cw0 pair_p gnd 2.4f
Cw1 pair_n gnd 2.5f
Cw2 lo_p mix_p 0.1f
Cw3 lo_p mix_n 0.4f
Cw4 lo_n mix_p 0.5f
Cw5 lo_n mix_n 0.1f
Cw6 if_p gnd 1f
Cw7 if_n gnd 1f
.ends gilbert_core
