* Fenmix offset trim DAC

.subckt trim_dac vcc gnd if_p if_n vb_dac trim_sign trim_mag0 trim_mag1 trim_mag2 trim_mag3 trim_mag4 trim_mag5

* unit cells
* Every cell is four npn13G2 at vb_dac over one rppd to ground and carries
* 4 LSB. vb_dac holds each cell resistor at about 0.145 V, flat over
* temperature, so the step times the IF balun's R_e holds over temperature
* and the res corners. Bits 2 to 5 are 1, 2, 4 and 8 cells. Every cell
* conducts whatever the code, and a pair of nmos switches at each bit's
* collectors steers its current to sum or to the dump. A switch under the
* cell left the cell's emitter and resistor floating when off, and they
* kept drawing a decaying current for over 100 ns.

* bit 5, 8 cells
xqbit5_1a bit5 vb_dac bit5_emitter_1 gnd npn13G2    $ four units a cell, so their VBE draws average
xqbit5_1b bit5 vb_dac bit5_emitter_1 gnd npn13G2
xqbit5_1c bit5 vb_dac bit5_emitter_1 gnd npn13G2
xqbit5_1d bit5 vb_dac bit5_emitter_1 gnd npn13G2
xrbit5_1 bit5_emitter_1 gnd gnd rppd w=1u l=225u    $ 2.5 uA, 4 LSB, at the cell drop, for 6.6 mV of reach through the IF balun's R_e + r_e of 178 ohm
xqbit5_2a bit5 vb_dac bit5_emitter_2 gnd npn13G2
xqbit5_2b bit5 vb_dac bit5_emitter_2 gnd npn13G2
xqbit5_2c bit5 vb_dac bit5_emitter_2 gnd npn13G2
xqbit5_2d bit5 vb_dac bit5_emitter_2 gnd npn13G2
xrbit5_2 bit5_emitter_2 gnd gnd rppd w=1u l=225u
xqbit5_3a bit5 vb_dac bit5_emitter_3 gnd npn13G2
xqbit5_3b bit5 vb_dac bit5_emitter_3 gnd npn13G2
xqbit5_3c bit5 vb_dac bit5_emitter_3 gnd npn13G2
xqbit5_3d bit5 vb_dac bit5_emitter_3 gnd npn13G2
xrbit5_3 bit5_emitter_3 gnd gnd rppd w=1u l=225u
xqbit5_4a bit5 vb_dac bit5_emitter_4 gnd npn13G2
xqbit5_4b bit5 vb_dac bit5_emitter_4 gnd npn13G2
xqbit5_4c bit5 vb_dac bit5_emitter_4 gnd npn13G2
xqbit5_4d bit5 vb_dac bit5_emitter_4 gnd npn13G2
xrbit5_4 bit5_emitter_4 gnd gnd rppd w=1u l=225u
xqbit5_5a bit5 vb_dac bit5_emitter_5 gnd npn13G2
xqbit5_5b bit5 vb_dac bit5_emitter_5 gnd npn13G2
xqbit5_5c bit5 vb_dac bit5_emitter_5 gnd npn13G2
xqbit5_5d bit5 vb_dac bit5_emitter_5 gnd npn13G2
xrbit5_5 bit5_emitter_5 gnd gnd rppd w=1u l=225u
xqbit5_6a bit5 vb_dac bit5_emitter_6 gnd npn13G2
xqbit5_6b bit5 vb_dac bit5_emitter_6 gnd npn13G2
xqbit5_6c bit5 vb_dac bit5_emitter_6 gnd npn13G2
xqbit5_6d bit5 vb_dac bit5_emitter_6 gnd npn13G2
xrbit5_6 bit5_emitter_6 gnd gnd rppd w=1u l=225u
xqbit5_7a bit5 vb_dac bit5_emitter_7 gnd npn13G2
xqbit5_7b bit5 vb_dac bit5_emitter_7 gnd npn13G2
xqbit5_7c bit5 vb_dac bit5_emitter_7 gnd npn13G2
xqbit5_7d bit5 vb_dac bit5_emitter_7 gnd npn13G2
xrbit5_7 bit5_emitter_7 gnd gnd rppd w=1u l=225u
xqbit5_8a bit5 vb_dac bit5_emitter_8 gnd npn13G2
xqbit5_8b bit5 vb_dac bit5_emitter_8 gnd npn13G2
xqbit5_8c bit5 vb_dac bit5_emitter_8 gnd npn13G2
xqbit5_8d bit5 vb_dac bit5_emitter_8 gnd npn13G2
xrbit5_8 bit5_emitter_8 gnd gnd rppd w=1u l=225u

* bit 4, 4 cells
xqbit4_1a bit4 vb_dac bit4_emitter_1 gnd npn13G2
xqbit4_1b bit4 vb_dac bit4_emitter_1 gnd npn13G2
xqbit4_1c bit4 vb_dac bit4_emitter_1 gnd npn13G2
xqbit4_1d bit4 vb_dac bit4_emitter_1 gnd npn13G2
xrbit4_1 bit4_emitter_1 gnd gnd rppd w=1u l=225u
xqbit4_2a bit4 vb_dac bit4_emitter_2 gnd npn13G2
xqbit4_2b bit4 vb_dac bit4_emitter_2 gnd npn13G2
xqbit4_2c bit4 vb_dac bit4_emitter_2 gnd npn13G2
xqbit4_2d bit4 vb_dac bit4_emitter_2 gnd npn13G2
xrbit4_2 bit4_emitter_2 gnd gnd rppd w=1u l=225u
xqbit4_3a bit4 vb_dac bit4_emitter_3 gnd npn13G2
xqbit4_3b bit4 vb_dac bit4_emitter_3 gnd npn13G2
xqbit4_3c bit4 vb_dac bit4_emitter_3 gnd npn13G2
xqbit4_3d bit4 vb_dac bit4_emitter_3 gnd npn13G2
xrbit4_3 bit4_emitter_3 gnd gnd rppd w=1u l=225u
xqbit4_4a bit4 vb_dac bit4_emitter_4 gnd npn13G2
xqbit4_4b bit4 vb_dac bit4_emitter_4 gnd npn13G2
xqbit4_4c bit4 vb_dac bit4_emitter_4 gnd npn13G2
xqbit4_4d bit4 vb_dac bit4_emitter_4 gnd npn13G2
xrbit4_4 bit4_emitter_4 gnd gnd rppd w=1u l=225u

* bit 3, 2 cells
xqbit3_1a bit3 vb_dac bit3_emitter_1 gnd npn13G2
xqbit3_1b bit3 vb_dac bit3_emitter_1 gnd npn13G2
xqbit3_1c bit3 vb_dac bit3_emitter_1 gnd npn13G2
xqbit3_1d bit3 vb_dac bit3_emitter_1 gnd npn13G2
xrbit3_1 bit3_emitter_1 gnd gnd rppd w=1u l=225u
xqbit3_2a bit3 vb_dac bit3_emitter_2 gnd npn13G2
xqbit3_2b bit3 vb_dac bit3_emitter_2 gnd npn13G2
xqbit3_2c bit3 vb_dac bit3_emitter_2 gnd npn13G2
xqbit3_2d bit3 vb_dac bit3_emitter_2 gnd npn13G2
xrbit3_2 bit3_emitter_2 gnd gnd rppd w=1u l=225u

* bit 2, 1 cell
xqbit2_1a bit2 vb_dac bit2_emitter_1 gnd npn13G2
xqbit2_1b bit2 vb_dac bit2_emitter_1 gnd npn13G2
xqbit2_1c bit2 vb_dac bit2_emitter_1 gnd npn13G2
xqbit2_1d bit2 vb_dac bit2_emitter_1 gnd npn13G2
xrbit2_1 bit2_emitter_1 gnd gnd rppd w=1u l=225u

* bits 0 and 1
* Each is one unit cell whose four units split its current by their areas.

* bit 1
xqbit1_1a bit1 vb_dac bit1_emitter_1 gnd npn13G2    $ two of the four units make bit 1, the others go to the dump
xqbit1_1b bit1 vb_dac bit1_emitter_1 gnd npn13G2
xqbit1_1c dump vb_dac bit1_emitter_1 gnd npn13G2
xqbit1_1d dump vb_dac bit1_emitter_1 gnd npn13G2
xrbit1_1 bit1_emitter_1 gnd gnd rppd w=1u l=225u

* bit 0
xqbit0_1a bit0 vb_dac bit0_emitter_1 gnd npn13G2    $ one of the four units makes the LSB, the others go to the dump
xqbit0_1b dump vb_dac bit0_emitter_1 gnd npn13G2
xqbit0_1c dump vb_dac bit0_emitter_1 gnd npn13G2
xqbit0_1d dump vb_dac bit0_emitter_1 gnd npn13G2
xrbit0_1 bit0_emitter_1 gnd gnd rppd w=1u l=225u

* bit steering
* The on switch passes the bit to sum when its pin is high, the off switch
* passes it to the dump from the pin's CMOS complement. Their drops sit in
* the collector path, so they leave the weights alone.
xmbit5_on sum trim_mag5 bit5 gnd sg13_hv_nmos w=2u l=0.45u ad=0.6p as=0.6p pd=4.6u ps=4.6u    $ 16 uA at most, a small drop in the collector path
xmbit5_off dump mag5_bar bit5 gnd sg13_hv_nmos w=2u l=0.45u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmbit4_on sum trim_mag4 bit4 gnd sg13_hv_nmos w=2u l=0.45u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmbit4_off dump mag4_bar bit4 gnd sg13_hv_nmos w=2u l=0.45u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmbit3_on sum trim_mag3 bit3 gnd sg13_hv_nmos w=2u l=0.45u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmbit3_off dump mag3_bar bit3 gnd sg13_hv_nmos w=2u l=0.45u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmbit2_on sum trim_mag2 bit2 gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmbit2_off dump mag2_bar bit2 gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmbit1_on sum trim_mag1 bit1 gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmbit1_off dump mag1_bar bit1 gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmbit0_on sum trim_mag0 bit0 gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmbit0_off dump mag0_bar bit0 gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u

* bit inverters
xmmag5_up mag5_bar trim_mag5 vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.6p as=0.6p pd=4.6u ps=4.6u    $ twice the nmos width for even edges
xmmag5_down mag5_bar trim_mag5 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u    $ drives one switch gate
xmmag4_up mag4_bar trim_mag4 vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmmag4_down mag4_bar trim_mag4 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmmag3_up mag3_bar trim_mag3 vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmmag3_down mag3_bar trim_mag3 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmmag2_up mag2_bar trim_mag2 vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmmag2_down mag2_bar trim_mag2 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmmag1_up mag1_bar trim_mag1 vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmmag1_down mag1_bar trim_mag1 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmmag0_up mag0_bar trim_mag0 vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmmag0_down mag0_bar trim_mag0 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u

* sign steering
* trim_sign low pulls the current from if_p, high pulls it from if_n. The
* switches sit under the cascodes, so each IF line carries one cascode
* collector whatever the sign and the two lines stay loaded alike at the LO
* harmonics.
xmsign_p cascode_p sign_bar sum gnd sg13_hv_nmos w=8u l=0.45u ad=2.4p as=2.4p pd=16.6u ps=16.6u    $ wide, so the 32 uA full scale drops little across it
xmsign_n cascode_n trim_sign sum gnd sg13_hv_nmos w=8u l=0.45u ad=2.4p as=2.4p pd=16.6u ps=16.6u    $ as xmsign_p

* sign inverter
* CMOS on vcc, so sign_bar follows trim_sign within a nanosecond and the
* sign switches never wait on a pull-up.
xmsign_up sign_bar trim_sign vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.6p as=0.6p pd=4.6u ps=4.6u    $ twice the nmos width for even edges
xmsign_down sign_bar trim_sign gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u    $ drives only the two sign switch gates

* cascodes
* The cell collectors sit a VBE under cascode_base, so no npn sees more than
* 1.5 V whatever the IF load level.
xqcascode_p if_p cascode_base cascode_p gnd npn13G2    $ one unit a side, the least load on the IF line
xqcascode_n if_n cascode_base cascode_n gnd npn13G2

* keep-alive sinks
* Each cascode carries two cells' current whatever the code. Without it the
* sum node charges through a cascode at one LSB, about 50 kohm, and a step
* between small codes took over 40 ns to settle. The two sinks add equal
* currents to if_p and if_n, and the trim takes out their difference.
xqkeep_p1a cascode_p vb_dac keep_p1_emitter gnd npn13G2    $ two unit cells a side, 8 LSB, so a cascode never runs near zero current
xqkeep_p1b cascode_p vb_dac keep_p1_emitter gnd npn13G2
xqkeep_p1c cascode_p vb_dac keep_p1_emitter gnd npn13G2
xqkeep_p1d cascode_p vb_dac keep_p1_emitter gnd npn13G2
xrkeep_p1 keep_p1_emitter gnd gnd rppd w=1u l=225u    $ a cell's resistor, with no switch
xqkeep_p2a cascode_p vb_dac keep_p2_emitter gnd npn13G2
xqkeep_p2b cascode_p vb_dac keep_p2_emitter gnd npn13G2
xqkeep_p2c cascode_p vb_dac keep_p2_emitter gnd npn13G2
xqkeep_p2d cascode_p vb_dac keep_p2_emitter gnd npn13G2
xrkeep_p2 keep_p2_emitter gnd gnd rppd w=1u l=225u
xqkeep_n1a cascode_n vb_dac keep_n1_emitter gnd npn13G2
xqkeep_n1b cascode_n vb_dac keep_n1_emitter gnd npn13G2
xqkeep_n1c cascode_n vb_dac keep_n1_emitter gnd npn13G2
xqkeep_n1d cascode_n vb_dac keep_n1_emitter gnd npn13G2
xrkeep_n1 keep_n1_emitter gnd gnd rppd w=1u l=225u
xqkeep_n2a cascode_n vb_dac keep_n2_emitter gnd npn13G2
xqkeep_n2b cascode_n vb_dac keep_n2_emitter gnd npn13G2
xqkeep_n2c cascode_n vb_dac keep_n2_emitter gnd npn13G2
xqkeep_n2d cascode_n vb_dac keep_n2_emitter gnd npn13G2
xrkeep_n2 keep_n2_emitter gnd gnd rppd w=1u l=225u

* dump
xqdump_cascode dump_collector cascode_base dump gnd npn13G2    $ holds the dump at the level of sum
xqdump_diode vcc vcc dump_collector gnd npn13G2    $ keeps the dump cascode under 1.5 V

* cascode base, two VBE and a resistor drop over ground
xrcascode vcc cascode_base gnd rppd w=1u l=545u    $ about 6 uA
xqcascode_diode1 cascode_base cascode_base cascode_middle gnd npn13G2
xqcascode_diode2 cascode_middle cascode_middle cascode_foot gnd npn13G2
xrcascode_foot cascode_foot gnd gnd rppd w=1u l=70u    $ 18 kohm, about 100 mV of extra room for the cells

.ends trim_dac
