* LO input balun

.subckt lo_balun vcc gnd lo_in lo_p lo_n vb_lo vbn

* input termination, 15 and 35 ohm, tapped
* The pair sees 0.7 of the 0.32 V peak at lo_in. Full drive would lift the tail
* node at the LO crest until the tail units pass 1.5 V of VCE at fast hot, and
* less drive switches the quad less fully, which leaves more LO after trim.
xrterm1 lo_in lo_tap gnd rppd w=20u l=0.885u    $ 15 ohm, the lo_in side
xrterm2 lo_tap vb_lo gnd rppd w=20u l=2.42u    $ 35 ohm, the vb_lo side

* vb_lo decoupling
* The termination returns 6 mA peak at 5.51 GHz through this node, and
* 17 pF holds it within 2 ohm of ground.
xcd1 vb_lo gnd cap_cmim w=75u l=75u    $ 2 in parallel for 17 pF
xcd2 vb_lo gnd cap_cmim w=75u l=75u

* collector loads
* 97 ohm a side gives 0.22 to 0.28 V differential at 2.5 mA and puts the
* outputs 0.11 to 0.13 V below vcc.
xrla vcc lo_n gnd rppd w=7u l=2.35u    $ 97 ohm, output 0.11 to 0.13 V below vcc
xrlb vcc lo_p gnd rppd w=7u l=2.35u    $ 97 ohm, output 0.11 to 0.13 V below vcc

* input side, base on the termination tap
xqa1 lo_n lo_tap ea gnd npn13G2    $ 5 units a side, 250 uA each for fT at 5.5 GHz
xqa2 lo_n lo_tap ea gnd npn13G2
xqa3 lo_n lo_tap ea gnd npn13G2
xqa4 lo_n lo_tap ea gnd npn13G2
xqa5 lo_n lo_tap ea gnd npn13G2

* reference side, base on vb_lo
xqb1 lo_p vb_lo eb gnd npn13G2    $ 5 units at 250 uA, as the input side
xqb2 lo_p vb_lo eb gnd npn13G2
xqb3 lo_p vb_lo eb gnd npn13G2
xqb4 lo_p vb_lo eb gnd npn13G2
xqb5 lo_p vb_lo eb gnd npn13G2

* emitter degeneration
xrea ea tail gnd rppd w=20u l=1.0u    $ 16 ohm, so half drive still limits
xreb eb tail gnd rppd w=20u l=1.0u    $ 16 ohm, so half drive still limits

* tail
xqt1 tail vbn et1 gnd npn13G2    $ 10 units for 2.5 mA
xqt2 tail vbn et2 gnd npn13G2
xqt3 tail vbn et3 gnd npn13G2
xqt4 tail vbn et4 gnd npn13G2
xqt5 tail vbn et5 gnd npn13G2
xqt6 tail vbn et6 gnd npn13G2
xqt7 tail vbn et7 gnd npn13G2
xqt8 tail vbn et8 gnd npn13G2
xqt9 tail vbn et9 gnd npn13G2
xqt10 tail vbn et10 gnd npn13G2
xrt1 et1 gnd gnd rppd w=1u l=1.3u
xrt2 et2 gnd gnd rppd w=1u l=1.3u
xrt3 et3 gnd gnd rppd w=1u l=1.3u
xrt4 et4 gnd gnd rppd w=1u l=1.3u
xrt5 et5 gnd gnd rppd w=1u l=1.3u
xrt6 et6 gnd gnd rppd w=1u l=1.3u
xrt7 et7 gnd gnd rppd w=1u l=1.3u
xrt8 et8 gnd gnd rppd w=1u l=1.3u
xrt9 et9 gnd gnd rppd w=1u l=1.3u
xrt10 et10 gnd gnd rppd w=1u l=1.3u

.ends lo_balun
