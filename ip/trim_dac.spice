* Fenmix offset trim DAC

.subckt trim_dac vcc gnd if_p if_n vb_dac trim_sign trim_mag0 trim_mag1 trim_mag2 trim_mag3 trim_mag4 trim_mag5

* unit cells
* Every cell is four npn13G2 at vb_dac over one rppd and one nmos switch, and
* carries 4 LSB. vb_dac sits about 7.5 VT above a cell unit's VBE, so the cell
* current is PTAT and times any rppd it holds over the res corners. Bits 2
* to 5 are 1, 2, 4 and 8 cells with a switch each, so every switch carries
* the same current and the weights stay binary whatever its drop.

* bit 5, 8 cells
xqbit5a sum vb_dac bit5_emitter gnd npn13G2    $ four units a cell, so their VBE draws average
xqbit5b sum vb_dac bit5_emitter gnd npn13G2
xqbit5c sum vb_dac bit5_emitter gnd npn13G2
xqbit5d sum vb_dac bit5_emitter gnd npn13G2
xrbit5 bit5_emitter bit5_switch gnd rppd w=1u l=375u    $ sets the 4 LSB cell current
xmbit5 bit5_switch trim_mag5 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u    $ one switch a cell, all alike
xqbit5_2a sum vb_dac bit5_emitter_2 gnd npn13G2
xqbit5_2b sum vb_dac bit5_emitter_2 gnd npn13G2
xqbit5_2c sum vb_dac bit5_emitter_2 gnd npn13G2
xqbit5_2d sum vb_dac bit5_emitter_2 gnd npn13G2
xrbit5_2 bit5_emitter_2 bit5_switch_2 gnd rppd w=1u l=375u
xmbit5_2 bit5_switch_2 trim_mag5 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xqbit5_3a sum vb_dac bit5_emitter_3 gnd npn13G2
xqbit5_3b sum vb_dac bit5_emitter_3 gnd npn13G2
xqbit5_3c sum vb_dac bit5_emitter_3 gnd npn13G2
xqbit5_3d sum vb_dac bit5_emitter_3 gnd npn13G2
xrbit5_3 bit5_emitter_3 bit5_switch_3 gnd rppd w=1u l=375u
xmbit5_3 bit5_switch_3 trim_mag5 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xqbit5_4a sum vb_dac bit5_emitter_4 gnd npn13G2
xqbit5_4b sum vb_dac bit5_emitter_4 gnd npn13G2
xqbit5_4c sum vb_dac bit5_emitter_4 gnd npn13G2
xqbit5_4d sum vb_dac bit5_emitter_4 gnd npn13G2
xrbit5_4 bit5_emitter_4 bit5_switch_4 gnd rppd w=1u l=375u
xmbit5_4 bit5_switch_4 trim_mag5 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xqbit5_5a sum vb_dac bit5_emitter_5 gnd npn13G2
xqbit5_5b sum vb_dac bit5_emitter_5 gnd npn13G2
xqbit5_5c sum vb_dac bit5_emitter_5 gnd npn13G2
xqbit5_5d sum vb_dac bit5_emitter_5 gnd npn13G2
xrbit5_5 bit5_emitter_5 bit5_switch_5 gnd rppd w=1u l=375u
xmbit5_5 bit5_switch_5 trim_mag5 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xqbit5_6a sum vb_dac bit5_emitter_6 gnd npn13G2
xqbit5_6b sum vb_dac bit5_emitter_6 gnd npn13G2
xqbit5_6c sum vb_dac bit5_emitter_6 gnd npn13G2
xqbit5_6d sum vb_dac bit5_emitter_6 gnd npn13G2
xrbit5_6 bit5_emitter_6 bit5_switch_6 gnd rppd w=1u l=375u
xmbit5_6 bit5_switch_6 trim_mag5 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xqbit5_7a sum vb_dac bit5_emitter_7 gnd npn13G2
xqbit5_7b sum vb_dac bit5_emitter_7 gnd npn13G2
xqbit5_7c sum vb_dac bit5_emitter_7 gnd npn13G2
xqbit5_7d sum vb_dac bit5_emitter_7 gnd npn13G2
xrbit5_7 bit5_emitter_7 bit5_switch_7 gnd rppd w=1u l=375u
xmbit5_7 bit5_switch_7 trim_mag5 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xqbit5_8a sum vb_dac bit5_emitter_8 gnd npn13G2
xqbit5_8b sum vb_dac bit5_emitter_8 gnd npn13G2
xqbit5_8c sum vb_dac bit5_emitter_8 gnd npn13G2
xqbit5_8d sum vb_dac bit5_emitter_8 gnd npn13G2
xrbit5_8 bit5_emitter_8 bit5_switch_8 gnd rppd w=1u l=375u
xmbit5_8 bit5_switch_8 trim_mag5 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u

* bit 4, 4 cells
xqbit4a sum vb_dac bit4_emitter gnd npn13G2
xqbit4b sum vb_dac bit4_emitter gnd npn13G2
xqbit4c sum vb_dac bit4_emitter gnd npn13G2
xqbit4d sum vb_dac bit4_emitter gnd npn13G2
xrbit4 bit4_emitter bit4_switch gnd rppd w=1u l=375u
xmbit4 bit4_switch trim_mag4 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xqbit4_2a sum vb_dac bit4_emitter_2 gnd npn13G2
xqbit4_2b sum vb_dac bit4_emitter_2 gnd npn13G2
xqbit4_2c sum vb_dac bit4_emitter_2 gnd npn13G2
xqbit4_2d sum vb_dac bit4_emitter_2 gnd npn13G2
xrbit4_2 bit4_emitter_2 bit4_switch_2 gnd rppd w=1u l=375u
xmbit4_2 bit4_switch_2 trim_mag4 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xqbit4_3a sum vb_dac bit4_emitter_3 gnd npn13G2
xqbit4_3b sum vb_dac bit4_emitter_3 gnd npn13G2
xqbit4_3c sum vb_dac bit4_emitter_3 gnd npn13G2
xqbit4_3d sum vb_dac bit4_emitter_3 gnd npn13G2
xrbit4_3 bit4_emitter_3 bit4_switch_3 gnd rppd w=1u l=375u
xmbit4_3 bit4_switch_3 trim_mag4 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xqbit4_4a sum vb_dac bit4_emitter_4 gnd npn13G2
xqbit4_4b sum vb_dac bit4_emitter_4 gnd npn13G2
xqbit4_4c sum vb_dac bit4_emitter_4 gnd npn13G2
xqbit4_4d sum vb_dac bit4_emitter_4 gnd npn13G2
xrbit4_4 bit4_emitter_4 bit4_switch_4 gnd rppd w=1u l=375u
xmbit4_4 bit4_switch_4 trim_mag4 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u

* bit 3, 2 cells
xqbit3a sum vb_dac bit3_emitter gnd npn13G2
xqbit3b sum vb_dac bit3_emitter gnd npn13G2
xqbit3c sum vb_dac bit3_emitter gnd npn13G2
xqbit3d sum vb_dac bit3_emitter gnd npn13G2
xrbit3 bit3_emitter bit3_switch gnd rppd w=1u l=375u
xmbit3 bit3_switch trim_mag3 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xqbit3_2a sum vb_dac bit3_emitter_2 gnd npn13G2
xqbit3_2b sum vb_dac bit3_emitter_2 gnd npn13G2
xqbit3_2c sum vb_dac bit3_emitter_2 gnd npn13G2
xqbit3_2d sum vb_dac bit3_emitter_2 gnd npn13G2
xrbit3_2 bit3_emitter_2 bit3_switch_2 gnd rppd w=1u l=375u
xmbit3_2 bit3_switch_2 trim_mag3 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u

* bit 2, 1 cell
xqbit2a sum vb_dac bit2_emitter gnd npn13G2
xqbit2b sum vb_dac bit2_emitter gnd npn13G2
xqbit2c sum vb_dac bit2_emitter gnd npn13G2
xqbit2d sum vb_dac bit2_emitter gnd npn13G2
xrbit2 bit2_emitter bit2_switch gnd rppd w=1u l=375u
xmbit2 bit2_switch trim_mag2 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u

* bits 0 and 1
* Each is one unit cell whose four units split its current by their areas.

* bit 1
xqbit1a sum vb_dac bit1_emitter gnd npn13G2    $ two of the four units make bit 1, the others go to the dump
xqbit1b sum vb_dac bit1_emitter gnd npn13G2
xqbit1c dump vb_dac bit1_emitter gnd npn13G2
xqbit1d dump vb_dac bit1_emitter gnd npn13G2
xrbit1 bit1_emitter bit1_switch gnd rppd w=1u l=375u
xmbit1 bit1_switch trim_mag1 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u

* bit 0
xqbit0a sum vb_dac bit0_emitter gnd npn13G2    $ one of the four units makes the LSB, the others go to the dump
xqbit0b dump vb_dac bit0_emitter gnd npn13G2
xqbit0c dump vb_dac bit0_emitter gnd npn13G2
xqbit0d dump vb_dac bit0_emitter gnd npn13G2
xrbit0 bit0_emitter bit0_switch gnd rppd w=1u l=375u
xmbit0 bit0_switch trim_mag0 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u

* sign steering
* trim_sign low pulls the current from if_p, high pulls it from if_n. The
* switches sit under the cascodes, so each IF line carries one cascode
* collector whatever the sign and the two lines stay loaded alike at the LO
* harmonics.
xmsign_p cascode_p sign_bar sum gnd sg13_hv_nmos w=8u l=0.45u ad=2.4p as=2.4p pd=16.6u ps=16.6u    $ wide for 43 uA full scale at fast_hot
xmsign_n cascode_n trim_sign sum gnd sg13_hv_nmos w=8u l=0.45u ad=2.4p as=2.4p pd=16.6u ps=16.6u    $ as xmsign_p

* sign inverter
xrsign_pullup vcc sign_bar gnd rppd w=1u l=1538u    $ 6 uA when trim_sign is high
xmsign_inv sign_bar trim_sign gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u    $ narrow, it sinks only the 6 uA pullup

* cascodes
* The cell collectors sit a VBE under cascode_base, so no npn sees more than
* 1.5 V whatever the IF load level.
xqcascode_p if_p cascode_base cascode_p gnd npn13G2    $ one unit a side, the least load on the IF line
xqcascode_n if_n cascode_base cascode_n gnd npn13G2

* dump
xqdump_cascode dump_collector cascode_base dump gnd npn13G2    $ holds the dump at the level of sum
xqdump_diode vcc vcc dump_collector gnd npn13G2    $ keeps the dump cascode under 1.5 V

* cascode base, two VBE and a resistor drop over ground
xrcascode vcc cascode_base gnd rppd w=1u l=545u    $ about 6 uA
xqcascode_diode1 cascode_base cascode_base cascode_middle gnd npn13G2
xqcascode_diode2 cascode_middle cascode_middle cascode_foot gnd npn13G2
xrcascode_foot cascode_foot gnd gnd rppd w=1u l=70u    $ 18 kohm, about 100 mV of extra room for the cells

.ends trim_dac
