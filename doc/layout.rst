Layout of the drawn core
========================

The Gilbert core and the output balun are the two drawn cells of Fenmix. layout/core.py draws both with gdstk into
build/gds/gilbert_core.gds and build/gds/output_balun.gds. It reads the unit counts, the device kinds and every resistor's
and capacitor's w and l from ip/gilbert_core.spice and ip/output_balun.spice, so a resize needs only a rebuild. The load
strings, for example, are stacked at the height of the load PCell that the schematic's l gives, so a new R_L needs no
change to the script. The other blocks stay schematics.

Building
--------

=====================================  ==========================================================================
Command                                Result
=====================================  ==========================================================================
``make layout``                        both GDS files, each with its record of current-carrying shapes
                                       (build/gds/<cell>.currents.json), and the kit PCells under build/pcells/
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

An emitter path carries more than its current needs, because each via cut adds about 9 ohm in the extraction and the
path is in series with the emitter resistor. Each emitter rises to Metal3 through 18 Via2 cuts at the unit centre, runs
down on a 2.4 um Metal3 strap and lands on the upper head of its resistor through a pad with three rows of Via1 and Via2
cuts (21 cuts a level for a 1 um wide resistor) that rises from the head. Arrays of more than three rows and three
columns would need the wider spacing of rule V2.b1, so every emitter array has three rows.

Horizontal tracks run on Metal2 in channels between the rows, and vertical straps are Metal1 from collectors, bases and
resistor heads, and Metal3 from emitters. Each track is drawn at least 0.8 um wide and as wide as its current needs (see
"Current density" below). The two tracks of a p and n pair and their ground tracks sit 1.6 um apart edge to edge, because
the mutual capacitance of a pair counts twice for a differential signal. Other tracks sit 0.4 um apart.

Each cell has one ground. A row of substrate taps (ptap1), one between every two units, lies under the ground track next
to every row of HBTs, centred 1 um outside the units' outline and 4.3 um from their centres, and another row lies
under the ground rail. Dummy units have their collector, base and emitter shorted and tied to a ground track, so
LVS drops them and the schematics need no dummy devices.

Ports are labelled in the top cell with the schematic's names, as text on the metal's text purpose over a pin shape on
drawn metal of that net.

==============  =====================================================  ===========================================
Cell            Port                                                    Layer
==============  =====================================================  ===========================================
gilbert_core    vcc, if_p, if_n, lo_p, lo_n, mix_p, mix_n, vbp          Metal2 tracks, p nets at the left end, n nets
                                                                        at the right end
gilbert_core    gnd                                                     Metal2, the centre of the tail ground rail
output_balun    vcc, mix_p                                              Metal2 tracks at the left end
output_balun    gnd                                                     Metal2, the centre of the ground rail
output_balun    mix_n                                                   TopMetal1, the coupling cap's top plate
output_balun    ob_out, vb_ob                                           Metal1, the resistor heads
==============  =====================================================  ===========================================

The core's tail bias port takes its name from the schematic's tail units (vbp). Each ground port sits at the centre of
its rail, so the rail's drop is shared by the two halves. Connect gnd there at the top level.

Gilbert core
------------

.. image:: gilbert_core.png

The core is drawn as rows under the vcc rail, mirrored about the vertical centre line with p and n exchanged. From the top
down it contains:

#. the vcc rail,
#. the load strings, each a column of its series rppd units, interleaved p n and placed on whole pitches,
#. the mix channel (ground, mix_p, mix_n, ground),
#. the switching quad, one row of ten units,
#. the LO channel (ground with substrate taps, lo_p, lo_n, ground),
#. the emitter-node channel (ground, pair_p, pair_n, ground),
#. the IF pair, one row with a dummy at each end,
#. the IF input channel (ground with substrate taps, if_p, if_n, ground),
#. one degeneration resistor under each IF-pair unit,
#. the tail track,
#. the tail row with a dummy at each end,
#. the bias channel (ground with substrate taps, vbp),
#. one emitter resistor under each tail unit, and the tail ground rail with its substrate taps.

Metal3 straps at both ends tie every ground track to the rail.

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
each side of the row, so lo_p and lo_n cross neither output (zero crossings of each). The emitter-node drops cross the LO
channel once each.

Tail ground rail
~~~~~~~~~~~~~~~~

The sixteen tail units return their current (5.2 mA at fast_hot) through a rail of Metal1, Metal2 and Metal3 stacked,
7 um wide, stitched by via arrays at every half pitch and labelled gnd at its centre. Each emitter resistor is strapped
straight into the rail's Metal1, so no via lies in a unit's own return. A drop along the rail moves the far units'
currents against the near ones, and 1% of a tail unit's current is about 0.7 mV against its 101 mV of degeneration at
fast_hot. The script computes the drop from the sheet resistance at 85 C and the unit currents and stops if it exceeds
0.7 mV:

==================================================  ==================  ============================
Rail                                                Typical sheet       Highest sheet
==================================================  ==================  ============================
gilbert_core tail rail, port to the farthest unit   0.405 mV            0.481 mV
output_balun ground rail, port to the farthest Q4   0.436 mV            0.518 mV
==================================================  ==================  ============================

The sheet resistances are those of the SG13G2 process specification ("Sheet Resistance", typical and highest values,
with 3500 ppm/K). The same rail was drawn 1.2 um wide on Metal2 with its port at one end before, which gave about 10 to
24 mV.

With wire resistance extracted, the ground ends of the tail resistors sit 1.79 to 2.05 mV above the gnd port at
fast_hot. 1.64 mV of that is each resistor's own contact row, which the model counts in the capacitance-only netlist as
well, so the rail and its straps add 0.15 to 0.41 mV (see "Wire resistance" below).

Output balun
------------

.. image:: output_balun.png

The Q5 and Q4 units alternate in one row, each with its own emitter resistor (R5 or R3) directly under it, so the two
paths see one gradient, and a shorted dummy unit stands at each end of the row. Collectors go up to the vcc and x tracks,
and bases go down through a ground track with substrate taps to the mix_p and q4_b tracks. Under the resistor row, R5
returns to a second x track and R3 to the ground rail, which is the same stack of Metal1 to Metal3 as the core's, fed
from its centre. A Metal3 strap at the Q5 end ties the ground track under the row to the rail. The two x tracks are joined
at the Q4 end by a Metal3 track, where R4 (its parallel units stacked) leads to ob_out. The bias resistor and the coupling
cap sit at the Q4 end on the q4_b track.

The coupling cap's Metal5 bottom plate adds about 20 fF from q4_b to the substrate, which the schematic's cap_cmim does not
carry, and which lags the Q4 path at 5.51 GHz. A shorted dummy cap_cmim, drawn exactly like the coupling cap, therefore
sits on mix_p beside the Q5 end, so the follower's input carries the same plate. LVS drops it. Without it the
rejection falls to about 20 dB.

Current density
---------------

The kit's limits are those of the SG13G2 process specification, "Maximum Current Densities", given for 11 years at
105 C: 1 mA/um on Metal1 wider than 0.36 um, 2 mA/um on Metal2 to Metal5 wider than 0.3 um, and 0.4 mA a cut on Via1 to
Via4. layout/core.py holds a table of the DC current at fast_hot of every kind of current-carrying track and sizes each
wire and via array for 1.25 times that current. Each table entry is the simulated fast_hot current plus at least 5%,
rounded up, so that a small change of the bias block or the DAC does not take a current above its entry. A track is sized for the whole current of its net, which no segment of
it exceeds, and each layer of a stacked rail is sized to carry the whole rail current alone.

=================  ==============================================================  =============  ========================
Current (fast_hot) Tracks                                                          Table          Drawn
=================  ==============================================================  =============  ========================
core side          mix_p, mix_n, pair_p, pair_n, the quad's emitter straps and      2.73 mA        1.8 um, 12 cuts
                   drops
core supply        core vcc rail                                                    5.46 mA        3.5 um
core tail          tail track, tail ground rail                                     5.46 mA        3.5 um, rail 7 um
load string        Metal1 of one load string                                        0.91 mA        1.2 um, 4 cuts
quad unit          quad collector strap                                             0.70 mA        0.9 um, 4 cuts
IF or tail unit    collector, emitter and resistor straps                           0.35 mA        0.8 um, 4 to 27 cuts,
                                                                                                   emitter straps 2.4 um
stack              output balun vcc, both x tracks, the x join, ground rail          5.50 mA        3.5 um, 24 cuts, rail 7 um
stack unit         Q5 or Q4 collector, emitter and resistor straps                  0.69 mA        0.9 um, 4 to 33 cuts,
                                                                                                   emitter straps 2.4 um
=================  ==============================================================  =============  ========================

``make layout`` writes, beside each GDS file, the script's record of every current-carrying wire and via stack with the
kind of current it carries. tests/test_current_density.py runs the whole mixer's operating point at fast_hot on the
schematic netlist of the blocks, sums the unit currents into the same kinds, measures each recorded wire's narrowest
cross-section and each via stack's cuts in the GDS, and fails where a current exceeds the kit's limit. It also checks
that the script's table is not below the simulated currents, and it narrows one wire in a copy of each cell's GDS (the
x join, a core side track, a load string, the tail rail's Metal1) to show that such a copy fails.

The worst ratios of current to limit at fast_hot, from ``python3 -m pytest -s tests/test_current_density.py`` at commit
f8d97db, where the simulated currents are 2.592 mA (core side) and 5.227 mA (stack):

==============  =========  =========  =========  ===================  =============
Cell            Metal1     Metal2     Metal3     Via1                 Via2
==============  =========  =========  =========  ===================  =============
gilbert_core    0.74       0.74       0.72       0.41                 0.54
output_balun    0.75       0.75       0.75       0.41                 0.54
==============  =========  =========  =========  ===================  =============

Results
-------

The gilbert_core figures come from ``signoff run signoff/gilbert_core.toml`` on commit bc1ebc4, and the output_balun
figures from ``signoff run signoff/output_balun.toml`` on commit f8d97db. Extraction is capacitance only.

======================================================  =====================  ===============================
Figure                                                  Value                  Limit
======================================================  =====================  ===============================
gilbert_core size                                       124.4 x 94.9 um
gilbert_core area                                       11806 um2
gilbert_core wiring capacitance                         350.6 fF
output_balun size                                       233.0 x 40.8 um
output_balun area                                       9508 um2
output_balun wiring capacitance                         310.6 fF
output_balun common-mode rejection at 5.51 GHz          26.3 dB (fast_hot)     20 dB or more
======================================================  =====================  ===============================

The rejection reads 26.6 dB at tt and 26.4 dB at slow_cold on the extracted balun, biased from the bias block and loaded
with rf_match and 50 ohm. signoff reports the row as met on the schematic and fails it, because the bench also
instantiates bias and rf_match, which have no layout. The core's degeneration (l=0.842u) and tail (l=0.874u) resistors
are drawn at 0.840u and 0.875u on the 5 nm grid. Both cells pass DRC with zero errors and match their schematics in LVS.
The planted layout fault (tests/faults/quad_base_on_wrong_lo.patch, a quad unit's base on lo_n) is caught by LVS.

A copy of the project with the twelve load units at l=1.135u (about 120 ohm a side) built and passed
``signoff run signoff/gilbert_core.toml`` as well on commit 84de7fb. It was not run again on the present drawing.

Wiring asymmetry
~~~~~~~~~~~~~~~~

The core's own row (wiring_asymmetry) is the largest of eight capacitance differences read from the extracted core by
fenmix/asymmetry.py. Each must be 0.3 fF or less:

=========================================================  ==========  ==========  ============
Difference                                                 p net       n net       p minus n
=========================================================  ==========  ==========  ============
pair_p against pair_n, total                               36.115 fF   35.895 fF   0.220 fF
if_p against if_n, total                                   29.693 fF   29.865 fF   -0.172 fF
lo_p against lo_n, total                                   12.693 fF   12.847 fF   -0.154 fF
mix_p against mix_n, total                                 21.187 fF   21.271 fF   -0.083 fF
lo_p coupling to mix_p against mix_n                       0.0337 fF   0.0338 fF   -0.00002 fF
lo_n coupling to mix_p against mix_n                       0.0337 fF   0.0338 fF   -0.00002 fF
lo_p coupling to pair_p against pair_n                     0.6249 fF   0.6243 fF   0.0006 fF
lo_n coupling to pair_p against pair_n                     0.7183 fF   0.7178 fF   0.0006 fF
=========================================================  ==========  ==========  ============

The row reads 0.220 fF (pair_p against pair_n) at commit bc1ebc4. pair_p lies next to the LO channel and pair_n next to the IF row, and
the IF collectors' straps end on pair_p and cross pair_n, so the two tracks' surroundings differ slightly. The difference
grew from 0.146 to 0.248 fF when the two tracks were widened from 0.8 to 1.8 um. The wider emitter straps of the IF pair
cross if_p and if_n, which raised both totals by about 3.3 fF.

Wire resistance
~~~~~~~~~~~~~~~

The signed-off configuration simulates both cells from their capacitance extraction. To see what the wiring's resistance
does, build/fenmix_rc.toml is made as a copy of signoff/fenmix.toml with ``parasitics = "rc"`` on gilbert_core and
output_balun, and the conversion bench is run at fast_hot on both configurations. tools/rc_currents.py then runs the
whole mixer's operating point at fast_hot on the cells of each run and prints the tail and output-stack unit currents and
the voltage at the ground end of every tail resistor:

.. code-block:: none

   signoff sim signoff/fenmix.toml conversion --corner fast_hot -j 1
   signoff sim build/fenmix_rc.toml conversion --corner fast_hot -j 1
   python3 tools/rc_currents.py <cells.spice of the c run> <cells.spice of the rc run>

The first drawing is that of commit 0d5001f (the GDS of 84de7fb), and the present one that of commit bc1ebc4. The
conversion runs of the first drawing reproduce the figures recorded at 84de7fb. tools/rc_currents.py ran at commit
3248b46. A c netlist has no resistance, so its DC currents do not depend on the drawing, and the present c run is the
reference for both rc columns.

======================================================  ===========  ===========  ===========  ===========
Figure at fast_hot                                      First, c     First, rc    Now, c       Now, rc
======================================================  ===========  ===========  ===========  ===========
Wanted sideband, -25 dBm IF                             -13.21 dBm   -14.05 dBm   -13.32 dBm   -13.57 dBm
Conversion gain                                         11.79 dB     10.95 dB     11.68 dB     11.43 dB
LO feedthrough at code 0 without mismatch               -71.76 dBc   -72.10 dBc   -73.65 dBc   -74.09 dBc
Supply current                                          14.59 mA     14.16 mA     14.59 mA     14.45 mA
Conversion gain at -20 C (fast_hot process)             13.03 dB     12.15 dB     12.93 dB     12.65 dB
Tail unit current, rc against c                                      -3.59 to                  -1.17 to
                                                                     -3.78%                    -1.37%
Output-stack unit current, rc against c                              -4.50%                    -1.33%
Tail resistor ground ends above the gnd port                         1.75 to                   1.79 to
                                                                     2.00 mV                   2.05 mV
======================================================  ===========  ===========  ===========  ===========

The resistance that moved the currents and the gain lies in the emitter paths. In the first drawing each emitter reached
its resistor through a 2 x 2 Via2 array at the unit, a 0.8 um Metal3 strap and a Via1 and Via2 stack of two cuts on the
resistor head. The extraction counts 9 ohm a via cut, so the path from the npn13G2 emitter to its resistor's terminal was
18.3 ohm for a tail unit, 16.3 ohm for an IF-pair unit and 14.9 ohm for a Q5 or Q4 unit. Against a tail resistor of
about 300 ohm this took 3.6 to 3.8% from every tail current, the output stage lost 4.5% of its current the same way,
and the IF pair's degeneration grew. The present drawing (see "Devices") reads 7.8, 5.2 and 3.9 ohm on the same paths,
and the loss with wire resistance fell from 0.83 to 0.25 dB, so these paths were most of it. The wider straps and pads
add capacitance, which costs 0.11 dB on the capacitance extraction (11.79 to 11.68 dB) and 1 dB of the output balun's
rejection at fast_hot.

The ground end of a tail resistor sits 1.79 to 2.05 mV above the gnd port. Of this, 1.64 mV is the resistor's own
contact row, 5.13 ohm between its terminal and the head's Metal1 in the extraction (Magic counts 15 ohm a contact, three
on a 1 um head). The kit's rppd model leaves 4.5 ohm um / w of each head out when the unit is marked postsim=1 and the
extraction is expected to add it, so this is the model's head resistance handed to the extraction, not a wire, and it
was in the c netlist as well. The wiring from the contact row to the port adds 0.15 to 0.41 mV, against the 0.7 mV that
1% of a tail unit's current needs, and the spread of the shift between the units (0.2%) is the rail's. The rail
therefore meets its 1%. The whole path of a tail unit does not: its current moves 1.17 to 1.37%, from the emitter path's
wiring (about 2.6 ohm, of which 1.1 ohm is the Via1 inside the kit's fixed npn13G2 cell), the excess of the extracted
contacts over the model's 4.5 ohm at both heads (1.3 ohm) and the ground path.

The trimmed bench was run on three samples at fast_hot on the present drawing (commit c9c8403, which draws the GDS of
bc1ebc4) with both configurations:

.. code-block:: none

   signoff sim signoff/fenmix.toml trimmed --corner fast_hot --samples 3 -j 1
   signoff sim build/fenmix_rc.toml trimmed --corner fast_hot --samples 3 -j 1

======================================================  ========================  ========================
Figure at fast_hot, samples 1, 2, 3                     Capacitance only (c)      With wire resistance (rc)
======================================================  ========================  ========================
LO feedthrough after trim                               -48.31, -38.17,           -47.82, -38.15,
                                                        -37.04 dBc                -37.12 dBc
LO feedthrough before trim                              -13.33, -17.22,           -13.32, -17.22,
                                                        -12.21 dBc                -12.22 dBc
Trim code                                               -10, +6, -11              -10, +6, -11
DAC reach at the IF input                               10.29, 10.21, 10.35 mV    10.29, 10.21, 10.35 mV
Model less transistors, trimmed LO                      -4.17, -0.03, -2.76 dB    -4.11, -0.04, -2.81 dB
======================================================  ========================  ========================

Wire resistance moves the trimmed LO feedthrough by 0.5 dB at most and leaves every trim code. The earlier trimmed
record of the first drawing (commit 83caae8) did not contain the DAC of commit edc6fb2, so it is not compared with these
figures.

Two effects of the tool remain in the rc figures. Magic's resistance extraction fails on the tail net of the core and on
the x net of the output balun ("Error in extracting node" in its log), so both nets carry no wire resistance in the rc
netlist, although the drawn x join and tail track have some. signoff marks an rppd unit postsim=1 only where both of its
terminals have wire resistance, so the degeneration units (on tail), R5 and R4 (on x) keep their whole head resistance in
the model while the extraction adds the contact at their other end once more. At the emitter end of a degeneration unit
this counts about 2.5 ohm twice. At the ob_out end of each R4 the extraction puts 2.0 to 2.3 ohm between the terminal
and the port, beside the model's own 1.75 ohm head, and that share was not taken apart. These are listed in
signoff/pending.

Probes on the extracted core
----------------------------

The extraction renumbers the devices but keeps the schematic's port and inner net names. fenmix/netlist.py finds the
IF-pair units by following the ports if_p and if_n through net pieces and wiring resistance, and can require the
schematic's count a side. tests/test_extracted.py checks on build/extracted/gilbert_core.spice that every IF-pair unit a
side and every npn13G2 of the cell are found (46 units, 6 of them shorted dummies, 40 in the schematic). ``make test``
runs ``make extract`` first, so a missing extraction fails the test.
