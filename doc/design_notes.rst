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
