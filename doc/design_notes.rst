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
