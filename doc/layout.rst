Layout of the drawn core
========================

The Gilbert core and the output balun are the two drawn cells of Fenmix. layout/core.py draws both with gdstk into
build/gds/gilbert_core.gds and build/gds/output_balun.gds. It reads the unit counts, the device kinds and every resistor's
and capacitor's w and l from ip/gilbert_core.spice and ip/output_balun.spice, so a resize needs only a rebuild. The other
blocks stay schematics.

Building
--------

=====================================  ==========================================================================
Command                                Result
=====================================  ==========================================================================
``make layout``                        both GDS files, with the kit PCells under build/pcells/ (part of ``make build``)
``make extract``                       build/extracted/gilbert_core.spice, the flat extraction that the probe tests read
``make layout-probe``                  the one-device kit probe through DRC, LVS and extraction
``signoff run signoff/<cell>.toml``    DRC, LVS, extraction and the cell's own row at the three corners
``python3 tools/layout_png.py``        doc/gilbert_core.png and doc/output_balun.png from the GDS files
=====================================  ==========================================================================

Devices
-------

Every transistor is the kit's npn13G2 fixed cell from sg13g2_pr.gds, flattened and unmodified, Nx = 1, and every unit is
placed in the same orientation. Units in a row sit 6.7 um apart, the width of the cell, so their pSD rings abut. Inside a
unit only metal and vias are added. Collectors leave upwards and bases downwards on Metal1, and each emitter goes up to
Metal3 at the unit centre. The rppd, rsil and cap_cmim devices and the substrate taps (ptap1) are the kit's KLayout PCells,
made one at a time by layout/pcells.py with the kit's PCell library. A length off the 5 nm grid is drawn at the nearest grid
value, and the script prints a note.

Horizontal tracks run on Metal2 in channels between the rows, 0.8 um wide. The two tracks of a p and n pair and their
ground tracks sit 2.4 um apart, because the mutual capacitance of a pair counts twice for a differential signal. Other
tracks sit 1.2 um apart, and the output balun's mix_p and q4_b tracks 3.6 um apart. Vertical straps are Metal1
from collectors, bases and resistor heads, and Metal3 from emitters. Each cell has one ground, which taps the substrate
through a row of ptap1 under the bottom ground track. Dummy units have their collector, base and emitter shorted and tied
to a ground track, so LVS drops them and the schematics need no dummy devices.

Ports are labelled in the top cell with the schematic's names, as text on the metal's text purpose over a pin shape on
drawn metal of that net.

==============  =====================================================  ===========================================
Cell            Port                                                    Layer
==============  =====================================================  ===========================================
gilbert_core    vcc, gnd, if_p, if_n, lo_p, lo_n, mix_p, mix_n, vbp     Metal2 tracks, p nets at the left end, n nets
                                                                        at the right end
output_balun    vcc, gnd, mix_p                                         Metal2 tracks at the left end
output_balun    mix_n                                                   TopMetal1, the coupling cap's top plate
output_balun    ob_out, vb_ob                                           Metal1, the resistor heads
==============  =====================================================  ===========================================

The core's tail bias port takes its name from the schematic's tail units (vbp).

Gilbert core
------------

.. image:: gilbert_core.png

The core is drawn as rows under the vcc track, mirrored about the vertical centre line with p and n exchanged. From the top
down it contains:

#. the load strings, each a column of its series rppd units, interleaved p n and placed on whole pitches,
#. the mix channel (ground, mix_p, mix_n, ground),
#. the switching quad, one row of ten units,
#. the LO channel (ground, lo_p, lo_n, ground),
#. the emitter-node channel (ground, pair_p, pair_n, ground),
#. the IF pair, one row with a dummy at each end,
#. the IF input channel (ground, if_p, if_n, ground),
#. one degeneration resistor under each IF-pair unit,
#. the tail track,
#. the tail row with a dummy at each end,
#. the bias channel (ground, vbp),
#. one emitter resistor under each tail unit, and the ground track with its substrate taps.

Metal3 straps at both ends tie every ground track to the bottom one.

The quad row is dummy, a b b a, d c c d, dummy, where a and b switch pair_p and c and d switch pair_n. Each LO pair (a with
b, c with d) shares one centroid, and the units on pair_p are the mirror image of those on pair_n, so the two emitter-node
straps are Metal2 straps of equal length, width and neighbours. The two LO pairs sit two pitches either side of the centre
line, so a linear gradient along the row is common to the two units of an LO pair but not to the two pairs. The one-row
order a b c d d c b a is not used, because pair_p would then span the whole row and pair_n only its middle.

The IF-pair units are interleaved p n n p from the left end to the centre and mirrored to the right, so each side has its
centroid on the centre line. Each unit's degeneration resistor is directly under it. The tail units form one row with a
dummy at each end, each over its own emitter resistor.

Every p net and its n net lie on two adjacent tracks of one channel, between ground tracks at the same spacing. Every
strap into such a channel spans both of its tracks and has its via on its own track, so the p and n nets see the same
strap lengths and the same crossings. The LO tracks lie below the quad and the mix tracks above it, with a ground track on
each side of the row, so lo_p and lo_n cross neither output (zero crossings of each). The emitter-node straps cross the LO
channel once each.

Output balun
------------

.. image:: output_balun.png

The Q5 and Q4 units alternate in one row, each with its own emitter resistor (R5 or R3) directly under it, so the two
paths see one gradient. Collectors go up to the vcc and x tracks, and bases go down to the mix_p and q4_b tracks. Under
the resistor row, R5 returns to a second x track and R3 to the ground track. The two x tracks are joined at the Q4 end,
where R4 (its parallel units stacked) leads to ob_out. The bias resistor and the coupling cap sit at the Q4 end on the
q4_b track.

The coupling cap's Metal5 bottom plate adds about 20 fF from q4_b to the substrate, which the schematic's cap_cmim does not
carry, and which lags the Q4 path at 5.51 GHz. A shorted dummy cap_cmim, drawn exactly like the coupling cap, therefore
sits on mix_p beside the Q5 end, so the follower's input carries the same plate. LVS drops it. Without it the
rejection falls to about 20 dB.

Results
-------

Each figure comes from ``signoff run signoff/gilbert_core.toml`` or ``signoff run signoff/output_balun.toml`` on commit
713110e, which holds the settled schematics (gilbert_core with 8 IF-pair units a side, 126 ohm loads and 144 ohm
degeneration units, output_balun with R3, R5 and R4 in rppd). Extraction is capacitance only.

======================================================  =====================  ===============================
Figure                                                  Value                  Limit
======================================================  =====================  ===============================
gilbert_core size                                       124.8 x 77.9 um
gilbert_core area                                       9723 um2
gilbert_core wiring capacitance                         267.3 fF
pair_p total wiring capacitance                         29.405 fF
pair_n total wiring capacitance                         29.260 fF
pair_p minus pair_n                                     0.146 fF               0.3 fF
lo_p to mix_p minus lo_p to mix_n                       -0.00002 fF            0.3 fF
lo_n to mix_p minus lo_n to mix_n                       -0.00002 fF            0.3 fF
output_balun size                                       218.7 x 40.8 um
output_balun area                                       8923 um2
output_balun wiring capacitance                         209.9 fF
output_balun common-mode rejection at 5.51 GHz          27.1 dB (fast_hot)     20 dB or more
======================================================  =====================  ===============================

The rejection reads 28.1 dB at tt and 27.9 dB at slow_cold on the extracted balun, biased from the bias block of that
commit and loaded with rf_match and 50 ohm from the bench's 160 ohm sources. The same run on a copy with the bias block of
the settled schematics (vb_ob held over temperature) and 126 ohm sources read 30.5, 29.4 and 30.1 dB at tt, slow_cold and
fast_hot. signoff reports the row as met on the schematic and fails it, because the bench also instantiates bias and
rf_match, which have no layout. The core's degeneration (l=0.842u) and tail (l=0.874u) resistors are drawn at 0.840u and
0.875u on the 5 nm grid. Both cells pass DRC with zero errors and match their schematics in LVS. The planted layout fault
(tests/faults/quad_base_on_wrong_lo.patch, a quad unit's base on lo_n) is caught by LVS.

Probes on the extracted core
----------------------------

The extraction renumbers the devices but keeps the schematic's port and inner net names. fenmix/netlist.py finds the
IF-pair units by following the ports if_p and if_n through net pieces and wiring resistance, and can require the
schematic's count a side. tests/test_extracted.py checks on build/extracted/gilbert_core.spice that every IF-pair unit a
side and every npn13G2 of the cell are found (46 units, 6 of them shorted dummies, 40 in the schematic). ``make test``
runs ``make extract`` first, so a missing extraction fails the test.
