* Fenmix Gilbert core
.subckt gilbert_core vcc gnd if_p if_n lo_p lo_n mix_p mix_n vbp

* Loads
* 112 ohm a side, three strings of two units at the degeneration's width, so R_L / R_e holds over
* the res corners. D_L is 0.23 V at 27 C and rises with the PTAT tail to 0.29 V at fast hot. The IF
* balun's gain of 6 swings the side currents further than its gain of 4.5 did, and at 120 ohm the
* quad fell to 0.391 V of VCE with the passives slow, the HBTs fast and 85 C.
xr_load_p1a vcc load_p1 gnd rppd w=2u l=1.025u    $ 112 ohm a side, three strings of two units
xr_load_p1b load_p1 mix_p gnd rppd w=2u l=1.025u
xr_load_p2a vcc load_p2 gnd rppd w=2u l=1.025u
xr_load_p2b load_p2 mix_p gnd rppd w=2u l=1.025u
xr_load_p3a vcc load_p3 gnd rppd w=2u l=1.025u
xr_load_p3b load_p3 mix_p gnd rppd w=2u l=1.025u
xr_load_n1a vcc load_n1 gnd rppd w=2u l=1.025u    $ 112 ohm a side, three strings of two units
xr_load_n1b load_n1 mix_n gnd rppd w=2u l=1.025u
xr_load_n2a vcc load_n2 gnd rppd w=2u l=1.025u
xr_load_n2b load_n2 mix_n gnd rppd w=2u l=1.025u
xr_load_n3a vcc load_n3 gnd rppd w=2u l=1.025u
xr_load_n3b load_n3 mix_n gnd rppd w=2u l=1.025u

* Switching quad
* 2 units a device, 1 mA a unit near peak fT, and no more because C_bc mismatch leaks LO.
* Each output takes one device on lo_p and one on lo_n.
xq_quad_a1 mix_p lo_p pair_p gnd npn13G2 Nx=1    $ 2 units a device, 1 mA a unit near peak fT
xq_quad_a2 mix_p lo_p pair_p gnd npn13G2 Nx=1
xq_quad_b1 mix_n lo_n pair_p gnd npn13G2 Nx=1    $ 2 units a device, 1 mA a unit near peak fT
xq_quad_b2 mix_n lo_n pair_p gnd npn13G2 Nx=1
xq_quad_c1 mix_p lo_n pair_n gnd npn13G2 Nx=1    $ 2 units a device, 1 mA a unit near peak fT
xq_quad_c2 mix_p lo_n pair_n gnd npn13G2 Nx=1
xq_quad_d1 mix_n lo_p pair_n gnd npn13G2 Nx=1    $ 2 units a device, 1 mA a unit near peak fT
xq_quad_d2 mix_n lo_p pair_n gnd npn13G2 Nx=1

* IF pair
* Each unit has its own 144 ohm resistor, so R_e is 18 ohm a side (1.4 VT/I at 27 C) and drops 0.04 V.
* The low R_e raises the IF signal current at the quad, against which the emitter-node LO leakage
* is fixed. The PTAT tail holds r_e, so the low share of R_e costs little gain over temperature.
xq_if_p1 pair_p if_p emit_p1 gnd npn13G2 Nx=1    $ 8 units a side at 250 uA, for offset
xr_degen_p1 emit_p1 tail gnd rppd w=2u l=0.842u    $ 144 ohm, 18 ohm a side
xq_if_p2 pair_p if_p emit_p2 gnd npn13G2 Nx=1
xr_degen_p2 emit_p2 tail gnd rppd w=2u l=0.842u
xq_if_p3 pair_p if_p emit_p3 gnd npn13G2 Nx=1
xr_degen_p3 emit_p3 tail gnd rppd w=2u l=0.842u
xq_if_p4 pair_p if_p emit_p4 gnd npn13G2 Nx=1
xr_degen_p4 emit_p4 tail gnd rppd w=2u l=0.842u
xq_if_p5 pair_p if_p emit_p5 gnd npn13G2 Nx=1
xr_degen_p5 emit_p5 tail gnd rppd w=2u l=0.842u
xq_if_p6 pair_p if_p emit_p6 gnd npn13G2 Nx=1
xr_degen_p6 emit_p6 tail gnd rppd w=2u l=0.842u
xq_if_p7 pair_p if_p emit_p7 gnd npn13G2 Nx=1
xr_degen_p7 emit_p7 tail gnd rppd w=2u l=0.842u
xq_if_p8 pair_p if_p emit_p8 gnd npn13G2 Nx=1
xr_degen_p8 emit_p8 tail gnd rppd w=2u l=0.842u
xq_if_n1 pair_n if_n emit_n1 gnd npn13G2 Nx=1    $ 8 units a side at 250 uA, for offset
xr_degen_n1 emit_n1 tail gnd rppd w=2u l=0.842u
xq_if_n2 pair_n if_n emit_n2 gnd npn13G2 Nx=1
xr_degen_n2 emit_n2 tail gnd rppd w=2u l=0.842u
xq_if_n3 pair_n if_n emit_n3 gnd npn13G2 Nx=1
xr_degen_n3 emit_n3 tail gnd rppd w=2u l=0.842u
xq_if_n4 pair_n if_n emit_n4 gnd npn13G2 Nx=1
xr_degen_n4 emit_n4 tail gnd rppd w=2u l=0.842u
xq_if_n5 pair_n if_n emit_n5 gnd npn13G2 Nx=1
xr_degen_n5 emit_n5 tail gnd rppd w=2u l=0.842u
xq_if_n6 pair_n if_n emit_n6 gnd npn13G2 Nx=1
xr_degen_n6 emit_n6 tail gnd rppd w=2u l=0.842u
xq_if_n7 pair_n if_n emit_n7 gnd npn13G2 Nx=1
xr_degen_n7 emit_n7 tail gnd rppd w=2u l=0.842u
xq_if_n8 pair_n if_n emit_n8 gnd npn13G2 Nx=1
xr_degen_n8 emit_n8 tail gnd rppd w=2u l=0.842u

* Tail
xq_tail1 tail vbp tail_e1 gnd npn13G2 Nx=1    $ 16 units of 250 uA at 27 C, mostly PTAT
xr_tail1 tail_e1 gnd gnd rppd w=1u l=0.874u    $ 296 ohm, 74 mV at 250 uA
xq_tail2 tail vbp tail_e2 gnd npn13G2 Nx=1
xr_tail2 tail_e2 gnd gnd rppd w=1u l=0.874u
xq_tail3 tail vbp tail_e3 gnd npn13G2 Nx=1
xr_tail3 tail_e3 gnd gnd rppd w=1u l=0.874u
xq_tail4 tail vbp tail_e4 gnd npn13G2 Nx=1
xr_tail4 tail_e4 gnd gnd rppd w=1u l=0.874u
xq_tail5 tail vbp tail_e5 gnd npn13G2 Nx=1
xr_tail5 tail_e5 gnd gnd rppd w=1u l=0.874u
xq_tail6 tail vbp tail_e6 gnd npn13G2 Nx=1
xr_tail6 tail_e6 gnd gnd rppd w=1u l=0.874u
xq_tail7 tail vbp tail_e7 gnd npn13G2 Nx=1
xr_tail7 tail_e7 gnd gnd rppd w=1u l=0.874u
xq_tail8 tail vbp tail_e8 gnd npn13G2 Nx=1
xr_tail8 tail_e8 gnd gnd rppd w=1u l=0.874u
xq_tail9 tail vbp tail_e9 gnd npn13G2 Nx=1
xr_tail9 tail_e9 gnd gnd rppd w=1u l=0.874u
xq_tail10 tail vbp tail_e10 gnd npn13G2 Nx=1
xr_tail10 tail_e10 gnd gnd rppd w=1u l=0.874u
xq_tail11 tail vbp tail_e11 gnd npn13G2 Nx=1
xr_tail11 tail_e11 gnd gnd rppd w=1u l=0.874u
xq_tail12 tail vbp tail_e12 gnd npn13G2 Nx=1
xr_tail12 tail_e12 gnd gnd rppd w=1u l=0.874u
xq_tail13 tail vbp tail_e13 gnd npn13G2 Nx=1
xr_tail13 tail_e13 gnd gnd rppd w=1u l=0.874u
xq_tail14 tail vbp tail_e14 gnd npn13G2 Nx=1
xr_tail14 tail_e14 gnd gnd rppd w=1u l=0.874u
xq_tail15 tail vbp tail_e15 gnd npn13G2 Nx=1
xr_tail15 tail_e15 gnd gnd rppd w=1u l=0.874u
xq_tail16 tail vbp tail_e16 gnd npn13G2 Nx=1
xr_tail16 tail_e16 gnd gnd rppd w=1u l=0.874u

.ends gilbert_core
