* Fenmix offset trim DAC

.subckt trim_dac vcc gnd if_p if_n vb_dac trim_sign trim_mag0 trim_mag1 trim_mag2 trim_mag3 trim_mag4 trim_mag5

* unit cell
* Every cell is two npn13G2 at vb_dac over one rppd and one nmos switch, and
* carries 4 LSB. vb_dac sits about 6.5 VT above a cell unit's VBE, so the
* cell current is PTAT and times any rppd it holds over the res corners.
* Bits 2 to 5 are 1, 2, 4 and 8 cells with a switch each, so every switch
* carries the same current and the weights stay binary whatever its drop.

* bit 5, 8 cells
xqbit5a sum vb_dac bit5_emitter gnd npn13G2    $ two units a cell, so their VBE draws average
xqbit5b sum vb_dac bit5_emitter gnd npn13G2
xrbit5 bit5_emitter bit5_switch gnd rppd w=1u l=340u    $ sets the 4 LSB cell current
xmbit5 bit5_switch trim_mag5 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u    $ one switch a cell, all alike
xqbit5_2a sum vb_dac bit5_emitter_2 gnd npn13G2
xqbit5_2b sum vb_dac bit5_emitter_2 gnd npn13G2
xrbit5_2 bit5_emitter_2 bit5_switch_2 gnd rppd w=1u l=340u
xmbit5_2 bit5_switch_2 trim_mag5 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xqbit5_3a sum vb_dac bit5_emitter_3 gnd npn13G2
xqbit5_3b sum vb_dac bit5_emitter_3 gnd npn13G2
xrbit5_3 bit5_emitter_3 bit5_switch_3 gnd rppd w=1u l=340u
xmbit5_3 bit5_switch_3 trim_mag5 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xqbit5_4a sum vb_dac bit5_emitter_4 gnd npn13G2
xqbit5_4b sum vb_dac bit5_emitter_4 gnd npn13G2
xrbit5_4 bit5_emitter_4 bit5_switch_4 gnd rppd w=1u l=340u
xmbit5_4 bit5_switch_4 trim_mag5 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xqbit5_5a sum vb_dac bit5_emitter_5 gnd npn13G2
xqbit5_5b sum vb_dac bit5_emitter_5 gnd npn13G2
xrbit5_5 bit5_emitter_5 bit5_switch_5 gnd rppd w=1u l=340u
xmbit5_5 bit5_switch_5 trim_mag5 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xqbit5_6a sum vb_dac bit5_emitter_6 gnd npn13G2
xqbit5_6b sum vb_dac bit5_emitter_6 gnd npn13G2
xrbit5_6 bit5_emitter_6 bit5_switch_6 gnd rppd w=1u l=340u
xmbit5_6 bit5_switch_6 trim_mag5 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xqbit5_7a sum vb_dac bit5_emitter_7 gnd npn13G2
xqbit5_7b sum vb_dac bit5_emitter_7 gnd npn13G2
xrbit5_7 bit5_emitter_7 bit5_switch_7 gnd rppd w=1u l=340u
xmbit5_7 bit5_switch_7 trim_mag5 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xqbit5_8a sum vb_dac bit5_emitter_8 gnd npn13G2
xqbit5_8b sum vb_dac bit5_emitter_8 gnd npn13G2
xrbit5_8 bit5_emitter_8 bit5_switch_8 gnd rppd w=1u l=340u
xmbit5_8 bit5_switch_8 trim_mag5 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u

* bit 4, 4 cells
xqbit4a sum vb_dac bit4_emitter gnd npn13G2
xqbit4b sum vb_dac bit4_emitter gnd npn13G2
xrbit4 bit4_emitter bit4_switch gnd rppd w=1u l=340u
xmbit4 bit4_switch trim_mag4 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xqbit4_2a sum vb_dac bit4_emitter_2 gnd npn13G2
xqbit4_2b sum vb_dac bit4_emitter_2 gnd npn13G2
xrbit4_2 bit4_emitter_2 bit4_switch_2 gnd rppd w=1u l=340u
xmbit4_2 bit4_switch_2 trim_mag4 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xqbit4_3a sum vb_dac bit4_emitter_3 gnd npn13G2
xqbit4_3b sum vb_dac bit4_emitter_3 gnd npn13G2
xrbit4_3 bit4_emitter_3 bit4_switch_3 gnd rppd w=1u l=340u
xmbit4_3 bit4_switch_3 trim_mag4 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xqbit4_4a sum vb_dac bit4_emitter_4 gnd npn13G2
xqbit4_4b sum vb_dac bit4_emitter_4 gnd npn13G2
xrbit4_4 bit4_emitter_4 bit4_switch_4 gnd rppd w=1u l=340u
xmbit4_4 bit4_switch_4 trim_mag4 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u

* bit 3, 2 cells
xqbit3a sum vb_dac bit3_emitter gnd npn13G2
xqbit3b sum vb_dac bit3_emitter gnd npn13G2
xrbit3 bit3_emitter bit3_switch gnd rppd w=1u l=340u
xmbit3 bit3_switch trim_mag3 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xqbit3_2a sum vb_dac bit3_emitter_2 gnd npn13G2
xqbit3_2b sum vb_dac bit3_emitter_2 gnd npn13G2
xrbit3_2 bit3_emitter_2 bit3_switch_2 gnd rppd w=1u l=340u
xmbit3_2 bit3_switch_2 trim_mag3 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u

* bit 2, 1 cell
xqbit2a sum vb_dac bit2_emitter gnd npn13G2
xqbit2b sum vb_dac bit2_emitter gnd npn13G2
xrbit2 bit2_emitter bit2_switch gnd rppd w=1u l=340u
xmbit2 bit2_switch trim_mag2 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u

* bits 0 and 1
* Each is one unit cell whose current a four-way splitter divides. Bit 1
* takes two quarters and bit 0 one, and the rest goes to the dump node.

* bit 1
xqbit1a bit1_collector vb_dac bit1_emitter gnd npn13G2
xqbit1b bit1_collector vb_dac bit1_emitter gnd npn13G2
xrbit1 bit1_emitter bit1_switch gnd rppd w=1u l=340u
xmbit1 bit1_switch trim_mag1 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xqsplit1a line split_base bit1_collector gnd npn13G2    $ a quarter of the cell, two make bit 1
xqsplit1b line split_base bit1_collector gnd npn13G2
xqsplit1c dump split_base bit1_collector gnd npn13G2
xqsplit1d dump split_base bit1_collector gnd npn13G2

* bit 0
xqbit0a bit0_collector vb_dac bit0_emitter gnd npn13G2
xqbit0b bit0_collector vb_dac bit0_emitter gnd npn13G2
xrbit0 bit0_emitter bit0_switch gnd rppd w=1u l=340u
xmbit0 bit0_switch trim_mag0 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xqsplit0a line split_base bit0_collector gnd npn13G2    $ a quarter of the cell, the LSB
xqsplit0b dump split_base bit0_collector gnd npn13G2
xqsplit0c dump split_base bit0_collector gnd npn13G2
xqsplit0d dump split_base bit0_collector gnd npn13G2

* cascode
* The cell collectors sit a VBE under split_base, so no npn sees more than
* 1.5 V whatever the IF load level.
xqcas1 line split_base sum gnd npn13G2    $ 4 units for 36 uA full scale at fast_hot
xqcas2 line split_base sum gnd npn13G2
xqcas3 line split_base sum gnd npn13G2
xqcas4 line split_base sum gnd npn13G2

* cascode base, two VBE and a resistor drop over ground
* The foot resistor lifts the cell collectors by about 40 mV, because the
* sign switches' body effect holds line near vcc less 1 V and the cells
* need the room more than the cascode does.
xrsplit vcc split_base gnd rppd w=1u l=545u    $ about 6 uA
xqsplit_diode1 split_base split_base split_middle gnd npn13G2
xqsplit_diode2 split_middle split_middle split_foot gnd npn13G2
xrsplit_foot split_foot gnd gnd rppd w=1u l=27u    $ 7 kohm, about 40 mV

* dump, a VBE under vcc
xqdump vcc vcc dump gnd npn13G2    $ keeps the dump splitters under 1.5 V

* sign inverter
xrsign_pullup vcc sign_bar gnd rppd w=1u l=1538u    $ 6 uA when trim_sign is high
xmsign_inv sign_bar trim_sign gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u    $ narrow, it sinks only the 6 uA pullup

* sign steering
* trim_sign low pulls the current from if_p, high pulls it from if_n.
xmsign_n if_n trim_sign line gnd sg13_hv_nmos w=16u l=0.45u ad=4.8p as=4.8p pd=32.6u ps=32.6u    $ wide, because its gate drive is only vcc less the IF load level
xmsign_p if_p sign_bar line gnd sg13_hv_nmos w=16u l=0.45u ad=4.8p as=4.8p pd=32.6u ps=32.6u    $ as xmsign_n

.ends trim_dac
