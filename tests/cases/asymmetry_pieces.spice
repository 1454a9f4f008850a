* Wiring asymmetry case: the nets split into pieces as an extraction with wire resistance names them, so mix_p sums to
* 3.3 fF against 3.0 fF on mix_n, lo_p couples 0.2 fF to mix_p against 0.1 fF to mix_n, every other pair even
.subckt gilbert_core vcc gnd if_p if_n lo_p lo_n mix_p mix_n vbn
Rw0 mix_p mix_p__label62xn0 0.04
Rw1 mix_n mix_n__label63xn0 0.04
Cw0 gnd mix_p__label62xn0 2.0f
Cw1 gnd mix_p__label62xt0 1.0f
Cw2 mix_n__label63xn0 gnd 2.8f
Cw3 lo_p mix_p__label62xn0 0.2f
Cw4 lo_p__label60xt1 mix_n__label63xt0 0.1f
Cw5 lo_n mix_p 0.1f
Cw6 lo_n__label61xn3 mix_n 0.1f
Cw7 pair_p__label64xn2 gnd 2.5f
Cw8 pair_n gnd 2.5f
Cw9 if_p__label66xt0 gnd 1f
Cw10 if_n gnd 1f
Cw11 lo_n gnd 0.1f
.ends gilbert_core
