* Fenmix offset trim DAC

.subckt trim_dac vcc gnd if_p if_n vb_dac trim_sign trim_mag0 trim_mag1 trim_mag2 trim_mag3 trim_mag4 trim_mag5

* bit sinks
* vb_dac puts VT ln(85 uA / I) across each emitter resistor, so a bit current
* times any rppd resistor holds over the res corners. An nmos in the emitter
* leg switches each bit.
* That drop is PTAT, so the step follows the VBE part of the offset over
* temperature. The LSB is 20% above 0.1 mV at the IF input (0.45 mV across
* 1.4 kohm at the balun gain of 4.5) at 27 C, so the range still reaches
* 6.3 mV at the IF input at -20 C.

* bit 0
xqbit0 sum vb_dac bit0_emitter gnd npn13G2    $ one unit at 0.38 uA, the LSB
xrbit0 bit0_emitter bit0_switch gnd rppd w=1u l=1292u    $ 130 mV at 0.38 uA
xmbit0 bit0_switch trim_mag0 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u    $ narrow, its drop is small against 130 mV

* bit 1
xqbit1 sum vb_dac bit1_emitter gnd npn13G2    $ one unit at 0.77 uA
xrbit1 bit1_emitter bit1_switch gnd rppd w=1u l=552u    $ 111 mV at 0.77 uA
xmbit1 bit1_switch trim_mag1 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u    $ narrow, its drop is small against 111 mV

* bit 2
xqbit2 sum vb_dac bit2_emitter gnd npn13G2    $ one unit at 1.53 uA
xrbit2 bit2_emitter bit2_switch gnd rppd w=1u l=229u    $ 93 mV at 1.53 uA
xmbit2 bit2_switch trim_mag2 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u    $ narrow, its drop is small against 93 mV

* bit 3
xqbit3 sum vb_dac bit3_emitter gnd npn13G2    $ one 3.07 uA unit
xrbit3 bit3_emitter bit3_switch gnd rppd w=1u l=90u    $ 74 mV at 3.07 uA
xmbit3 bit3_switch trim_mag3 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u    $ narrow, its drop is small against 74 mV

* bit 4, two units
xqbit4a sum vb_dac bit4_emitter_a gnd npn13G2    $ two 3.07 uA units, twice bit 3
xrbit4a bit4_emitter_a bit4_switch gnd rppd w=1u l=90u
xqbit4b sum vb_dac bit4_emitter_b gnd npn13G2
xrbit4b bit4_emitter_b bit4_switch gnd rppd w=1u l=90u
xmbit4 bit4_switch trim_mag4 gnd gnd sg13_hv_nmos w=2u l=0.45u ad=0.6p as=0.6p pd=3.6u ps=3.6u    $ twice the bit 3 width for two units

* bit 5, four units
xqbit5a sum vb_dac bit5_emitter_a gnd npn13G2    $ four 3.07 uA units, four times bit 3
xrbit5a bit5_emitter_a bit5_switch gnd rppd w=1u l=90u
xqbit5b sum vb_dac bit5_emitter_b gnd npn13G2
xrbit5b bit5_emitter_b bit5_switch gnd rppd w=1u l=90u
xqbit5c sum vb_dac bit5_emitter_c gnd npn13G2
xrbit5c bit5_emitter_c bit5_switch gnd rppd w=1u l=90u
xqbit5d sum vb_dac bit5_emitter_d gnd npn13G2
xrbit5d bit5_emitter_d bit5_switch gnd rppd w=1u l=90u
xmbit5 bit5_switch trim_mag5 gnd gnd sg13_hv_nmos w=4u l=0.45u ad=1.2p as=1.2p pd=8.6u ps=8.6u    $ wide, so its drop is under 1% of the emitter drop

* cascode gate, one VBE under vcc
xqcas_diode vcc vcc cascode_gate gnd npn13G2    $ one unit, sets the gate a VBE under vcc
xrcas_drop cascode_gate cascode_sink gnd rppd w=1u l=500u    $ 0.65 V drop for VCE under 1.5 V
xqcas_sink cascode_sink vb_dac cascode_emitter gnd npn13G2    $ one unit, sinks the gate bias current
xrcas_emitter cascode_emitter gnd gnd rppd w=1u l=45u    $ about 5 uA

* cascode
* An nmos cascode holds the bit collectors near 0.9 V, so no bit npn sees
* more than 1.5 V whatever the IF load level.
xmcascode line cascode_gate sum gnd sg13_hv_nmos w=4u l=0.45u ad=1.2p as=1.2p pd=8.6u ps=8.6u    $ wide for a small gate drive at 23 uA full scale

* sign inverter
xrsign_pullup vcc sign_bar gnd rppd w=1u l=1538u    $ 6 uA when trim_sign is high
xmsign_inv sign_bar trim_sign gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u    $ narrow, it sinks only the 6 uA pullup

* sign steering
* trim_sign low pulls the current from if_p, high pulls it from if_n.
xmsign_n if_n trim_sign line gnd sg13_hv_nmos w=4u l=0.45u ad=1.2p as=1.2p pd=8.6u ps=8.6u    $ as wide as the cascode, for 23 uA full scale
xmsign_p if_p sign_bar line gnd sg13_hv_nmos w=4u l=0.45u ad=1.2p as=1.2p pd=8.6u ps=8.6u    $ as wide as the cascode, for 23 uA full scale

.ends trim_dac
