* Wiring asymmetry case: pair_p 0.6 fF above pair_n, if_p 0.2 fF below if_n, lo_p 0.3 fF below lo_n, mix_p 0.1 fF below mix_n,
* lo_p 0.1 fF more to mix_p and 0.1 fF more to pair_p, lo_n 0.2 fF more to mix_n and equal to both emitter nodes
.subckt gilbert_core vcc gnd if_p if_n lo_p lo_n mix_p mix_n vbn
Xq1 mix_p lo_p pair_p gnd npn13g2 nx=1
Cw0 pair_p gnd 2.0f
Cw1 pair_p if_p 0.5e-15
Cw2 gnd pair_p 0.5f
Cw3 pair_n gnd 2.4f
Cw4 pair_n if_n 0.1f
Cw5 lo_p pair_p 0.2f
Cw6 pair_n lo_p 0.1f
Cw7 lo_n pair_p 0.1f
Cw8 lo_n pair_n 0.1f
Cw9 if_p gnd 1.0f
Cw10 if_n gnd 1.6f
Cw11 lo_p mix_p 0.15f
Cw12 mix_p lo_p 0.05f
Cw13 lo_p mix_n 1e-16
Cw14 mix_p lo_n 0.05f $ **FLOATING
Cw15 lo_n mix_n 0.25f
Cw16 lo_p gnd 1.0f
Cw17 lo_n gnd 1.4f
Cw18 mix_p gnd 3f
Cw19 mix_n gnd 3f
.ends gilbert_core
