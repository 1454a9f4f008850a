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
* 562 uA plus its R3 drop (0.135 V) and the drop of its 2 kohm base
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

* vb_if sink
* Six units against the reference give a current that is part iref x R and
* part PTAT, so the drop on the load holds over the res and temperature corners.
xqif1 if_cascode ref_base if_emitter gnd npn13G2    $ 6 units against the reference, for a part-PTAT current
xqif2 if_cascode ref_base if_emitter gnd npn13G2
xqif3 if_cascode ref_base if_emitter gnd npn13G2
xqif4 if_cascode ref_base if_emitter gnd npn13G2
xqif5 if_cascode ref_base if_emitter gnd npn13G2
xqif6 if_cascode ref_base if_emitter gnd npn13G2
xrif_emitter if_emitter gnd gnd rppd w=1u l=11.3u    $ sets the vb_if sink current
xqif_cas vb_if iref if_cascode gnd npn13G2    $ one unit, cascodes the sink
xrif_load vcc vb_if gnd rppd w=1u l=41.6u    $ its 0.61 V drop below vcc sets vb_if, so the IF balun keeps 0.4 V of VCE when its PTAT tail is hot
xcif vb_if gnd cap_cmim w=20u l=20u    $ decouples vb_if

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
* A VBE multiplier at about four times a DAC cell unit's density sets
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
