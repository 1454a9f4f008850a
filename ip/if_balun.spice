* IF input balun

.subckt if_balun vcc gnd if_in if_p if_n vb_if vbp

* input termination
xrterm if_in vb_if gnd rppd w=20u l=3.6u    $ 50 ohm input termination

* vb_if decoupling
* 100 pF keeps vb_if within 5.5 ohm of ground at 290 MHz, because the
* termination current returns through this node and moves the second base,
* and the bias block's follower rectifies what ripple is left.
xcd1 vb_if gnd cap_cmim w=75u l=75u    $ 12 in parallel for 100 pF
xcd2 vb_if gnd cap_cmim w=75u l=75u
xcd3 vb_if gnd cap_cmim w=75u l=75u
xcd4 vb_if gnd cap_cmim w=75u l=75u
xcd5 vb_if gnd cap_cmim w=75u l=75u
xcd6 vb_if gnd cap_cmim w=75u l=75u
xcd7 vb_if gnd cap_cmim w=75u l=75u
xcd8 vb_if gnd cap_cmim w=75u l=75u
xcd9 vb_if gnd cap_cmim w=75u l=75u
xcd10 vb_if gnd cap_cmim w=75u l=75u
xcd11 vb_if gnd cap_cmim w=75u l=75u
xcd12 vb_if gnd cap_cmim w=75u l=75u

* collector loads
* The core's IF pair loads R_c with beta times its emitter impedance, and beta
* falls at 85 C and with slow HBTs, so the IF gain fell with them. The balun
* runs at 1.3 times the core's tail unit current with R_c and R_e 1.3 times
* lower, which keeps D_IF and the gain and takes a quarter off that loading.
* R_c and R_e share one width so their ratio tracks over the res corners.
* Both are 16 um wide, so R_c keeps the 1050 um2 that the offset needs. The
* PTAT tail carries 30% more current at fast hot than at 27 C, which raises
* the drops whose mismatch the offset sees, and at 7 um the offset bench put
* mean - 3 sigma at -6.43 mV at fast_hot, past the +-6.3 mV trim range.
xrca vcc if_n gnd rppd w=16u l=66.1u    $ R_c 1.08 kohm, 0.74 V at 0.68 mA
xrcb vcc if_p gnd rppd w=16u l=66.1u    $ R_c 1.08 kohm, 0.74 V at 0.68 mA

* input side, base on if_in
xqa1 if_n if_in ea gnd npn13G2    $ 8 units a side at 85 uA, for offset
xqa2 if_n if_in ea gnd npn13G2
xqa3 if_n if_in ea gnd npn13G2
xqa4 if_n if_in ea gnd npn13G2
xqa5 if_n if_in ea gnd npn13G2
xqa6 if_n if_in ea gnd npn13G2
xqa7 if_n if_in ea gnd npn13G2
xqa8 if_n if_in ea gnd npn13G2

* reference side, base on vb_if
xqb1 if_p vb_if eb gnd npn13G2    $ 8 units at 85 uA, as the input side
xqb2 if_p vb_if eb gnd npn13G2
xqb3 if_p vb_if eb gnd npn13G2
xqb4 if_p vb_if eb gnd npn13G2
xqb5 if_p vb_if eb gnd npn13G2
xqb6 if_p vb_if eb gnd npn13G2
xqb7 if_p vb_if eb gnd npn13G2
xqb8 if_p vb_if eb gnd npn13G2

* emitter degeneration
* R_e 140 ohm, a gain of about 6 with r_e and the core's input load. The gain is
* above the plan's 2.5 because the LO terms that a trim at rest can't reach (the
* emitter-node capacitance difference and the quad pairs' steering difference)
* fall in dBc as the IF signal at the core rises. From 4.5 to 6 they fell 1.8 dB,
* and OIP3 stays near 0 dBm against the -10 dBm limit.
* One R_e a side at the width of R_c. A resistor a unit at that width would
* need eight times the length each, so the side's emitters join first.
xrea ea tail gnd rppd w=16u l=8.38u    $ R_e 140 ohm, for a gain of 6
xreb eb tail gnd rppd w=16u l=8.38u    $ R_e 140 ohm, for a gain of 6

* tail
xqt1 tail vbp et1 gnd npn13G2    $ 4 units for 1.36 mA at 27 C, mostly PTAT
xqt2 tail vbp et2 gnd npn13G2
xqt3 tail vbp et3 gnd npn13G2
xqt4 tail vbp et4 gnd npn13G2
xrt1 et1 gnd gnd rppd w=1.5u l=0.874u    $ 197 ohm, the core's tail unit 1.5 times as wide, for 1.3 times its current
xrt2 et2 gnd gnd rppd w=1.5u l=0.874u
xrt3 et3 gnd gnd rppd w=1.5u l=0.874u
xrt4 et4 gnd gnd rppd w=1.5u l=0.874u

.ends if_balun
