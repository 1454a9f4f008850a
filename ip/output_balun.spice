* Fenmix output balun
.subckt output_balun vcc gnd mix_p mix_n ob_out vb_ob

* Follower Q5 and R5
* R5 is a longer unit of the same rppd width as R3, tuned for the deepest common-mode null at
* 5.51 GHz on the extracted balun, because the Q4 base network and the follower's R_L/beta(f)
* term make the paths unequal at R5 = R3.
xq5_1 vcc mix_p q5_e1 gnd npn13G2 Nx=1    $ 8 units at 0.59 mA, each with an R5 unit
xr5_1 q5_e1 x gnd rppd w=4u l=4.2u    $ rppd, so the stage gain holds over temperature
xq5_2 vcc mix_p q5_e2 gnd npn13G2 Nx=1
xr5_2 q5_e2 x gnd rppd w=4u l=4.2u
xq5_3 vcc mix_p q5_e3 gnd npn13G2 Nx=1
xr5_3 q5_e3 x gnd rppd w=4u l=4.2u
xq5_4 vcc mix_p q5_e4 gnd npn13G2 Nx=1
xr5_4 q5_e4 x gnd rppd w=4u l=4.2u
xq5_5 vcc mix_p q5_e5 gnd npn13G2 Nx=1
xr5_5 q5_e5 x gnd rppd w=4u l=4.2u
xq5_6 vcc mix_p q5_e6 gnd npn13G2 Nx=1
xr5_6 q5_e6 x gnd rppd w=4u l=4.2u
xq5_7 vcc mix_p q5_e7 gnd npn13G2 Nx=1
xr5_7 q5_e7 x gnd rppd w=4u l=4.2u
xq5_8 vcc mix_p q5_e8 gnd npn13G2 Nx=1
xr5_8 q5_e8 x gnd rppd w=4u l=4.2u

* Common-emitter Q4 and R3
* 240 ohm a unit, 30 ohm for the group, 0.14 V at 4.7 mA. Together with the drop in R5 it keeps
* Q4 under 1.5 V of VCE with the full output swing at 2.625 V, where fast devices at -20 C are
* the worst pairing because their gain is the highest.
xq4_1 x q4_b q4_e1 gnd npn13G2 Nx=1    $ 8 units for 4.7 mA, each with an R3 unit
xr3_1 q4_e1 gnd gnd rppd w=4u l=3.43u    $ 240 ohm, the width of R5 so the two interleave
xq4_2 x q4_b q4_e2 gnd npn13G2 Nx=1
xr3_2 q4_e2 gnd gnd rppd w=4u l=3.43u
xq4_3 x q4_b q4_e3 gnd npn13G2 Nx=1
xr3_3 q4_e3 gnd gnd rppd w=4u l=3.43u
xq4_4 x q4_b q4_e4 gnd npn13G2 Nx=1
xr3_4 q4_e4 gnd gnd rppd w=4u l=3.43u
xq4_5 x q4_b q4_e5 gnd npn13G2 Nx=1
xr3_5 q4_e5 gnd gnd rppd w=4u l=3.43u
xq4_6 x q4_b q4_e6 gnd npn13G2 Nx=1
xr3_6 q4_e6 gnd gnd rppd w=4u l=3.43u
xq4_7 x q4_b q4_e7 gnd npn13G2 Nx=1
xr3_7 q4_e7 gnd gnd rppd w=4u l=3.43u
xq4_8 x q4_b q4_e8 gnd npn13G2 Nx=1
xr3_8 q4_e8 gnd gnd rppd w=4u l=3.43u

* Q4 base coupling and bias
xc_couple mix_n q4_b cap_cmim w=36u l=36u    $ 1.9 pF, -j15 ohm against about 1 kohm
xr_bias vb_ob q4_b gnd rppd w=1u l=3.75u    $ 1 kohm, nine times R_L, halves the drop of Q4's base current, so the stack follows beta less

* Output series resistor
xr4a x ob_out gnd rppd w=20u l=0.5u    $ two 10 ohm rppd in parallel bring the source at ob_out to 50 ohm
xr4b x ob_out gnd rppd w=20u l=0.5u

.ends output_balun
