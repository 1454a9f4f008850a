Design notes
============

Each entry is a failure met while building the first cut, with its cause and the fix that went in. Figures name the bench
that showed them. All runs are schematic simulations.

LO feedthrough at code 0 read -33 dBc
-------------------------------------

The conversion bench without mismatch read -32.8 dBc of LO at typical, against -59 dBc from the LO alone. The DC
difference at the Gilbert input grew in proportion to the IF amplitude (-0.30 mV at -31 dBm, -0.52 mV at -25 dBm), which
points to a start-up transient, not to distortion. The IF balun returns its 50 ohm termination current through vb_if, which
is decoupled by 50 pF and fed from about 10 kohm. A tone that starts at full amplitude leaves that capacitor off its
steady-state charge, and the step decays with a time constant near 0.5 us, far longer than any record. Part of the step
appears across the termination, so it reads as an input offset.

The fixture now raises every tone as a raised cosine over the 6.9 ns of settling, and the same bench reads -59.0 dBc. The
effect is real on silicon as well: for about a microsecond after an IF burst starts, the LO feedthrough is higher. A
lower-impedance vb_if (a follower instead of the resistive sink) would shorten it and is listed for later work.

LO balun tail units above 1.5 V of VCE
--------------------------------------

With the full 0 dBm swing on the LO pair's base, the tail node rose at the LO crest and the tail units reached 1.51 V of
VCE at fast_hot and 2.625 V. The 50 ohm termination is now two 25 ohm rppd in series with the pair's base on the tap, so the
pair sees half the swing and still limits with 16 ohm of degeneration. The tail units now peak at 1.41 V, and the phase
imbalance between lo_p and lo_n fell from about 5.5 to 2.4 degrees.

Quad VCE below 0.4 V at D_L = 0.40 V
------------------------------------

At the planned core load drop of 0.40 V, the conducting quad device reached 0.374 V of VCE at typical. Its emitter rises with
the LO peak (0.125 V a side), a term that the plan's VBE + 0.1 - D_L leaves out. R_L is now 160 ohm (D_L = 0.32 V), which
keeps the quad at 0.45 V or more at every corner and costs about 2 dB of core gain against 200 ohm.

Output balun rejection of 19.5 dB at R5 = R3
--------------------------------------------

With R5 equal to R3 the output balun alone rejected common mode by 19.5 dB at 5.51 GHz, short of 20 dB. The Q4 base
network (1.9 pF coupling, 2 kohm bias) and the follower's R_L/beta(f) term make the two paths unequal. R5 was swept and set
to rsil l=27.5u against 24u for R3, which gives 38 dB at typical and 34 dB or more at every corner. When R3 and R5 were
later raised for Q4 headroom (attempt 2 below), R5 was retuned the same way to l=37.5u against 33u, which gives 41 dB at
typical and 34.9 dB or more at every corner (output_balun_cmrr row).

Trim range short at slow_cold
-----------------------------

The DAC sets each bit current with VT ln(I0/I) across an rppd resistor. The step therefore holds over the res corners, but
it is PTAT, and the full scale at slow_cold first came to +-5.7 mV at the IF input against the +-6.3 mV range. The bit
currents are now set 20% above 0.1 mV at the IF input at 27 C, so the range reaches 6.37 mV at slow_cold (trim_dac_codes
and if_balun_gain benches). The step is then 0.114 mV at typical and 0.130 mV at fast_hot, and half a step still leaves
-43 dBc or less. A PTAT step follows the VBE part of the offset over temperature, which helps a part that is trimmed once at
test temperature.

iref pin near 1.7 V
-------------------

The bias tree's beta helper puts the reference collector two VBE above ground, so the iref pin sits at 1.53 to 1.79 V over
the corners instead of about 0.9 V. A current source that feeds iref from vcc keeps 0.58 V at slow_cold and 2.375 V. The
ports table gives the pin voltage.

Two-tone record short by a rounding
-----------------------------------

The two-tone bench first stopped at 41.3793 ns, which is 0.05 ps short of the end of its coherent record, and the spectrum
extraction refused it. The transient now runs to 41.4 ns.

LO feedthrough after trim above -35 dBc
---------------------------------------

The first full sign-off run (``signoff run signoff/fenmix.toml``, trimmed bench, 10 samples at each of three corners) left
three samples above -35 dBc after trim, the worst at -31.1 dBc (slow_cold sample 3). In every sample the search had nulled
the Gilbert IF-pair imbalance to within half a step, so the DC term was not the cause.

Sample 3 was rerun with the mismatch of one group of devices taken out at a time. The kit's npn13G2 was copied under another
name with its area draw still evaluated but not applied, so every other device kept its own draw. With the quad fixed the
sample read -36.0 dBc, with the IF pair fixed -36.9 dBc, and with the whole core fixed -50.4 dBc. A bench without mismatch
then gave the sensitivities: 2 fF added at one quad emitter node reads -43.6 dBc, and 1 fF from lo_p to mix_p reads
-40.0 dBc. The quad emitter nodes carry about 40 mV of ripple at twice the LO frequency, so a capacitance difference between
them (quad Cbe and diffusion charge, IF-pair Cbc and Ccs) injects a current that the quad switches back to the LO frequency,
in quadrature with the DC term. The trim can't reach it, and the plan's budget counted only the quad's Cbc.

Every untrimmed term falls in dBc as the IF signal current at the core rises. Attempt 1 raised the IF balun gain from 2.5 to
3.5 (R_e from 462 to 310 ohm) and scaled the DAC bits by 1.4 so the step stays about 0.1 mV at the IF input. The next full
run read -33.4 dBc worst, with 1 of 30 samples above -35 dBc. Conversion gain rose to 8.8 to 11.3 dB, OIP3 stayed at
2.5 dBm or more, and the highest VCE rose to 1.467 V (Q4 at fast_hot and 2.625 V), which now limits further gain.

Attempt 2 first tried to keep the output swing by lowering R_L to 96 ohm while the IF balun gain rose, with a 30 ohm
collector resistor under Q4 to hold its VCE. The collector resistor broke the output balun's balance (common-mode rejection
fell from 39 to 19 dB at typical, and retuning R5 reached only 21 dB), so that version was dropped before any sign-off run.

Attempt 2 as built raised the IF balun gain to 4.5 (R_e 226 ohm) and made room for the larger output swing in the output
balun itself. R3 and R5 grew from about 22 and 25 ohm to 30 and 34 ohm (rsil l=33u and 37.5u a unit, R5 retuned for 41 dB
of rejection at typical), which lowers Q4's VCE by about 70 mV, and R4 fell to 5 ohm to keep the 50 ohm source. The vb_ob
follower in the bias tree went from three to twelve units, so its VT ln 4 covers the larger R3 drop, and the DAC bits were
scaled again so that the range still reaches 6.3 mV at the IF input at slow_cold. The next full run met the row in every
sample: -35.8 dBc worst (fast_hot sample 4), conversion gain 11.0 to 13.6 dB with a spread of 2.63 dB, OIP3 of 3.4 dBm or
more, and the highest VCE at 1.41 V. The margin on the LO row is under 1 dB on the schematic, and the error budget's own
estimate of the emitter-node term (fenmix/budget.py) puts the 3-sigma sum near -34.6 dBc, so the drawn and extracted core
must keep the quad emitter nodes small and symmetric.

Kit probe before drawing
------------------------

Before any block was drawn, one device of each kind went through an analog configuration of its own (``make
layout-probe``, layout/probe/probe.toml, kept out of signoff/ so CI does not run it): one npn13G2 placed from the kit's
sg13g2_pr.gds and flattened, one rppd, one rsil and one cap_cmim from the kit's KLayout PCells, and one npn13G2 beside a
shorted dummy npn13G2 and a shorted dummy rppd. The first run failed DRC on two faults of the probe itself. Two npn13G2
placed 7.0 um apart leave their pSD rings 0.30 um apart (pSD.b asks 0.31 um), so units are now placed at the cell's own
6.7 um, where the rings abut and merge. A Metal1 strap ended 0.03 um from a tap's Metal1 (M1.b). After those two fixes the
probe passed DRC, LVS and extraction. It showed the following about an analog configuration.

- It needs the corners, a [library] with cells, schematic and layout, and at least one [[spec]] row measured by a bench on
  one of its cells. An area row alone is refused ("no binding row is measured by a bench").
- No locked limits file exists for a block, so the lock check passes with a note that the limits are the configuration's
  own.
- The substrate terminal of an npn13G2, rppd or rsil is found through one ptap1 labelled gnd. The npn13G2's own pSD ring has
  no contacts and is not a tap.
- Ports are found from text on the metal's text purpose (8/25, 10/25, 126/25) over a pin shape (8/2, 10/2, 126/2). A pin
  shape larger than the metal under it fails Pin.e.
- Shorted dummies (an npn13G2 with collector, base and emitter on gnd, an rppd with both heads on gnd, a cap_cmim with both
  plates on one net) are dropped by LVS, so the schematic needs no dummy devices.
- The extracted netlist keeps the schematic's port and inner net names (pair_p, q4_b), but devices are renumbered (X0,
  X1 and so on) once a cell holds more than one.

Output balun rejection fell to 19.7 dB when extracted
-----------------------------------------------------

The first drawn output balun passed DRC and LVS, but its own row (output_balun_cmrr, signoff/output_balun.toml) read
19.7 dB at slow_cold and 20.3 dB at tt against 34.9 dB on the schematic. These runs used the bench as it then was (vb_ob
from a replica, 50 ohm load) with the rsil balun. Taking the extracted capacitors out a group at a time in the slow_cold
deck showed the cause: about 25 fF from q4_b to gnd, most of it the coupling cap's Metal5 bottom
plate over the substrate, which the schematic's cap_cmim does not carry. Moving that capacitance to mix_n left the figure at
19.6 dB, and retuning R5 alone reached only 20.0 dB (l=40u), because the error is a phase lag of the Q4 path. Adding 20 fF
from mix_p to gnd restored 39.1 dB at tt, 44.7 dB at slow_cold and 33.2 dB at fast_hot, so the follower's input must carry
the same plate. The layout now places a shorted dummy cap_cmim, drawn exactly like the coupling cap, on mix_p at the Q5 end,
which LVS drops. The extracted row then read 32.4 to 42.2 dB over the three corners, and 32.5 to 42.4 dB on the bench
that biases the balun from the bias block into rf_match and 50 ohm.

Quad and load straps shorted mix_p to mix_n
-------------------------------------------

The first drawn Gilbert core failed LVS with mix_p and mix_n shorted. The load strings sat on half pitches like the quad
units, so a load strap coming down and a quad strap going up met on Metal1 in the mix channel, where every strap spans
both mix tracks. The loads now sit on whole pitches (the quad stays on half pitches). The same run failed M1.b at the
dummies, whose via pads on the base and collector strips came 0.16 um from the emitter's Metal1, and those pads were made
narrower.

Resistor lengths off the drawing grid
-------------------------------------

A trial draw of the reworked core with rppd of l=0.842u and l=0.874u failed DRC with Offgrid errors on every layer of the
rows below those resistors. The PCell draws the length as written, off the 5 nm grid, and the rows placed below it came
off the grid too. Every placement is now snapped to the grid, and a length off it is drawn at the nearest grid value with
a note (0.840u and 0.875u, within the 1% that LVS allows). The schematic lengths should be written on the grid.

Conversion gain fell 2.3 dB with both cells extracted
-----------------------------------------------------

The conversion bench at tt (``signoff sim ... conversion --corner tt``, run on a copy of the whole-mixer configuration
that sets the layout keys of both drawn cells, and on the schematics of branch h3 with 160 ohm loads and the rsil balun)
read 10.24 dB of gain against 12.57 dB on the schematic. The extracted core alone cost 0.95 dB and the extracted balun
alone 1.14 dB. The largest terms were the mutual capacitances of the p and n tracks, which ran side by side 0.4 um apart
and count twice for a differential signal (mix_p to mix_n 9.3 fF, pair_p to pair_n 15.8 fF, lo_p to lo_n 8.5 fF), and
13.4 fF from the balun's mix_p track to its q4_b track. The core's p and n tracks now sit 2.4 um apart, and the balun's
mix_p and q4_b tracks 3.6 um apart (3.1 fF). The same bench then read 11.18 dB with both cells extracted and 12.06 dB
with the core alone, so the layout costs 1.4 dB at tt. The core's largest wiring difference rose from 0.039 fF to
0.146 fF (pair_p against pair_n), still under 0.3 fF, and the balun's extracted rejection rose to 35.0 dB or more.
With the settled schematics (branch h1, commit e56e821) and the layout of commit 713110e, the same bench on a copy of
that tree with both layout keys set reads 12.16 dB at tt and 12.13 dB at fast_hot, against 13.20 and 13.02 dB on the
schematic. The estimated 8 fF wire loads on mix_p and mix_n were still in the top level in those runs.

Trim DAC short of its range and not monotonic
---------------------------------------------

The first DAC set each bit with its own device current and emitter resistor, so each bit had its own VT ln(I0/I) drop
and its own switch drop. The whole-mixer search showed the step from code 15 to 16 and from 47 to 48 moving the Gilbert
IF-pair imbalance the wrong way (-1.4 LSB at tt), and the full scale reached only 5.2 to 6.1 mV at the IF input at
slow_cold against the offset bench's slope. The emitter drops were 74 to 130 mV, so the 10% area draw of one npn13G2 moved
a bit by 2 to 3.5% as well.

The DAC is now built from one cell of 4 LSB: four npn13G2 at vb_dac over one rppd and one nmos switch. Bits 2 to 5 are 1,
2, 4 and 8 cells with a switch each. Bits 0 and 1 are one cell each, whose four units split the current by their areas,
so bit 1 takes two units to the output and bit 0 one, and the rest goes to a dump cascode. Every switch carries the same
current, so its drop no longer changes the weights. The vb_dac follower in the bias tree now has 16 units against two
sink units with equal resistor drops, which puts vb_dac VT ln 8 above the helper's VBE and about 7.5 VT (194 mV at tt)
across each cell resistor. The cell current stays PTAT. The sign is steered by two nmos switches under one npn cascode on each IF line.

The trim_dac_codes bench (no mismatch, both supply ends) gives a largest DNL of 0.013 LSB and a smallest step of
0.988 LSB at every corner, a full scale of 24.9, 31.0 and 39.1 uA at slow_cold, tt and fast_hot, and DAC VCE from 0.47 to
1.18 V. With mismatch, the trimmed bench reads the reach and the worst step from the search's own points and the
sample's own slope. Three samples at each corner (``signoff sim signoff/fenmix.toml trimmed --corner tt,slow_cold,fast_hot
--samples 3``, schematic) gave:

.. list-table:: DAC figures from the trimmed bench, three samples a corner
   :header-rows: 1

   * - Corner
     - dac_reach_mv
     - dac_worst_step_lsb
     - lo_ft_dbc after trim
   * - slow_cold
     - 7.37 to 7.43
     - 0.70 to 0.91
     - -50.97 to -43.64
   * - tt
     - 8.74 to 8.82
     - 0.70 to 0.91
     - -46.82 to -39.75
   * - fast_hot
     - 10.54 to 10.68
     - 0.70 to 0.91
     - -55.54 to -36.13

The worst step follows the draw of the seed more than the corner, because it comes from the area draw of the units at a
major carry. The LO row's worst of these (fast_hot sample 2) is set by the untrimmed terms. Its residual imbalance was
7.2 uA against a step of 19 uA.

Note that the reach referred to the IF input is the full-scale current times R_e + r_e of the IF balun, because the step
at the Gilbert input is I R_c and the balun gain is R_c / (R_e + r_e). The cell resistor was sized for about 7.4 mV at
slow_cold with the IF balun at R_c = 1.4 kohm and a gain near 4.5. A balun with more R_e + r_e at the cold end raises the
reach there.

DAC steering node loaded one IF line
------------------------------------

The first unit-cell version kept the steering switches above a shared npn cascode, so the cascode collector and the
kept splitter collectors hung on whichever IF line the sign selected. An AC check at 11.02 GHz (twice the LO) on the IF
balun with the DAC at code +10 and -10, fast_hot, no mismatch, gave a swing of 2.5 fF in the capacitance difference
between if_p and if_n with the sign, against 0.72 fF for the first DAC. This check was run by hand on both netlists, and
the trim_dac_codes bench now makes it as dac_cap_swing_ff. Capacitance at the IF-pair bases acts on the quad emitter-node
ripple like the emitter-node capacitance itself. The switches also worked as source followers there, because of their
body effect, and left the cascode 0.41 V of VCE at slow_cold and 2.375 V.

The switches now sit under the cascodes, one npn cascode a line, so each line carries one collector whatever the sign.
The same check now gives 0.11 fF of swing, and the switches work with about
1.6 V of gate drive. Note that LO feedthrough of one sample can't be compared between the two versions, because the added
devices come before the core in the netlist and change the core's mismatch draw.

Short trim search
-----------------

The search now reads the bit weights from eight operating points (code 0, each bit alone, and code -63), then bisects
on the signed code with real operating points and takes the least |imbalance| of the bracket and its neighbours, in one
ngspice session. Two probe points at if_in give the sample's own slope. On slow_cold sample 2 (kit headers, schematic) the
short search took 4.7 s and the 127-code sweep 40 s, and both picked code -9. Superposition of the bit weights was within
0.37 LSB of the swept imbalance at every code. The test on the two planted cores gives the same code from both searches.

At fast_hot every operating point falls back to dynamic gmin stepping, with the first DAC as well, so the short search
takes 20 to 28 s there. Raising the DC iteration limit did not remove the fallback.

Gain spread over temperature and corners
----------------------------------------

With every tail a fixed ratio of iref, the conversion bench at tt read 14.18 dB at -20 C and 10.47 dB at 85 C (3.71 dB), and
2.63 dB over the locked corners. The IF balun and core tails now come from a new vbp line. Its follower (32 units at low
density) sits on a 1.2 kohm tap of the reference's collector resistor, so iref across the tap removes most of the constant
iref x R part, and the tail current is about 60% PTAT (+25% from -20 to 85 C at tt, bias_op deck). R3, R5 and R4 of the
output balun are rppd, so vb_ob's law holds the stack at 4.51 mA at both temperature ends. Attempts, all with the
conversion bench at tt and -20/85 C: rppd output stage and a follower with a 100 uA shift sink (30% PTAT) gave 1.84 dB; the
tapped follower with 32 units gave 1.56 dB; with the core at R_L 126 ohm and R_e 18 ohm, the LO tap below and the wider IF
balun resistors (commit 3789a41) it reads 13.53 and 12.12 dB (1.40 dB), and 12.99 / 12.80 / 12.85 dB at tt / slow_cold /
fast_hot (0.19 dB).

Headroom under the PTAT tail
----------------------------

The hotter tail raised D_L and D_IF. With R_L at 126 ohm the quad kept 0.43 V, but the IF balun input side fell to
0.390 V at fast_hot and 2.625 V (headroom bench). The vb_if load now drops 0.61 V instead of 0.55 V, and the lowest VCE
reads 0.435 V (headroom bench, both supply ends, three corners) and 0.430 V when read over a whole IF period after the ramp.
The highest is 1.461 V (Q4, fast_hot, 2.625 V, whole period).

IF offset past the trim range at fast_hot
-----------------------------------------

The PTAT tail carries 30% more IF balun current at fast_hot, which raises the resistor share of the offset. The offset bench
(30 samples) read mean - 3 sigma at -6.43 mV at fast_hot with R_c and R_e 7 um wide. At 14 um it reads -6.23 mV (met, thin).
The larger R_c lowered the IF balun gain from 4.48 to 4.29 at tt (4.25 slow_cold, 4.29 fast_hot, 4.41 and 4.13 at -20 and
85 C), read from the IF differential at 290 MHz in a development deck.

LO feedthrough after trim
-------------------------

Lowering R_e from 30 to 18 ohm raised the IF current at the quad by 2.3 dB at tt and 3.3 dB at fast_hot, but fast_hot sample 1
still read -35.3 dBc (trimmed bench, 5 samples), and -35.4 dBc with R_e at 11 ohm. A code sweep of that sample with the IF
off showed -49.7 dBm of LO at the trimmed code 12 and -61.3 dBm at code 13: the trim at rest leaves an offset that only
appears with the LO on, so it follows the IF current and does not fall in dBc. More complete switching shrinks it: LO drive
+3 dB read -36.8 dBc, -3 dB read -32.8 dBc, a 0.6 tap on the LO termination -36.2 dBc and a 0.7 tap -36.8 dBc. The 0.7 tap
(15 and 35 ohm) is built. The trimmed bench over 30 samples at commit 3789a41 reads -40.9 dBc worst (slow_cold sample 2),
-42.1 dBc worst at fast_hot. One quad unit at its 1-sigma area draw moves the LO by -52 to -64 dBc (conversion deck without
mismatch, each corner), and fenmix/budget.py sums these per unit.

On the current design (commit 835ff29) the trimmed bench reads -36.1 dBc worst (tt sample 7), and the budget with only the
half step, the quad units and the emitter nodes predicted -40.6 dBc there. The samples with a positive trimmed imbalance are
the loud ones at tt, so the missing term is in phase with the trim residual. Without mismatch the IF pair sits at -4.4 uA of
imbalance at rest, and the conversion deck reads -69.6 dBc at code 0 because the -25 dBm IF tone moves that imbalance by
about +3.7 uA (with the tone off, it stays at its rest value). An ideal current into if_p that nulls the rest imbalance, as the search does, raises the LO to -48.6 dBc. Sample 7
nulled the same way reads -42.9 dBc, and -48.5 dBc with the IF-pair area draw removed, so the rest is the emitter-node term.
The budget adds the nulled reading to the half step in amplitude, and ``tools/quad_terms.py`` measures it with the quad and
node terms.

LO balun tail 5% high after the PTAT split
------------------------------------------

Once the IF balun and core tails moved to vbp, only the ten LO balun tail units were left on vbn. Their base current fell,
so the vbn follower ran at 23 uA instead of its planned 28 uA, its VBE fell and vbn rose. The bias_startup row read 259.4
to 263.0 uA against 237.5 to 262.5 uA (fast_hot at 2.375 V failed) in the fresh-clone CI run of commit 6e255a9. The
follower's sink resistor is now l=23u instead of 29u, so the sink carries 24 uA and the follower 28 uA again, and the same
bench reads 252.7 to 253.5 uA at the three corners and both supply ends.

A trimmed transient that took twenty minutes
--------------------------------------------

In the fresh-clone CI run of commit 6e255a9, the trimmed transient of fast_hot sample 9 on the extracted core ran past the
bench's 30-minute limit, while each other sample took 2 to 3 minutes. The circuit was not at fault: a 2 ns piece of the same
deck took 137 s, of which 118 s were spent factoring the matrix, against 10 s for sample 10. Sparse 1.3, ngspice's default
solver, had reordered that sample's matrix into a dense fill. The trim search and the trimmed transients now use KLU
(``.options klu`` in their decks), which runs the same 2 ns in 7 s. With it, ``signoff sim signoff/fenmix.toml trimmed
--corner fast_hot --samples 10 -j 8`` finished all ten samples in under five minutes, sample 9 at -44.8 dBc, and sample 10
read -46.270 dBc under both solvers. The noise bench keeps Sparse, because KLU breaks ``.noise``.

LO feedthrough after trim short of the -38 dBc target
-----------------------------------------------------

The margin target set before the core was drawn is -38 dBc for the worst of the 30 trimmed samples on the schematic. After the PTAT tails, the
lower core loads and the unit-cell DAC went in, ``signoff sim signoff/fenmix.toml trimmed --schematic --samples 10 -j 8`` at
commit 835ff29 read -36.09 dBc worst (tt sample 7), -40.97 dBc at slow_cold and -38.65 dBc at fast_hot. The same bench on the
extracted core read -35.43 dBc worst at fast_hot. The row's -35 dBc is met in both, the target is not.

Tt sample 7 was taken apart with its own mismatch header and the trimmed transient at the codes around the one chosen. Its
imbalance at rest is +9.81 uA at code -14 and -9.85 uA at code -13 (the step is 19.6 uA), so the search stood exactly half a
step from balance. With the LO on, code -14 reads -36.1 dBc and code -13 reads -49.8 dBc, and codes -12, -15 and -16 read
-34.3, -29.7 and -26.7 dBc. The readings fit an in-phase term that sees the rest imbalance plus about 7.6 uA, so the balance
in operation lies 0.39 step from the balance at rest. Part of that shift is the IF tone itself, which moves the IF pair's DC
balance by about +3.7 uA at tt even without mismatch (see "LO feedthrough after trim" above). The rest is the emitter-node
term of the sample's own IF-pair draw. Nulling sample 7's rest imbalance exactly reads -42.9 dBc, and -48.5 dBc with the
IF-pair area draw removed, while removing the draw of the quad, the LO balun or the output balun moves it by less than 1 dB.
With the IF off, code -14 leaves -49.8 dBm of LO against -48.0 dBm with it on.

Two levers were tried on that sample. A stronger LO (the LO balun loads at 120 instead of 97 ohm, 1.8 dB more swing) left
code -13 at -49.6 dBc and moved code -14 to -35.7 dBc, so more complete switching does not shrink this term, unlike the
quad term at commit 3789a41. A finer step would halve the half-step residual, but the specification fixes a 7-bit
sign-magnitude DAC over 6.3 mV, and the step is already 0.14 mV at tt because the reach must hold 6.3 mV at slow_cold,
where it reads 7.49 mV worst. The passive crossings at 27 C read 8.76 mV or more (doc/crossings.rst); their reach at -20 C
was not run, so how far the step could fall is not known. Together with the attempts under "LO feedthrough after trim" above (R_e
at 18 and 11 ohm, LO drive and the termination tap), the target stays open with -36.09 dBc on the schematic and -35.43 dBc
extracted. Two levers remain. Fewer IF-pair units on the emitter nodes needs the core drawn again, and a trim target that
allows for the IF tone's shift changes the production trim, which nulls the imbalance at rest.

Quad VCE under 0.4 V at a passive crossing
------------------------------------------

``make crossings`` at commit 9cbdf77 (doc/crossings.rst) met every row at every crossing but one. With the passives at wcs,
the transistors at bcs, 85 C and 2.5 V, the whole mixer's headroom bench on the schematic reads 0.397 V as the lowest VCE
of a conducting unit, at quad unit xq_quad_a1, against the 0.4 V row
(``signoff sim benches/crossings.toml headroom --corner passives_slow_hbt_fast --at temp=85``). The high rppd corner
raises R_L, the PTAT tail is at its hot end, and the fast transistors' lower VBE lifts the quad emitters, so D_L plus the
swing comes 3.4 mV short. The conducting quad unit's base sits at the high LO level, about vcc, so its VCE is VBE less D_L and
the swing, whatever the LO balun does. A scratch copy with the LO balun loads at 105 instead of 97 ohm read 0.396 V at the
same place. The fix is a lower R_L (about 120 instead of 126 ohm, which costs about 0.4 dB of gain against the 12 dB of
margin). It needs the core drawn and every extracted row and long run repeated, so it is listed in
signoff/pending with this figure and is not built yet.

The IF-tone shift is the IF balun's bias node still settling
------------------------------------------------------------

The trimmed bench reads the LO feedthrough over 6.9 to 20.7 ns after the tones start, and the model has to see what the
bench sees there. On the extracted core at tt without mismatch, code 0 and the LO at rest, the IF-pair imbalance reads
-4.37 uA at the operating point and averages -0.18 uA over that window with the -25 dBm tone on, so the tone moves the
balance by +4.19 uA. No operating point shows it: the mean of the static transfer over the tone moves the balance by
-0.007 uA. Read over 186 to 200 ns of a 200 ns run instead, the same shift is +0.52 uA. So most of the shift is the vb_if
decoupling still recovering from the tone's start (see "LO feedthrough at code 0 read -33 dBc" above), not an
even-order response of the IF path, which the budget and the note on tt sample 7 had taken it for. The model reads the
shift with a short transient of the IF path alone, the LO at rest and the same ramp and window as the bench
(fenmix/parameters.py), because neither an operating point nor an AC run holds it. A trim target that allows for the shift
would therefore buy LO margin only in the first microsecond of a burst.

Model LO feedthrough against the trimmed transistors
----------------------------------------------------

The trimmed bench prints the model's figure for its own sample and code, and the model_lo_ft_optimism row holds the model
to no more than 3 dB below the transistors. The in-phase term (the trimmed imbalance and the IF-tone shift, switched by the
quad) was right from the first cut: the imbalance that the model takes agrees with the mean IF-pair imbalance of the
sample's own trimmed transient within 0.3 uA (tt samples 1, 2 and 8 of
``signoff sim signoff/fenmix.toml trimmed --samples 10``, extracted core). Three forms of the other terms were tried
against those samples.

1. The emitter-node term as the capacitance difference of pair_p and pair_n times the slope of the ripple, commit
   fe0052f. This puts it in quadrature with the in-phase term, so it can't cancel it. Four samples (tt and fast_hot,
   samples 1 and 2) read +4.2 to -1.6 dB against the transistors, and the two with the larger error had the imbalance and
   the capacitance difference of opposite sign.
2. The ripple also reaches the IF-pair bases through the pair's collector-base capacitance, unequally on the two sides,
   and the pair turns it into a current in phase with the ripple, so in phase with the trim residual after switching.
   fenmix/parameters.py measures that coupling with an AC source on each emitter node at twice the LO, commit 765d2e2.
   The same four samples then read +1.2 to +0.3 dB. In a 30-sample run of the trimmed bench during this change (its
   later samples already counted the quad's base-emitter charge of step 3), 7 samples were still more than 3 dB
   optimistic, worst -16.1 dB (fast_hot sample 8, -37.07 dBc on transistors against -53.20 dBc).
3. With the IF imbalance nulled and the IF off, fast_hot sample 8 leaves -50.97 dBm of LO at rf_out, and -76.14 dBm with
   the quad's own area draw switched off (mm_ok=0 on its eight units), so the quad draw itself was the missing term. Two
   quad pairs of unequal area steer their side currents at different LO levels. A perfectly even LO waveform turns that
   only into even harmonics, but the LO balun's offset and its uneven crossings turn it into an LO-frequency current of
   2 I_side times the pairs' steering difference. fenmix/parameters.py reads each pair's steering from its unit currents
   in the LO sweep, and the model also counts the quad's base-emitter charge on the emitter nodes, commit b3e5beb. In
   scratch runs of the model on nine of the samples, fast_hot sample 8 moved from -16.1 to -3.2 dB, tt sample 8 from -9.2 to
   -3.2 dB and tt sample 4 from -12.5 to -3.0 dB, while tt samples 1 and 2 and fast_hot sample 2 stayed within 0.9 dB.
   fast_hot sample 9 still reads -6.5 dB. The model takes the LO waveform from the balun's static curve and one pole, so an
   unevenness that the balun makes only at 5.51 GHz is not in it, and this term is the one left short.

The result over all 30 samples of the final design is in the datasheet and in signoff/pending.

Output noise with the switching counted
---------------------------------------

The noise bench takes the switching quad at rest, because ngspice has no periodic noise analysis, and reads -156.0 dBm/Hz
at fast_hot against the -155 dBm/Hz stretch row. That leaves out the noise of the IF balun and the IF pair around 290 MHz,
which the switching moves to 5.80 GHz. The model adds it: the differential noise at the mix outputs at 290 MHz with the quad
steered, times (2/pi) and the switching, the load pole and the output stage, added in power to the .noise figure at rest.
``signoff sim signoff/fenmix.toml model --corner tt,slow_cold,fast_hot`` at commit b3e5beb reads -143.8, -144.7 and -143.0
dBm/Hz. Only the fundamental is counted, because the IF balun's output pole (about 1.5 GHz) holds back the noise near
the LO's third harmonic, and the load's own noise at 290 MHz is converted as well, which it should not be. The figure is
an estimate in both directions, but it shows that the stretch row, as a .noise estimate at rest, reads about 12 dB low.

Model faults found by its tests
-------------------------------

The known-answer cases of tests/test_model.py and tests/test_parameters.py found four faults in the first form of the
model, each kept as a strict expected failure until it was mended at commit b3e5beb:

- The output balun was compressed by the upper sideband alone, while the commutated current puts an equal lower sideband
  at its input, which triples its cubic compression (y = x - 1.25 x^3 at 0.193 V a sideband read -0.31 dB against -0.96
  dB). It is now compressed on the envelope of both sidebands.
- For the same reason the output balun's IM3 in the cubic-term OIP3 was a third of its value. It now counts 9/4 a3 A^3.
- The cubic fits over the inner half of a table read a tanh table drawn to three scales 1.5% low in slope and -0.267
  against -1/3 in a3/a1. The fits now take the inner quarter.
- A tone session that printed no side currents raised a KeyError instead of a refusal. It is now a named missing figure.

Two open points of the noise estimate came up in the same tests. The load's own noise at 290 MHz is converted with
the rest, and the converted noise counts only the LO's fundamental. Both are described under "Output noise with the
switching counted" above.

Drawn tracks over the kit's current density
-------------------------------------------

Every track of the first drawing was 0.8 um wide with 2 x 2 vias, whatever it carried. At fast_hot the output balun's x
join (one Metal3 track) carried 5.09 mA, 3.2 times the 2 mA/um of the kit's table, and its vcc and gnd rails, the core's
vcc rail, the tail track and the emitter-node drops were also over it. The cause was a script that drew geometry without
any current. layout/core.py now holds a table of the DC current of every kind of track at fast_hot and sizes each wire and
via array from it with a margin of 1.25, and tests/test_current_density.py reads the drawn widths and cuts from the GDS
against a fast_hot operating point. The load strings' Metal1 straps (0.86 mA) were over their 1 mA/um as well and are now
1.2 um wide.

Output balun ground rail dropped 10.7 mV
----------------------------------------

The first sized output balun returned R3 through a 3.2 um Metal2 ground rail labelled at its Q5 end. The script's own
rail estimate gave 10.7 mV from the port to the farthest Q4 unit at fast_hot, about 8% of the 0.135 V across R3, which would
weight the Q4 units unevenly and add about 2 ohm to R3 against R5. The rail is now the same Metal1 to Metal3 stack, 7 um wide
and fed from its centre, as the core's tail rail, and the estimate is 0.42 mV.

Overlapping via arrays in the output balun rail
-----------------------------------------------

The first stacked output balun rail put its stitching vias at the same x as the substrate taps under it, and DRC reported
384 Via1 spacing errors (V1.b). The stitches now sit a quarter pitch from each unit, clear of the taps and of the R3
straps.

Planted layout fault no longer applied
--------------------------------------

After the quad's collector straps took their current, the context line of tests/faults/quad_base_on_wrong_lo.patch no
longer matched layout/core.py, and signoff reported the fault as an error ("1 out of 1 hunk FAILED"). The patch was made
again from the new script with the same slip (the base of quad unit a1 on lo_n), and LVS catches it.

The trimmed bench stopped on an extraction with wire resistance
---------------------------------------------------------------

``signoff sim build/fenmix_rc.toml trimmed --corner fast_hot --samples 3`` (both cells at ``parasitics = "rc"``) ended
every sample with "gilbert_core has no capacitance on mix_p, mix_n". An extraction with wire resistance splits each net
into pieces named NET__*, and fenmix/asymmetry.py, which the model's parameters read, summed only the capacitors on the
net's own name. The reader now folds the pieces into their net, as fenmix/netlist.py already did for the trim probes, and
tests/cases/asymmetry_pieces.spice holds a split netlist with known sums. On the capacitance extraction the figures are
unchanged.

Quad VCE at the passive crossing, R_L at 120 ohm
------------------------------------------------

The core's loads went from 126 to 120 ohm a side (the rppd units from 1.19 to 1.12 um, still three strings of two at 2 um
wide, so R_L / R_e holds over the res corners). ``signoff sim benches/crossings.toml headroom --corner
passives_slow_hbt_fast --at temp=85`` at commit 6755b8f reads 0.4196 V at xq_quad_a1 (schematic), against 0.3966 V
before. The locked corners read 0.4415 V lowest at slow_cold and 0.4392 V at fast_hot (both supply ends, extracted core,
vce_max 1.4527 V). The conversion gain fell by about 0.34 dB, to 11.667, 11.349 and 11.663 dB at tt, slow_cold and
fast_hot (``signoff sim signoff/fenmix.toml conversion``, extracted core), against 12.007 dB at tt in the conversion
record. ``make crossings`` was not run again.

The IF-tone average was moved by the window edges
-------------------------------------------------

The balance of the IF-pair units carries the IF tone at about 2 mA peak, against a shift of a few microamps. The model's
tone transient averaged it with ``meas tran ... avg``, which moves the end of the window to the nearest time point. On the
follower design at tt the record-window shift read -0.80, -2.03 and -2.28 uA with 50, 25 and 10 ps steps, and the window
at 93 ns wandered by 0.7 uA from the one at 186 ns at 10 ps. The same records resampled on the exact whole-period windows
agree within 0.01 uA at every step. The tone transient now writes the balance with ``wrdata`` and
fenmix/parameters.py averages it on a uniform grid with the exact window edges, and it runs at 70 steps an IF period
(49 ps), about 20 CPU seconds for 200 ns. The tone shifts that the model read before this change carry up to 1.5 uA of
this error.

vb_if from a follower
---------------------

vb_if was set by a 10.9 kohm load from vcc and decoupled by 50 pF, a time constant near 0.5 us. On the IF-tone bench
(``signoff sim signoff/fenmix.toml if_shift --corner tt``, schematic, R_L at 120 ohm) the IF-pair balance moved by
+3.93 uA in the record window and +0.37 uA at 186 to 200 ns, so if_shift_ua read +3.56 uA against the +-1 uA row.

A follower now holds vb_if one VBE under vcc. Its first form, 10 units at 1 mA from ten reference copies against the
50 pF, settled the node (if_shift_ua -0.01 uA at tt) but left a shift of -2.87 uA in both windows, and the LO at code 0
without mismatch rose from -75.8 to -43.2 dBc at tt and -42.7 dBc at fast_hot. The follower's VBE rectifies the 3.6 mV of
IF ripple that the termination current puts on vb_if, so vb_if steps by an estimated 100 uV when the tone starts. The fixture's
10 nF coupling capacitor then holds if_in and the step sits across the termination for about 1 us. A scratch copy with
1 nF coupling let the shift decay from -2.45 to -0.61 uA by 186 ns, and one with 200 pF at vb_if cut it to -0.09 uA.
The step goes as the square of the ripple, so the decoupling went to 100 pF (12 cap_cmim of 75 x 75 um) and the follower
to 2 mA (20 units), which halves the ripple and keeps the time constant near 1.3 ns.

The final form holds every row that it touches. Figures are from ``signoff sim signoff/fenmix.toml BENCH --corner
CORNER`` at commit 184d2b4, extracted core, both supply ends where the row names them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - if_shift_ua (row +-1 uA)
     - +0.245
     - +0.361
     - +0.143
   * - Record-window shift from rest, uA
     - -0.19
     - +0.27
     - -0.69
   * - Settled-window shift from rest, uA
     - -0.43
     - -0.09
     - -0.83
   * - Conversion gain, dB
     - 11.611
     - 11.309
     - 11.581
   * - LO at code 0 without mismatch, dBc (row -40 dBc)
     - -47.54
     - -48.14
     - -47.79
   * - Supply current, mA
     - 14.72
     - 13.27
     - 16.59
   * - Lowest and highest VCE, V
     - 0.538 and 1.439
     - 0.443 and 1.425
     - 0.445 and 1.450
   * - Bias loop phase margin, deg
     - 74.6
     - 72.8
     - 76.6
   * - Tail unit 8 us after start-up, uA
     - 254.9 to 255.1
     - 254.4 to 254.6
     - 253.7 to 254.2

The IF balun keeps 0.55 V of VCE at fast_hot (0.44 V with the resistive sink) and its tail 0.52 V at slow_cold and
2.375 V. The sink's collector resistor keeps its units at 1.39 V at fast_hot and 2.625 V. The LO at code 0 without
mismatch was -69 to -78 dBc before, because the +3.9 uA record shift of the old vb_if happened to cancel most of the
-4.4 uA that the IF pair carries at rest at code 0. It now reads the rest imbalance. The supply current is bounded at tt
only.

The stability bench breaks the new follower at its 20 bases like the others, but its base is fed from vcc through
2 kohm, so no path leads back from the emitter to the break, and its loop gain reads -319 dB, a numerical zero. The
follower's output is inductive (about 2 kohm over its f_T, near 3 nH) against 100 pF, a Q well under 1 at its 13 ohm.

The settled window runs from 186.2 to 200.0 ns, four whole IF periods. The follower settles vb_if within a few
nanoseconds, and the window then moves by 0.04 to 0.09 uA against the same four periods at 93 ns (settled_drift_ua).
The drift that is left comes from the fixture's 10 nF source coupling through 100 ohm, a 1 us time constant.

Trimmed LO at fast_hot with the follower
----------------------------------------

``signoff sim signoff/fenmix.toml trimmed --corner fast_hot --samples 10 -j 2`` at commit 184d2b4 (extracted core) reads
-55.14 to -34.76 dBc, so the -35 dBc row is missed by 0.24 dB at sample 9. The draws are not those of earlier runs,
because the added units move every later unit's draw (sample 1 read -7.34 dBc untrimmed before and -25.39 dBc now), so
no sample compares one for one with commit a821dba, whose worst was -35.43 dBc.

The model's terms for sample 9, rebuilt from the run's own parameter files, are -42.9 dBc from the steering difference
of the two quad pairs and -43.7 dBc in phase from the -6.18 uA that the trim leaves at rest plus a -0.58 uA IF-tone shift
(-0.77 uA settled). The emitter-node and Cbc terms are -51.2 and -53.4 dBc. The trim at rest can't reach the quad term,
which is the term that set fast_hot sample 8 in earlier runs. The model reads -37.27 dBc for this sample, 2.5 dB
optimistic and inside the -3 dB row. Over the ten samples the record-window shift lies between -0.43 and -1.24 uA and within 0.20 uA
of the settled window, where the resistive vb_if left +3.3 to +4.5 uA.


.. list-table::
   :header-rows: 1

   * - Sample
     - Code
     - Residual at rest, uA
     - LO after trim, dBc
     - Model, dBc
   * - 1
     - -2
     - -8.16
     - -41.84
     - -42.22
   * - 2
     - -6
     - +8.14
     - -45.26
     - -45.62
   * - 3
     - -11
     - +3.93
     - -52.63
     - -51.25
   * - 4
     - +12
     - -9.26
     - -44.07
     - -44.29
   * - 5
     - +1
     - -10.38
     - -40.51
     - -40.79
   * - 6
     - -2
     - -1.88
     - -50.99
     - -53.42
   * - 7
     - +11
     - +7.93
     - -38.65
     - -39.57
   * - 8
     - 0
     - -4.38
     - -55.14
     - -51.59
   * - 9
     - +3
     - -6.18
     - -34.76
     - -37.27
   * - 10
     - -21
     - +12.44
     - -42.40
     - -42.96

Trim DAC step 1.6 to 2 times 0.1 mV at fast_hot
-----------------------------------------------

The DAC cell current was about 7.5 VT over an rppd resistor, so the step was PTAT, while the IF balun's R_e + r_e, which
refers it to the IF input, is rppd and nearly flat over temperature. The step sized for the reach at slow_cold was
0.161 to 0.198 mV at fast_hot, and half a step alone read about -39.5 dBc of LO.

The cell current is now a temperature-flat voltage over rppd. A VBE multiplier of 16 units sets vb_dac at 1.18 times its
own VBE, so each cell resistor sees 0.18 of that VBE plus VT times the log of the multiplier's density over a cell unit's
(about four). The first falls with temperature and the second rises, and the two are balanced so that the cell drop holds
near 0.145 V. The multiplier takes its current from the old vb_dac follower on iref through a 9 kohm rppd feed, so the
current holds over the supply, and it scales with rppd like the cell current, so the density ratio holds over the res
corners. With the cell current set as a flat voltage over rppd and R_e + r_e scaling with rppd, the step at the IF input
holds over temperature and the res corners.

The multiplier's resistor ratio and feed were set from the reach without mismatch on the schematic at the three corners,
then checked on ten mismatch samples at slow_cold and fast_hot. The reach without mismatch is 6.64, 6.64 and 6.67 mV at
tt, slow_cold and fast_hot. At tt alone it is 6.49 mV at -20 C and 6.75 mV at 85 C, because the multiplier's 0.18 VBE
share carries the HBT process corner as well, and the locked corners pair the slow HBT with the cold end. The res corners
alone at tt read 6.63 (wcs) and 6.59 mV (bcs), and 2.375 and 2.625 V read 6.605 and 6.607 mV. The new loop, the
multiplier's own shunt feedback, is in the stability bench with 80.8 to 85.2 degrees of phase margin, and vb_dac reaches
its final value within 0.1 mV by 8 us in the bias start-up bench from zero supply.

DAC cells kept drawing current after their switch opened
--------------------------------------------------------

The first step-response bench of the DAC into the IF balun (slow_cold, 2.375 V, schematic) read 2.0 to 2.5 LSB of error
8 ns after a step from +3 to +1, and still 0.65 LSB after 40 ns. Each cell had its switch under its resistor. An open
switch left the cell's emitter, resistor and switch node floating, and the cell units went on charging them with a
current that decayed as 1/t. The emitters of the bit-5 cells switched off at 45 ns were still rising 200 ns later.

Every cell now conducts whatever the code, and a pair of nmos switches at each bit's collectors steers its current to sum
or to the dump, driven by the pin and by a CMOS inverter of it on vcc. Nothing under the collectors moves when a bit
changes. Each cascode also carries two cells of keep-alive current, so sum never rests on a cascode at zero or one LSB.
Alone, before the steering, that keep-alive moved the +3 to +1 error only from 2.5 to 2.0 LSB, and the steered DAC
without it read 0.40 and 1.09 LSB 8 ns after 0 to +1 and 0 to -1. The sign path's 400 kohm pull-up is now a CMOS
inverter on vcc. With all three, the small steps settle within 0.1 LSB in 2.4 to 4.6 ns.

The hardest step settles on the IF pair's self-heating
------------------------------------------------------

From -32 to +32 the IF-pair imbalance swings by about 64 LSB, and 8 ns after the step it is still 0.34 LSB from its
settled value. It is within 0.1 LSB after 22.5 ns. The DAC and the IF lines have settled by then: a rerun of the same
deck with selft=0 on every npn13G2 is within 0.02 LSB of its value at 40 ns after 8 ns. The tail is the self-heating of the Gilbert IF pair and
the IF balun, whose units change dissipation with the step (about 5 ns a unit in the kit's thermal network, with the
two blocks pulling in opposite directions). It is a property of the signal path, not of the DAC, and no change was made
for it. The dac_settling row is therefore missed and listed in signoff/pending, and the calibration's wait after a
large step must be sized from settling_time_ns.

Emitter paths through two-cut via stacks
----------------------------------------

With wire resistance extracted, the conversion gain at fast_hot fell 0.83 dB (11.79 to 10.95 dB) and every tail unit
lost 3.6 to 3.8% of its current. Each emitter reached its resistor through a 2 x 2 Via2 array at the unit, a 0.8 um
Metal3 strap and a two-cut Via1 and Via2 stack on the resistor head, because the script sized vias for current only and
the extraction counts 9 ohm a cut. That made 18.3 ohm in series with each 300 ohm tail resistor, 16.3 ohm with each IF
degeneration unit and 14.9 ohm with each R3 and R5 unit. Each emitter now rises through 18 Via2 cuts, runs on a 2.4 um
strap and lands through a pad of three rows of cuts on the head, which gives 7.8, 5.2 and 3.9 ohm. The gain falls 0.25 dB
with wire resistance (11.68 to 11.43 dB) and the tail units lose 1.17 to 1.37%. The ground end of the tail resistors was
not the cause. Its 1.64 mV of common drop is the resistor's own contact row, which the kit's model hands to the extraction.

The wider straps and pads cost capacitance. The output balun's wiring rose from 268.8 to 308.6 fF, its common-mode
rejection at fast_hot from 29.6 to 28.6 dB, and the conversion gain on the capacitance extraction from 11.79 to 11.68 dB.
The balun's emitter paths are now about 4 ohm against resistors of about 250 ohm, so narrower straps there are the lever
if that rejection is needed back.

Via2 arrays of four rows at the emitters
----------------------------------------

The first wider emitter array (5 x 4 Via2 cuts at each unit) gave 672 DRC errors in gilbert_core and 336 in output_balun
under rule V2.b1, which asks for a wider spacing in arrays of more than three rows and three columns. The arrays are now
6 x 3.

Output resistor head beside the x track
---------------------------------------

The Metal2 that now runs along the far head of each R4 started half a track width before the head and came within
0.1 um of the end of the x track (rule M2.b, 0.21 um). It now starts at the head's own end.

The headline LO row missed at fast_hot once the in-phase term fell
------------------------------------------------------------------

With the vb_if follower and the flat DAC step merged, ``signoff sim signoff/fenmix.toml trimmed --corner fast_hot --samples
10`` at commit 0e1fa6c read -34.38 dBc at sample 7, over the -35 dBc row. Its trim residual was 5.31 uA, a third of a
step, so the in-phase term was no longer the largest. The model, rebuilt from that run's parameter logs, put the sample at
-36.4 dBc as the sum of three terms of similar size and phase: the emitter-node term at -42.9 dBc (a 3.48 fF difference
between pair_p and pair_n, mostly the IF-pair units' collector capacitance, with the ripple coupled to the IF-pair bases),
the quad pairs' steering difference at -44.4 dBc and the in-phase term at -48.1 dBc. A trim at rest sees none of the
first two.

Every LO term that the trim does not reach is a fixed current at the mix outputs, so it falls in dBc as the IF signal
current at the core rises. The IF balun's R_e went from 226 to 165 ohm (gain 4.5 to about 6), and the DAC's cell
resistors from 375 to 283 um to keep its reach near 6.6 mV through the smaller R_e. The wanted sideband rose 1.8 dB at
tt, the gain spreads 1.28 dB from -20 to 85 C, supply current is unchanged and OIP3 reads -0.34 dBm at slow_cold
(``signoff sim signoff/fenmix.toml two_tone --corner slow_cold``). On the same ten fast_hot draws the worst trimmed
sample became -36.65 dBc (sample 4), and sample 7 -39.33 dBc, both on the core drawn before the emitter paths were
widened for wire resistance. The remaining levers are a start-up calibration that trims with the LO on, and fewer
IF-pair units on the emitter nodes, which the offset budget does not allow today.

R_L at 112 ohm after the IF balun's gain went up
-----------------------------------------------

``make crossings`` on commit f28af33 read 0.391 V of VCE at quad unit xq_quad_a1 with the passives at wcs, the HBTs at
bcs and 85 C (schematic), under the 0.4 V that the vce_min row holds at the locked corners. R_L at 120 ohm had given
0.4196 V there, but the IF balun's gain of 6 swings each side's current about 0.2 mA further, and the extra drop on
R_L takes the quad's collector down with it. The loads went to 112 ohm (rppd units 1.025 um). ``signoff sim
benches/crossings.toml headroom --corner passives_slow_hbt_fast --at temp=85`` at commit f0b46ba reads 0.425 V. The
conversion gain fell 0.58 dB (12.70 dB at tt) and the LO feedthrough in dBc did not move, because the leakage and the
wanted sideband both scale with R_L. The cost is at the other end: the mix outputs sit higher, and the output balun's
Q4 reaches 1.4955 V of VCE at fast_hot and 2.625 V, 4.5 mV under the 1.5 V limit.

Gain spread and Q4's VCE at the pairings that the locked corners leave out
--------------------------------------------------------------------------

The locked corners pair slow devices with -20 C and fast devices with 85 C. With rows on the conversion gain and the
highest VCE at both supply ends and both temperature ends with typical, slow and fast devices (``signoff sim
signoff/fenmix.toml conversion headroom --corner tt``, then ``slow_cold`` and ``fast_hot``, commit 1395ed3), the gain
spread 3.106 dB, from 10.744 dB with slow devices at 85 C and 2.375 V to 13.850 dB with fast devices at -20 C and
2.625 V, and Q4 of the output balun reached 1.5013 V with fast devices at -20 C and 2.625 V.

The gain falls with the HBT's beta, which is low at 85 C and with slow HBTs. Moving only the HBT library from typical to
wcs at 85 C took 1.38 dB off a scratch copy of the conversion deck at tt and 2.375 V, and the stage amplitudes put 0.56 dB of it in the IF balun, 0.63 dB in
the core and 0.19 dB in the output balun. Three paths carry beta into the gain. The core's IF pair loads R_c with beta
times its emitter impedance (beta about 1070 at tt and -20 C, 490 at tt and 85 C, 310 with wcs HBTs at 85 C, read from
Q4's base current in operating points of the schematics). Q4's base current drops across its bias resistor, 8.5 mV at tt and -20 C and 29 mV with wcs HBTs at
85 C against the 135 mV across R3, so the stack current fell 10% there. The vbp follower's VBE rises with the tails' base
current, and the tails lost 4.9%. Q4's VCE was highest where the gain is highest, because node x swings about 0.25 V
above its 1.253 V at rest.

Three attempts came first. Each was run over the twelve pairings with scratch copies of the conversion and headroom
decks, and the second and third with the trimmed bench over its 30 samples (``signoff sim signoff/fenmix.toml trimmed
--samples 10`` on a copy of the tree). The run with dummy devices was the trimmed bench at fast_hot alone.

- More PTAT in the tails, 64 vbp follower units with the tap at 1.38 kohm, gave 3.011 dB and took the quad at fast_hot
  from 0.451 to 0.424 V. Left out.
- A 200 ohm rsil share in each R_c with six more vb_ob follower units gave 2.764 dB and 1.4851 V. The eight new devices
  sit before the core in the netlist, so every later device draws other mismatch values, and fast_hot sample 7 read
  -34.37 dBc after trim. The unchanged circuit with eight dummy devices in the same places reads -34.26 dBc there, so
  the miss comes from the draws, and the LO row has no margin for another draw. Left out.
- The IF balun at 1.3 times the current with R_c and R_e 1.3 times lower, which keeps D_IF and the gain and loads R_c a
  quarter less, with Q4's bias resistor at 1 kohm. Its first cut drew R_c at 14 um (809 um2, under the offset budget's
  1000 um2) and the DAC cells 5% short, and the trimmed bench read dac_reach at 6.19 mV and fast_hot sample 5 at
  -34.72 dBc, its trim residual moved from +2.5 to -9.34 uA (0.48 LSB).

The rescale is built with R_c and R_e at 16 um, so R_c keeps its area and its mismatch, and the DAC cells at 225 um, so
the reach at the IF input holds. The trim search then picks the same code as before on all ten fast_hot samples, but
the imbalance left at that code moves by up to 8.8 uA (0.45 LSB), so the trimmed residuals are not kept, and the worst
sample is now fast_hot sample 5 at -35.75 dBc (sign-off run of ``.ci/run`` on commit 6e64f81, against ``signoff sim
signoff/fenmix.toml trimmed --corner fast_hot --samples 10`` on commit 3365c77). The 1 kohm bias resistor loads mix_n more and moved the common-mode null, so R5 went from 3.8 to
4.2 um for the deepest null on the extracted balun (26.3 dB worst against 30.2 dB before). The spread over the twelve
pairings is 2.881 dB and Q4 reaches 1.4703 V, and the supply current at tt rose from 14.78 to 15.23 mA (``signoff sim
signoff/fenmix.toml`` with every bench of the configuration at tt, slow_cold and fast_hot, commit f8d97db). The
superposition check of the trim tests on the core with a weak if_p side now passes at tt (0.49 LSB) and came off the
list of misses.
