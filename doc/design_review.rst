Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the specification and the plan.
Each finding below came with a failing case worked from the kit's model files. The plan was fixed for each, and no limit of the
specification was eased. Findings R1 to R8 come from the first review. S1 comes from a second reading of the plan and the
specification, and was checked against the design as built.

Status says what runs today. "Covered" means the test or run named exists and is run. "Waits" means the part that covers it is not
built yet, and the item stands in the sign-off pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One unit a side in the IF balun at fast hot gives 11 mV of offset at the Gilbert input against a DAC full scale of
       +-5.7 mV, so most parts saturate the DAC and keep about -12 dBc of LO.
     - serious
     - The +-6.3 mV range is referred to the IF input (0.25 mV a step at the Gilbert input). Both pairs use 8 units a side at
       low current density, R_c and R_e are large rppd, and the DAC step is set across an rppd resistor so it tracks R_c.
     - ``make offset-mc``, 200 operating-point samples at slow_cold and fast_hot, recorded in doc/offset_mc.rst; the
       if_offset_range project row (mean +-3 sigma of 30 samples inside +-6.3 mV at both ends, offset bench); the
       lo_feedthrough row over 10 samples at three corners (trimmed bench).
   * - R2
     - The off LO-balun device's VCE reaches 1.60 V at slow cold and 2.625 V (1.70 V with its degeneration drop).
     - serious
     - vb_lo sits 0.45 V below vcc and tracks it, so the off device stays near 1.35 V.
     - vce_max row on the headroom bench, every npn13G2, both supply ends, every corner.
   * - R3
     - At slow cold and 2.375 V the IF balun and Gilbert tail nodes sit at 0.44 V and 0.57 V, too low for a cascoded leaf.
     - serious
     - Leaves in the signal stacks are single degenerated npn. The tree's distribution keeps its cascodes. vb_if sits 0.55 V
       below vcc and the Gilbert degeneration drop is 0.05 to 0.10 V.
     - vce_min project row (0.4 V or more over every conducting npn13G2) on the headroom bench at both supply ends.
   * - R4
     - A trim that reads one unit of a two-unit side leaves a one-sigma side imbalance of 0.2 mA, about -3 dBc after trim.
     - serious
     - Each side's current is the sum over every IF-pair unit found in the netlist the bench is given, and a missing or
       unreadable probe ends the search with a non-zero exit.
     - tests/test_trim.py: an unbalanced copy of the core (tests/cases/) nulled to within one step, and a core with an
       unreadable probe, which must exit non-zero.
   * - R5
     - With R3 = 22 ohm and no follower resistor the output balun rejects common mode by only 0.7 to 3.6 dB, and the
       common-mode LO line rises to -22 to -29 dBc.
     - serious
     - A follower emitter resistor R5 matched to R3, the same rsil unit, interleaved, and tuned for the deepest null at
       5.51 GHz (R5 34 ohm against R3 30 ohm as built). R4 drops to 5 ohm.
     - output_balun_cmrr project row (20 dB or more at every corner, AC on the block alone), and a planted fault
       (tests/faults/) that unbalances R5.
   * - R6
     - Four units a quad device give -33.9 dBc of untrimmed LO from base-collector capacitance mismatch for the worst of ten
       samples.
     - serious
     - A budget line for it, two units a quad device, an LO swing of 0.2 to 0.3 V, and more IF signal current at the quad.
     - lo_feedthrough row over 10 samples (covered, -35.8 dBc worst). Building it showed a larger untrimmed term than this
       one, capacitance mismatch at the quad's emitter nodes, which the budget now counts (doc/design_notes.rst). The
       model counts the quad per sample (its Cbc difference, its base-emitter charge on the emitter nodes and the
       steering difference of its two pairs), read on the whole-mixer fixture rather than on the core alone (P3), and
       the model_lo_ft_optimism row compares it with the trimmed transistors on the same samples.
   * - R7
     - The model trim bench can't read the model bench's results, and the sign-off CPU time was underestimated.
     - serious
     - model_trim measures its own block parameters at its corner and sample with operating-point, AC and DC-sweep
       runs and one short transient of the IF path at LO rest, and runs its own search.
     - lo_feedthrough_model row, whose figure varies from sample to sample. The sign-off time of each bench is recorded
       in the README.
   * - R8
     - An IF source that starts at zero phase through 100 pF leaves a decaying DC term that reads as -30.5 dBc of LO
       feedthrough, which no trim removes.
     - moderate
     - Sources couple through 10 nF, so the start-up term stays under 20 uV at if_in. The tones also rise as a raised cosine
       over the settling time, because the IF balun's own vb_if decoupling holds IF charge with a 0.5 us time constant.
     - lo_ft_coupling project row: the conversion bench without mismatch at code 0 must read -40 dBc or lower.
   * - S1
     - With R_c at 60 um2 and R_e at the same width (22 um2), the degeneration resistors alone put 1.2 mV at the IF input. The
       total sigma reaches about 2.3 mV at 85 C, so 3 sigma (6.8 mV) exceeds the +-6.3 mV trim range.
     - serious
     - R_c of the IF balun is drawn at four times that area (262 um2) with R_e at the same width. R_e is now 226 ohm (41 um2)
       because the balun gain rose to 4.5, and its smaller drop keeps its term near 0.4 mV. The 200-sample run gives 3 sigma
       of 5.6 mV at 85 C. The offset budget in fenmix/budget.py counts both terms.
     - ``make offset-mc`` (doc/offset_mc.rst), and the offset table that ``make budget`` prints.

Review of the first cut and of the plan for the drawn core
----------------------------------------------------------

Findings C1 to C8 come from a reading of the first cut (every block as transistors, met on the schematic at three corners).
Findings P1 to P5 come from a reading of the plan for the drawn core. Figures below name the bench and the commit of the run.
Runs marked 6e255a9 and 44e1c72 were ``signoff sim`` runs on the extracted gilbert_core and output_balun, not a full
sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The conversion gain falls from 14.18 dB at -20 C to 10.47 dB at 85 C at typical process, 3.71 dB against the 3 dB
       spread limit, while the locked corners show only 2.63 dB.
     - serious
     - The IF balun and core tails are fed from a mostly PTAT line (vbp), the core's R_L and R_e fell to 126 and 18 ohm,
       and R3, R5 and R4 are rppd. The conversion bench at tt reads 12.56 dB at -20 C and 11.14 dB at 85 C (1.42 dB,
       the sign-off run of ef5b1d3 in CI, extracted core).
     - conv_gain_temp row and the conv_gain_temp_spread_db goal (3 dB) beside the locked spread.
   * - C2
     - Four of 30 trimmed samples lie within 1.7 dB of -35 dBc, and the budget's 3-sigma sum is -34.6 dBc.
     - serious
     - More IF signal current at the quad (R_e 18 ohm) with the same quad. The trimmed bench reads -36.09 dBc worst of
       30 on the schematic (tt sample 7, commit 835ff29) and -35.43 dBc worst of 30 on the extracted core (fast_hot sample
       2, commit 44e1c72). The row is met, the -38 dBc target set before the core was drawn is not, and the design notes take
       the worst sample apart.
     - lo_feedthrough row, and ``make trim-yield`` at fast_hot (doc/trim_yield.rst).
   * - C3
     - The DAC reaches 5.2 mV at the IF input at slow_cold and steps the wrong way at codes 15 to 16 and 47 to 48.
     - serious
     - The DAC is built from one 4 LSB cell with its own switch, bits 2 to 5 are 1 to 8 cells, and bits 0 and 1 split a
       cell by area. Over 30 trimmed samples on the extracted core it reads 7.50 mV of reach worst (slow_cold sample 6)
       and 0.36 LSB as its smallest step (fast_hot sample 1), commit 44e1c72.
     - dac_reach and dac_monotonic rows, every trimmed sample at every corner.
   * - C4
     - A code found at 27 C leaves -31.1 dBc at 85 C.
     - serious
     - The PTAT tail makes the IF balun's resistor share of the offset PTAT, as the DAC step is. Ten tt samples trimmed at
       27 C stay within 0.72 LSB of balance at -20 C and 85 C with the code held, and read -35.87 dBc worst at -20 C and
       -33.02 dBc worst at 85 C (8 of 10 under -35 dBc). The rest is the half step and an LO path that the trim at rest
       can't see (design notes).
     - ``make trim-drift`` (doc/trim_drift.rst, commit e93f546, schematic). Its -35 dBc target is missed at 85 C and the
       figure is listed in signoff/pending.
   * - C5
     - Probes that take the IF-pair units by the base port name drop units of an extracted core that splits the net.
     - moderate
     - fenmix/netlist.py follows the port through net pieces and wiring resistors and requires the schematic's count a side.
     - tests/test_extracted.py on build/extracted/gilbert_core.spice (8 units a side, every npn13G2).
   * - C6
     - The headroom transient ended with the tone ramp, so the positive IF crest was seen at 69% drive.
     - moderate
     - The bench reads one whole IF period after the ramp.
     - vce_max and vce_min rows.
   * - C7
     - The output balun bench set vb_ob from an ideal source on a replica and loaded the balun with 50 ohm.
     - moderate
     - The bench biases each copy from its own bias block and loads it with rf_match and 50 ohm.
     - output_balun_cmrr row, 30.5 dB at tt (6e255a9). In the output balun's own configuration the row is pending as a
       tool item, because signoff fails a row whose bench holds schematic-only cells.
   * - C8
     - The bias block's vcas output is not used.
     - minor
     - The port is gone, and its position carries vbp.
     - Every bench that instantiates the bias block.
   * - P1
     - A full PTAT tail takes the quad to about 0.34 V of VCE at fast hot.
     - serious
     - R_L fell to 126 ohm with the PTAT share. The headroom bench reads 0.52 V lowest at tt on the extracted core
       (6e255a9).
     - vce_min row at both supply ends.
   * - P2
     - A one-row a b c d d c b a quad puts 2.4 to 3.1 fF more on pair_p than on pair_n.
     - serious
     - The quad is drawn a b b a | d c c d, with pair_p the mirror image of pair_n (doc/layout.rst).
     - wiring_asymmetry row of the core's own configuration (0.248 fF against 0.3 fF, the largest of eight differences), and the lo_feedthrough row on the
       extracted core.
   * - P3
     - A block deck gives the core another part's mismatch draw.
     - serious
     - Sample-dependent parameters are measured on the whole-mixer fixture, and each parameter session reads the
       trimmed imbalance again and fails when it differs from the search's.
     - model_trim and trimmed benches (fenmix/model_trim.py), model_lo_ft_optimism row.
   * - P4
     - rsil in the output stage moves its gain 1.4 dB from -20 C to 85 C.
     - serious
     - R3, R5 and R4 are rppd, and the null was tuned again.
     - conv_gain_temp row and goal, output_balun_cmrr row.
   * - P5
     - The extracted sign-off with model_trim would take about 35 minutes on 8 cores.
     - moderate
     - The short search reads eight bit weights and bisects the signed code (about 5 s at slow_cold against 40 s).
     - tests/test_trim.py shows the short search picks the full sweep's code on both planted cores. The model fault is
       aimed at model_trim_residual, a row of the model bench without samples. The sign-off time is measured again in the
       README.

Review of the drawn core, the model and the plan for the margins
----------------------------------------------------------------

Findings D1 to D10 come from a reading of the drawn and extracted design with its model, trim search and tests. Findings
K1 to K5 come from a reading of the plan for the margins and the start-up calibration. K2, K4 and K5 concern the
calibration, which is not built yet, so they wait.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Every drawn track was 0.8 um wide with 2 x 2 vias. At fast_hot the output balun's x join carried 3.2 times the
       kit's 2 mA/um, and its rails and the core's vcc rail 2 to 3 times.
     - serious
     - layout/core.py sizes every track and via array for 1.25 times its fast_hot current against the kit's limits
       (SG13G2 process specification, "Maximum Current Densities"), and records what each shape carries.
     - tests/test_current_density.py reads every recorded wire's narrowest section and every via stack in the GDS against
       the fast_hot operating point, and fails four planted copies with one track narrowed.
   * - D2
     - The DAC step at the IF input was 0.161 to 0.198 mV at fast_hot, because the LSB was VT over rppd while the IF
       balun's R_e + r_e is not PTAT. Half a step alone read about -39.5 dBc.
     - serious
     - vb_dac comes from a VBE multiplier, so each cell resistor sees 0.18 VBE plus VT ln of a density ratio, a flat
       voltage over rppd that tracks R_e.
     - dac_step project row (reach / 63, 0.11 mV or less, 10 samples at every corner) beside the dac_reach row (6.3 mV or
       more), both from the trim search's own operating points.
   * - D3
     - vb_if settled with a 0.5 us time constant, so the IF-pair balance shifted +3.3 to +4.5 uA in the record window
       against +0.5 uA settled.
     - serious
     - vb_if is driven by a 2 mA emitter follower into 100 pF (about 1.3 ns). The model reads the shift in the record
       window and in a settled window, and the model bench prints both.
     - if_balance_shift project row (within +-1 uA at every corner, fenmix/if_shift.py), and the model bench's
       tone_shift_record_ua and tone_shift_settled_ua.
   * - D4
     - The block benches set vb_if and the tails from E sources and replicas, so the crossings closed on stale benches
       and listed three figures under 0.4 V with no verdict.
     - serious
     - Every block bench takes its biases from the bias block and is loaded by its real next stages. The crossing record
       gives every figure a verdict: a row's, the bound it stands for in a block bench, or "reported".
     - ``make crossings`` (doc/crossings.rst).
   * - D5
     - A failed operating point could pass silently, because no error line matched a gmin or source stepping failure or a
       fall-back to a transient operating point.
     - serious
     - fenmix/kit.py refuses a run whose operating point fell back to a transient one, whose true gmin, spice3 gmin or
       source stepping failed, or whose dynamic gmin failed with no true gmin after it.
     - tests/test_kit.py on recorded log lines, through kit.run with a stand-in ngspice.
   * - D6
     - Flipping the sign of the quad Cbc, quad-offset or emitter-capacitance term, halving the quad-offset term, or taking
       the two quad pairs' difference for their sum passed every model test.
     - moderate
     - Known-answer tests on an unequal quad pin each term's phasor against the in-phase term and its size.
     - tests/test_model.py (quad Cbc, emitter node and unequal quad phasors) and tests/test_parameters.py (the quad
       offset table as the mean of both pairs). Each of the five slips above fails two or three of them.
   * - D7
     - The trim tests used cores from an early commit, allowed a whole step of residual and never checked the code's
       sign.
     - moderate
     - The unbalanced cores are derived from ip/gilbert_core.spice at test time, on either side. The residual must be
       within 0.55 step and the code's sign must match the weak side.
     - tests/test_trim.py, with the short search against the full sweep at tt on both sides, at slow_cold and at
       fast_hot.
   * - D8
     - The core's only tap row was 57 um from the quad, and the tails returned through one 1.2 um rail fed at one end.
     - moderate
     - Substrate taps run beside every row of HBTs. The tail and balun ground rails are stacked Metal1 to Metal3, 7 um
       wide and fed at their centre, and the script stops when the tail rail drops more than 0.7 mV.
     - The fast_hot conversion and trimmed runs with wire resistance recorded in doc/layout.rst.
   * - D9
     - The core's own row compared only pair_p with pair_n and each LO net's coupling to mix_p with mix_n.
     - moderate
     - fenmix/asymmetry.py holds eight differences: pair, IF, LO and mix totals, and each LO net's coupling to the mix and
       to the pair nodes.
     - wiring_asymmetry row of the core's own configuration, and tests/test_asymmetry.py.
   * - D10
     - The quad read 0.3966 V of VCE at passives wcs, hbt bcs and 85 C.
     - minor
     - R_L went to 120 ohm a side (0.4196 V there), then to 112 ohm when the IF balun's gain of 6 took the quad to
       0.391 V at that crossing. It read 0.425 V there at commit f0b46ba.
     - vce_min and vce_max rows, and ``signoff sim benches/crossings.toml headroom --corner passives_slow_hbt_fast --at
       temp=85`` at commit f0b46ba. The crossing record (doc/crossings.rst) is of commit f28af33, before the change.
   * - K1
     - The DAC's sign path settled through a 400 kohm pull-up in about 50 ns.
     - serious
     - sign_bar and every bit are driven by CMOS inverters on vcc, and each cell is steered between the sum and the dump,
       so no cell turns off.
     - dac_settling project row (settling bench at slow_cold and 2.375 V). The hardest step is still 0.34 LSB off at 8 ns
       because of the IF pair's self-heating, which stands in the pending list.
   * - K2
     - Integer thresholds of the calibration's search leave three candidate codes.
     - serious
     - The search bisects on half codes.
     - Waits for the calibration logic and its testbench.
   * - K3
     - A flat DAC step moves a held code about 4 codes from 27 to 85 C.
     - serious
     - The flat step is kept. The pin mode's held code is reported, and a part that changes temperature is calibrated
       again by the start-up calibration.
     - ``make trim-drift`` (doc/trim_drift.rst), reported.
   * - K4
     - The calibration transients would overrun CI's time.
     - moderate
     - A one-IF-period record, the three corners in CI and the temperature ends as a make target.
     - Waits for the calibration bench.
   * - K5
     - A calibration from reset starts before the analog side is up.
     - serious
     - The calibration starts only on cal_start, and cal_en reads low without vdd_dig.
     - Waits for the calibration blocks and the supply-order benches.
   * - E1
     - Pairings the locked corners omit (fast devices at -20 C, slow at 85 C): spread 3.11 dB, Q4 at 1.5013 V.
     - serious
     - IF balun at 1.3 times the current, Q4 bias 1 kohm.
     - Every-corner gain and VCE rows.
