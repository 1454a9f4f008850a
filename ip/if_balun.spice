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
* R_c and R_e share one width so their ratio tracks over the res corners.
* Both are 14 um wide (R_c 1050 um2, R_e 170 um2). The PTAT tail carries 30%
* more current at fast hot than at 27 C, which raises the drops whose mismatch
* the offset sees, and at 7 um the offset bench put mean - 3 sigma at -6.43 mV
* at fast_hot, past the +-6.3 mV trim range.
xrca vcc if_n gnd rppd w=14u l=75.2u    $ R_c 1.4 kohm, 0.73 V at 0.52 mA
xrcb vcc if_p gnd rppd w=14u l=75.2u    $ R_c 1.4 kohm, 0.73 V at 0.52 mA

* input side, base on if_in
xqa1 if_n if_in ea gnd npn13G2    $ 8 units a side at 62 uA, for offset
xqa2 if_n if_in ea gnd npn13G2
xqa3 if_n if_in ea gnd npn13G2
xqa4 if_n if_in ea gnd npn13G2
xqa5 if_n if_in ea gnd npn13G2
xqa6 if_n if_in ea gnd npn13G2
xqa7 if_n if_in ea gnd npn13G2
xqa8 if_n if_in ea gnd npn13G2

* reference side, base on vb_if
xqb1 if_p vb_if eb gnd npn13G2    $ 8 units at 62 uA, as the input side
xqb2 if_p vb_if eb gnd npn13G2
xqb3 if_p vb_if eb gnd npn13G2
xqb4 if_p vb_if eb gnd npn13G2
xqb5 if_p vb_if eb gnd npn13G2
xqb6 if_p vb_if eb gnd npn13G2
xqb7 if_p vb_if eb gnd npn13G2
xqb8 if_p vb_if eb gnd npn13G2

* emitter degeneration
* R_e 165 ohm, a gain of about 6 with r_e and the core's input load. The gain is
* above the plan's 2.5 because the LO terms that a trim at rest can't reach (the
* emitter-node capacitance difference and the quad pairs' steering difference)
* fall in dBc as the IF signal at the core rises. From 4.5 to 6 they fell 1.8 dB,
* and OIP3 stays near 0 dBm against the -10 dBm limit.
* One R_e a side at the width of R_c. A resistor a unit at that width would
* need eight times the length each, so the side's emitters join first.
xrea ea tail gnd rppd w=14u l=8.8u    $ R_e 165 ohm, for a gain of 6
xreb eb tail gnd rppd w=14u l=8.8u    $ R_e 165 ohm, for a gain of 6

* tail
xqt1 tail vbp et1 gnd npn13G2    $ 4 units for 1.0 mA at 27 C, mostly PTAT
xqt2 tail vbp et2 gnd npn13G2
xqt3 tail vbp et3 gnd npn13G2
xqt4 tail vbp et4 gnd npn13G2
xrt1 et1 gnd gnd rppd w=1u l=0.874u    $ 296 ohm, the core's tail unit
xrt2 et2 gnd gnd rppd w=1u l=0.874u
xrt3 et3 gnd gnd rppd w=1u l=0.874u
xrt4 et4 gnd gnd rppd w=1u l=0.874u

.ends if_balun
