* Extracted-core probe case: four IF-pair units a side, with if_p split into pieces and one if_n unit behind a real resistor
.subckt gilbert_core vcc gnd if_p if_n lo_p lo_n mix_p mix_n vbn
X0 pair_p if_p e0 gnd npn13g2 nx=1
X1 pair_p if_p__1 e1 gnd npn13g2 nx=1
X2 pair_p n_12 e2 gnd npn13g2 nx=1
X3 pair_p if_p__2 e3 gnd npn13g2 nx=1
X4 pair_n if_n e4 gnd npn13g2 nx=1
X5 pair_n if_n e5 gnd npn13g2 nx=1
X6 pair_n if_n e6 gnd npn13g2 nx=1
X7 pair_n n_40 e7 gnd npn13g2 nx=1
R0 if_p if_p__1 0.35
R1 if_p__1 n_12 1.2
R2 n_40 if_n 2k
X8 gnd gnd gnd gnd npn13g2 nx=1
.ends gilbert_core
