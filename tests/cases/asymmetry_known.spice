* Wiring asymmetry case: pair_p 0.5 fF above pair_n, lo_p 0.1 fF more to mix_p, lo_n 0.2 fF more to mix_n
.subckt gilbert_core vcc gnd if_p if_n lo_p lo_n mix_p mix_n vbn
Xq1 mix_p lo_p pair_p gnd npn13g2 nx=1
Cw0 pair_p gnd 2.0f
Cw1 pair_p if_p 0.5e-15
Cw2 gnd pair_p 0.5f
Cw3 pair_n gnd 2.5f
Cw4 lo_p mix_p 0.15f
Cw5 mix_p lo_p 0.05f
Cw6 lo_p mix_n 1e-16
Cw7 mix_p lo_n 0.05f $ **FLOATING
Cw8 lo_n mix_n 0.25f
Cw9 mix_p gnd 3f
Cw10 mix_n gnd 3f
.ends gilbert_core
