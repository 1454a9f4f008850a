* Fenmix bias tree

.subckt bias vcc gnd iref vbn vbp vb_if vb_lo vb_ob vb_dac

* reference diode
* The collector resistor keeps the reference under 1.5 V of VCE, because the
* beta helper puts its collector two VBE above ground.
xqref ref_collector ref_base ref_emitter gnd npn13G2    $ one unit at 100 uA
xrref_tap iref ref_tap gnd rppd w=1u l=4.37u    $ 1.2 kohm, the vbp follower's shift at iref
xrref_col ref_tap ref_collector gnd rppd w=1u l=10.45u    $ with the tap, keeps the reference under 1.5 V of VCE
* emitter resistor, two strings of five
xrref1 ref_emitter ref_string1a gnd rppd w=1u l=1.3u    $ 2.5 tail units, so 100 uA matches 250 uA
xrref2 ref_string1a ref_string1b gnd rppd w=1u l=1.3u
xrref3 ref_string1b ref_string1c gnd rppd w=1u l=1.3u
xrref4 ref_string1c ref_string1d gnd rppd w=1u l=1.3u
xrref5 ref_string1d gnd gnd rppd w=1u l=1.3u
xrref6 ref_emitter ref_string2a gnd rppd w=1u l=1.3u
xrref7 ref_string2a ref_string2b gnd rppd w=1u l=1.3u
xrref8 ref_string2b ref_string2c gnd rppd w=1u l=1.3u
xrref9 ref_string2c ref_string2d gnd rppd w=1u l=1.3u
xrref10 ref_string2d gnd gnd rppd w=1u l=1.3u
xcref iref gnd cap_cmim w=36u l=36u    $ decouples iref, which also biases the tree's cascodes

* beta helper
xqhelp helper_collector iref ref_base gnd npn13G2    $ one unit at 2.5 times the vbn follower's density
xrhelp vcc helper_collector gnd rppd w=1u l=22.8u    $ 0.55 V drop for VCE under 1.5 V

* anchor, the helper's load and the PTAT return
* A copy of the reference at about 85 uA. The vb_lo cell returns its
* current into this emitter, so its resistor is lower than a copy's.
xqanchor ref_base ref_base anchor_emitter gnd npn13G2    $ one unit, a reference copy at about 85 uA
xranchor anchor_emitter gnd gnd rppd w=1u l=2.9u    $ lower than a copy's, for the vb_lo return
xcbase ref_base gnd cap_cmim w=20u l=20u    $ decouples the reference bases

* vbn follower
* The helper at 2.5 times the follower's density adds back the VBE
* that a tail unit at 250 uA has over the reference at 100 uA.
xqvbn vbn_collector iref vbn gnd npn13G2    $ one unit at 1/2.5 of the helper's density
xrvbn_col vcc vbn_collector gnd rppd w=1u l=76.7u    $ 0.55 V drop for VCE under 1.5 V
xqvbn_sink vbn ref_base vbn_sink_emitter gnd npn13G2    $ one unit, the follower's current sink
xrvbn_sink vbn_sink_emitter gnd gnd rppd w=1u l=23u    $ 24 uA, plus 4 uA of LO tail base current, so the follower runs at its planned 28 uA
xcvbn vbn gnd cap_cmim w=40u l=40u    $ decouples vbn at the tail bases

* vbp follower, the tail bias of the IF balun and the Gilbert core
* The base sits on a tap of the reference's collector resistor, so iref across the tap takes
* most of the constant iref x R part out, and 32 units at low density put VT ln 32 back.
* The tail units then carry mostly PTAT current, so g_m (R_e + r_e) of both pairs holds
* over temperature.
xqvbp1 vbp_collector ref_tap vbp gnd npn13G2    $ 32 units at about 0.9 uA each, for VT ln 32 over vbn
xqvbp2 vbp_collector ref_tap vbp gnd npn13G2
xqvbp3 vbp_collector ref_tap vbp gnd npn13G2
xqvbp4 vbp_collector ref_tap vbp gnd npn13G2
xqvbp5 vbp_collector ref_tap vbp gnd npn13G2
xqvbp6 vbp_collector ref_tap vbp gnd npn13G2
xqvbp7 vbp_collector ref_tap vbp gnd npn13G2
xqvbp8 vbp_collector ref_tap vbp gnd npn13G2
xqvbp9 vbp_collector ref_tap vbp gnd npn13G2
xqvbp10 vbp_collector ref_tap vbp gnd npn13G2
xqvbp11 vbp_collector ref_tap vbp gnd npn13G2
xqvbp12 vbp_collector ref_tap vbp gnd npn13G2
xqvbp13 vbp_collector ref_tap vbp gnd npn13G2
xqvbp14 vbp_collector ref_tap vbp gnd npn13G2
xqvbp15 vbp_collector ref_tap vbp gnd npn13G2
xqvbp16 vbp_collector ref_tap vbp gnd npn13G2
xqvbp17 vbp_collector ref_tap vbp gnd npn13G2
xqvbp18 vbp_collector ref_tap vbp gnd npn13G2
xqvbp19 vbp_collector ref_tap vbp gnd npn13G2
xqvbp20 vbp_collector ref_tap vbp gnd npn13G2
xqvbp21 vbp_collector ref_tap vbp gnd npn13G2
xqvbp22 vbp_collector ref_tap vbp gnd npn13G2
xqvbp23 vbp_collector ref_tap vbp gnd npn13G2
xqvbp24 vbp_collector ref_tap vbp gnd npn13G2
xqvbp25 vbp_collector ref_tap vbp gnd npn13G2
xqvbp26 vbp_collector ref_tap vbp gnd npn13G2
xqvbp27 vbp_collector ref_tap vbp gnd npn13G2
xqvbp28 vbp_collector ref_tap vbp gnd npn13G2
xqvbp29 vbp_collector ref_tap vbp gnd npn13G2
xqvbp30 vbp_collector ref_tap vbp gnd npn13G2
xqvbp31 vbp_collector ref_tap vbp gnd npn13G2
xqvbp32 vbp_collector ref_tap vbp gnd npn13G2
xrvbp_col vcc vbp_collector gnd rppd w=1u l=68u    $ 0.5 V drop for VCE under 1.5 V
xqvbp_sink vbp ref_base vbp_sink_emitter gnd npn13G2    $ one unit, the follower's current sink
xrvbp_sink vbp_sink_emitter gnd gnd rppd w=1u l=29u    $ 19 uA, plus about 9 uA of tail base current
xcvbp vbp gnd cap_cmim w=40u l=40u    $ decouples vbp at the tail bases

* vb_ob follower
* Twelve units at about 1.7 uA each put vb_ob at VBE of a Q4 unit at
* 590 uA plus its R3 drop (0.14 V) and the drop of its 1 kohm base
* resistor. VT ln 4 against three units covers the R3 drop above the
* reference's 0.1 V. R3 is rppd like the reference resistor, so the stack
* current holds over temperature.
xqob1 ob_collector iref vb_ob gnd npn13G2    $ 12 units at about 1.7 uA each
xqob2 ob_collector iref vb_ob gnd npn13G2
xqob3 ob_collector iref vb_ob gnd npn13G2
xqob4 ob_collector iref vb_ob gnd npn13G2
xqob5 ob_collector iref vb_ob gnd npn13G2
xqob6 ob_collector iref vb_ob gnd npn13G2
xqob7 ob_collector iref vb_ob gnd npn13G2
xqob8 ob_collector iref vb_ob gnd npn13G2
xqob9 ob_collector iref vb_ob gnd npn13G2
xqob10 ob_collector iref vb_ob gnd npn13G2
xqob11 ob_collector iref vb_ob gnd npn13G2
xqob12 ob_collector iref vb_ob gnd npn13G2
xrob_col vcc ob_collector gnd rppd w=1u l=96u    $ 0.5 V drop for VCE under 1.5 V
xqob_sink vb_ob ref_base ob_sink_emitter gnd npn13G2    $ one unit, the follower's current sink
xrob_sink ob_sink_emitter gnd gnd rppd w=1u l=45.9u    $ 13 uA, plus 7 uA of Q4 base current
xcob vb_ob gnd cap_cmim w=40u l=40u    $ decouples vb_ob

* vb_if follower
* vb_if sits one VBE under vcc. The follower settles the IF balun's 100 pF in about
* 1.3 ns, where a load resistor alone took 0.5 us and was still moving after the IF
* tone's start. The IF termination's ripple on vb_if is rectified by the follower's
* VBE and steps vb_if by its square when a tone starts, which the source's coupling
* capacitor then holds across the termination. The follower runs at 2 mA against
* 100 pF to keep that step near 30 uV.
xqiff1 vcc if_follower_base vb_if gnd npn13G2    $ 20 units at 100 uA, 13 ohm out against the IF balun's 100 pF
xqiff2 vcc if_follower_base vb_if gnd npn13G2
xqiff3 vcc if_follower_base vb_if gnd npn13G2
xqiff4 vcc if_follower_base vb_if gnd npn13G2
xqiff5 vcc if_follower_base vb_if gnd npn13G2
xqiff6 vcc if_follower_base vb_if gnd npn13G2
xqiff7 vcc if_follower_base vb_if gnd npn13G2
xqiff8 vcc if_follower_base vb_if gnd npn13G2
xqiff9 vcc if_follower_base vb_if gnd npn13G2
xqiff10 vcc if_follower_base vb_if gnd npn13G2
xqiff11 vcc if_follower_base vb_if gnd npn13G2
xqiff12 vcc if_follower_base vb_if gnd npn13G2
xqiff13 vcc if_follower_base vb_if gnd npn13G2
xqiff14 vcc if_follower_base vb_if gnd npn13G2
xqiff15 vcc if_follower_base vb_if gnd npn13G2
xqiff16 vcc if_follower_base vb_if gnd npn13G2
xqiff17 vcc if_follower_base vb_if gnd npn13G2
xqiff18 vcc if_follower_base vb_if gnd npn13G2
xqiff19 vcc if_follower_base vb_if gnd npn13G2
xqiff20 vcc if_follower_base vb_if gnd npn13G2
xrif_base vcc if_follower_base gnd rppd w=1u l=7.47u    $ 2 kohm, damps the supply lead against the 100 pF for a 6 mV drop
xcif vb_if gnd cap_cmim w=20u l=20u    $ decouples vb_if at the bias block

* vb_if follower sink
* The collector resistor takes 0.45 V off the sink's VCE, so it stays under 1.5 V
* at the high supply end, without a cascode that would load iref.
xrif_drop vb_if if_sink gnd rppd w=8u l=6.66u    $ 225 ohm, 0.45 V at 2 mA, 8 um wide for the current
xqif_sink1 if_sink ref_base if_sink_emitter1 gnd npn13G2    $ a reference copy each, 2 mA in all
xrif_sink1 if_sink_emitter1 gnd gnd rppd w=1u l=3.65u    $ the reference's 1014 ohm, so each copy carries iref
xqif_sink2 if_sink ref_base if_sink_emitter2 gnd npn13G2
xrif_sink2 if_sink_emitter2 gnd gnd rppd w=1u l=3.65u
xqif_sink3 if_sink ref_base if_sink_emitter3 gnd npn13G2
xrif_sink3 if_sink_emitter3 gnd gnd rppd w=1u l=3.65u
xqif_sink4 if_sink ref_base if_sink_emitter4 gnd npn13G2
xrif_sink4 if_sink_emitter4 gnd gnd rppd w=1u l=3.65u
xqif_sink5 if_sink ref_base if_sink_emitter5 gnd npn13G2
xrif_sink5 if_sink_emitter5 gnd gnd rppd w=1u l=3.65u
xqif_sink6 if_sink ref_base if_sink_emitter6 gnd npn13G2
xrif_sink6 if_sink_emitter6 gnd gnd rppd w=1u l=3.65u
xqif_sink7 if_sink ref_base if_sink_emitter7 gnd npn13G2
xrif_sink7 if_sink_emitter7 gnd gnd rppd w=1u l=3.65u
xqif_sink8 if_sink ref_base if_sink_emitter8 gnd npn13G2
xrif_sink8 if_sink_emitter8 gnd gnd rppd w=1u l=3.65u
xqif_sink9 if_sink ref_base if_sink_emitter9 gnd npn13G2
xrif_sink9 if_sink_emitter9 gnd gnd rppd w=1u l=3.65u
xqif_sink10 if_sink ref_base if_sink_emitter10 gnd npn13G2
xrif_sink10 if_sink_emitter10 gnd gnd rppd w=1u l=3.65u
xqif_sink11 if_sink ref_base if_sink_emitter11 gnd npn13G2
xrif_sink11 if_sink_emitter11 gnd gnd rppd w=1u l=3.65u
xqif_sink12 if_sink ref_base if_sink_emitter12 gnd npn13G2
xrif_sink12 if_sink_emitter12 gnd gnd rppd w=1u l=3.65u
xqif_sink13 if_sink ref_base if_sink_emitter13 gnd npn13G2
xrif_sink13 if_sink_emitter13 gnd gnd rppd w=1u l=3.65u
xqif_sink14 if_sink ref_base if_sink_emitter14 gnd npn13G2
xrif_sink14 if_sink_emitter14 gnd gnd rppd w=1u l=3.65u
xqif_sink15 if_sink ref_base if_sink_emitter15 gnd npn13G2
xrif_sink15 if_sink_emitter15 gnd gnd rppd w=1u l=3.65u
xqif_sink16 if_sink ref_base if_sink_emitter16 gnd npn13G2
xrif_sink16 if_sink_emitter16 gnd gnd rppd w=1u l=3.65u
xqif_sink17 if_sink ref_base if_sink_emitter17 gnd npn13G2
xrif_sink17 if_sink_emitter17 gnd gnd rppd w=1u l=3.65u
xqif_sink18 if_sink ref_base if_sink_emitter18 gnd npn13G2
xrif_sink18 if_sink_emitter18 gnd gnd rppd w=1u l=3.65u
xqif_sink19 if_sink ref_base if_sink_emitter19 gnd npn13G2
xrif_sink19 if_sink_emitter19 gnd gnd rppd w=1u l=3.65u
xqif_sink20 if_sink ref_base if_sink_emitter20 gnd npn13G2
xrif_sink20 if_sink_emitter20 gnd gnd rppd w=1u l=3.65u

* vb_lo sink
* Four units against the anchor give a PTAT current, so the drop falls
* when VBE rises and the off LO device keeps its VCE.
xqlo1 lo_cascode ref_base lo_emitter gnd npn13G2    $ 4 units against the anchor, for a PTAT current
xqlo2 lo_cascode ref_base lo_emitter gnd npn13G2
xqlo3 lo_cascode ref_base lo_emitter gnd npn13G2
xqlo4 lo_cascode ref_base lo_emitter gnd npn13G2
xrlo_emitter lo_emitter anchor_emitter gnd rppd w=1u l=4.77u    $ sets the PTAT current returned to the anchor
xqlo_cas vb_lo iref lo_cascode gnd npn13G2    $ one unit, cascodes the sink
xrlo_load vcc vb_lo gnd rppd w=1u l=37.2u    $ drop falls as VBE rises, so LO VCE holds
xclo vb_lo gnd cap_cmim w=20u l=20u    $ decouples vb_lo

* vb_dac generator
* A VBE multiplier at about three times a DAC cell unit's density sets
* vb_dac, so each cell resistor sees 0.18 of the multiplier's VBE plus the
* VT ln of the density ratio. The two cancel over temperature, so the cell
* current is a flat voltage over rppd and tracks the IF balun's R_e.
xqdac1 dac_collector iref dac_emitter gnd npn13G2    $ 16 units at about 1.5 uA, feeding the multiplier from iref
xqdac2 dac_collector iref dac_emitter gnd npn13G2
xqdac3 dac_collector iref dac_emitter gnd npn13G2
xqdac4 dac_collector iref dac_emitter gnd npn13G2
xqdac5 dac_collector iref dac_emitter gnd npn13G2
xqdac6 dac_collector iref dac_emitter gnd npn13G2
xqdac7 dac_collector iref dac_emitter gnd npn13G2
xqdac8 dac_collector iref dac_emitter gnd npn13G2
xqdac9 dac_collector iref dac_emitter gnd npn13G2
xqdac10 dac_collector iref dac_emitter gnd npn13G2
xqdac11 dac_collector iref dac_emitter gnd npn13G2
xqdac12 dac_collector iref dac_emitter gnd npn13G2
xqdac13 dac_collector iref dac_emitter gnd npn13G2
xqdac14 dac_collector iref dac_emitter gnd npn13G2
xqdac15 dac_collector iref dac_emitter gnd npn13G2
xqdac16 dac_collector iref dac_emitter gnd npn13G2
xrdac_col vcc dac_collector gnd rppd w=1u l=53u    $ about 0.3 V drop, so the follower stays under 1.5 V of VCE at 2.625 V
xrdac_feed dac_emitter vb_dac gnd rppd w=1u l=36u    $ sets the multiplier current from a drop that holds with vcc
xqmul1 vb_dac mul_base gnd gnd npn13G2    $ 16 units, the density ratio sets the PTAT share
xqmul2 vb_dac mul_base gnd gnd npn13G2
xqmul3 vb_dac mul_base gnd gnd npn13G2
xqmul4 vb_dac mul_base gnd gnd npn13G2
xqmul5 vb_dac mul_base gnd gnd npn13G2
xqmul6 vb_dac mul_base gnd gnd npn13G2
xqmul7 vb_dac mul_base gnd gnd npn13G2
xqmul8 vb_dac mul_base gnd gnd npn13G2
xqmul9 vb_dac mul_base gnd gnd npn13G2
xqmul10 vb_dac mul_base gnd gnd npn13G2
xqmul11 vb_dac mul_base gnd gnd npn13G2
xqmul12 vb_dac mul_base gnd gnd npn13G2
xqmul13 vb_dac mul_base gnd gnd npn13G2
xqmul14 vb_dac mul_base gnd gnd npn13G2
xqmul15 vb_dac mul_base gnd gnd npn13G2
xqmul16 vb_dac mul_base gnd gnd npn13G2
xrmul_top vb_dac mul_base gnd rppd w=1u l=55.6u    $ 0.18 of the bottom resistor, the VBE share of the cell drop
xrmul_bottom mul_base gnd gnd rppd w=1u l=310u    $ about 8 uA, so base current moves the ratio little
xcdac vb_dac gnd cap_cmim w=20u l=20u    $ decouples vb_dac

.ends bias
