Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete
cases by hand at the worst corner. A second reading of the plan added two cases (R9 and R10).
The first landing was then reviewed from its netlists and waveforms (R11 to R18), the plan
for the corners, the layout and the model once more (R19 to R23), and the change of Q7's
collector load that departs from R19 by a reviewer who had no part in it (R24 and R25), and the
corners-and-layout landing once more (R26 to R31), whose cases led to the drawn front end, and
the plan past the specification (R36 here; R32 to R35 concern the calibration engine). F1 and F2
are faults found in use after landing. Each case below held for the plan or the landed circuit. The last column names the bench or run that covers it and what that
run showed, at the corners it was run at.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - R1
     - The kit draws each npn13G2 instance's area with 10 % sigma whatever its Nx, so a Gilbert
       quad of four large devices gives about 90 mV sigma of output offset against a ±16 mV
       trim range.
     - binding row fails
     - Every matched HBT is a set of separate unit instances, one netlist line each. The offset
       DAC spans ±128 mV output-referred in 10 bits, and offset is trimmed after gain.
     - offset bench, 16 fixed seeds at every corner, untrimmed offset printed. In the first landing every tt and ss_cold seed trimmed to within ±0.17 mV and one ff_hot seed did not converge. With the core extracted (CI run of commit 3fb5bca), 47 of 48 seeds trimmed to within −0.85 to +0.69 mV and ss_cold seed 6 hung at an operating point, which stands in the pending list.
   * - R2
     - At GAIN = 255 and ss_cold the quad's emitter resistance bends the gain law to
       G ∝ k(1 + a)/(1 + a·k), so ±16 % of tail reaches only +0.45 to +0.87 dB.
     - binding row fails
     - Unit arrays keep a ≤ 0.45 at ss_cold, and the gain DAC spans −20 % to +30 % of the
       nominal tail.
     - trim bench at every corner. With the core extracted the held gain spans −1.91 to +1.92 dB at tt, −1.81 to +1.80 dB at ss_cold and −2.07 to +1.84 dB at ff_hot, with the largest step 0.072, 0.065 and 0.074 dB (CI runs). The model carries the same law with its a fitted per corner (and moving with the tail current), and the model bench holds its gain to the transistors' within 0.0068, 0.0027 and 0.0145 dB over every code at tt, ss_cold and ff_hot (signoff sim, core extracted).
   * - R3
     - With the fine full scale at 15/16 of a coarse unit, a gain DAC carry under mismatch can
       step down in about a quarter of the seeds.
     - binding row fails under mismatch
     - Fine cells are a tenth of a coarse unit, halved by the 2:1 mirror, so every carry rises
       by a quarter unit. The mirror output is cascoded.
     - trim bench under 16 seeds (gain_trim_step_mismatch, gain_trim_monotonic_mismatch):
       with the core extracted the largest step over 16 seeds at tt is 0.075 dB and the smallest
       0.0089 dB (CI run of commit 3fb5bca). The fault gain_mirror makes the mirrors 1:1:
       on a patched copy every carry steps down (−0.160 dB at code 15, trim bench at tt), so it
       fails gain_trim_monotonic, and the model bench's fine step moves from 0.0126 to 0.0245 dB.
   * - R4
     - With the clock parked in hold at ss_cold 3.0 V, Q3's base current drains the hold
       capacitor until Q3's sink drops out, so a parked feedthrough bench reads a false pass.
     - a binding row measured wrongly
     - Feedthrough and offset are measured clocked. A catch diode keeps H above Q3's floor in a
       parked hold.
     - feedthrough and offset benches run clocked; stress bench parks the clock in hold for
       3.4 ns, and the recovery bench compares the first held sample after such a park with a run without it: 0.11 % of full scale at every corner with the core extracted (parked_hold_recovery row, 1 % allowed).
   * - R5
     - At hold to track and −20 °C the stage-1 pair pulls 2 mA out of H before B has risen, so
       H dips 0.35 V and Q3's sink drops out every cycle.
     - Vbc and headroom fail each cycle
     - The clock driver releases stage 2 ahead of stage 1 (see R10 for both edges).
     - th_core block bench prints the dip of H at each hold-to-track edge. It was still about 0.33 V at all three corners in the first landing. A capacitor on CLKTN now holds stage 1 off for about 50 ps after stage 2 releases B, and the function bench's hold_dip row (100 mV allowed) reads 67 mV at tt, 44 mV at ss_cold and 83 mV at ff_hot with the core extracted.
   * - R6
     - GAIN = 255 at ss_cold with wcs rppd lifts the R_L drop and Q7 reaches 1.52 V; GAIN = 0
       with bcs rppd puts Q5 at 1.50 V.
     - Vce limit fails
     - Both DACs are constant-sum, so the output common mode does not move with code.
     - stress bench with codes at both ends. The output common mode holds. The output follower Q7 reached 1.77 V of Vce on the output's fast falling edges (ss_cold, −20 °C, 3.0 V, extracted core, CI run) and now reads at most 1.465 V (see R19).
   * - R7
     - At ss_cold 3.0 V with the input at its negative peak, the stage-1 base must lie between
       1.30 V and 1.70 V, which no whole number of Vbe drops gives.
     - sampler stops tracking
     - The stage-1 clock is one emitter follower plus a resistor drop carried by a bias mirror.
     - function bench at every corner: 0.186 % at tt, 0.175 % at ss_cold and 0.189 % at ff_hot with the core extracted (CI run), and at the four crossings in doc/crossings.md (schematic).
   * - R8
     - One landing needs 60 to 150 CPU-minutes of transient, beyond 30 minutes unless eight
       runs stay busy.
     - CI time
     - Offset search by secant in four clocked passes, stress runs of 20 ns, each run timed.
     - CI log, with every bench's run time by corner. The first full run took 42 minutes on 8 cores (307 CPU-minutes). With the core extracted and the new benches it takes about 75 minutes, still mostly the 48 offset and 19 trim runs (see R22).
   * - R9
     - The trim bench reads track-mode operating points, but the ADC uses held samples. Q2's
       junction capacitance takes a signal-dependent charge from H at the hold edge, about
       1.5 % of the held signal, so a top code reading +1.05 dB in track holds only +0.92 dB.
     - binding row measured wrongly
     - The trim bench also measures held gain, clocked, at codes 0, 128 and 255, and corrects
       the 256-code track sweep by the held-to-track ratio before it reports.
     - trim bench, which prints the held-to-track ratios. At tt the held gain sits 0.32 to 0.34 dB below the track gain, more than twice the estimate, so the correction matters.
   * - R10
     - Tight spot 6 orders only the hold-to-track edge. A fixed lag on stage 1 also acts at
       track to hold, where stage 2 then pulls B down while stage 1 still draws from H. H
       follows B down by up to 0.35 V and that error is held.
     - held error and headroom fail
     - The clock driver gives the two stages opposite threshold offsets by unequal level-shift
       drops, so stage 1 conducts only inside the interval in which stage 2 is released, on
       both edges.
     - switch_order row of the function bench at every corner (8.5 ps at ff_hot, 9.2 ps at tt, 10.0 ps at ss_cold), and the th_core block bench.
   * - R11
     - The clocked feedthrough bench read -28 dB while the output's 600 MHz part with the
       clock parked in hold is 86 dB below the input: a single clocked run counts the
       post-hold settling and the level-dependent droop as feedthrough.
     - a binding row measured wrongly
     - Two clocked runs, the second with the input frozen by a bench sample-and-hold from
       100 ps after each hold edge. The difference of the outputs is regressed on the input's
       motion since the freeze, delayed by the path's 55 ps, with an intercept for each hold.
       Both runs must hold the same samples (held node within 0.01 % of full scale at the
       freeze), or the bench gives no figure.
     - feedthrough bench and its script tests (a settling-only pair reads below -100 dB, known
       couplings within 0.5 dB, unequal held samples fail). With the core extracted it reads −70.7 dB at tt, −68.7 dB at ss_cold and −72.0 dB at ff_hot (CI runs of 9a7d6b2 and d4a2235), and the held nodes of the two runs agree within 0.0031 % (signoff sim, feedthrough bench).
   * - R12
     - The output moved 7 % of the held value from 150 ps to 1 ns into hold. The hold
       buffer's 1000 um sink kicks its own gate through Cgd, and its gate resistance into
       9 pF of gate recovers over 0.2 to 0.3 ns. Q3's resistor-fed LU2 swings its current by
       125 uA with the signal.
     - held value moves in hold
     - Every large sink on a signal node is split into instances of 20 to 54 um at l = 1 or 2 um, with a gate RC of a few ps. LU2 is fed from a 1 mA PMOS source whose gate is driven by an NPN follower. Q3 runs at a constant 1 mA on a Vbe-tracking collector cascode, with no bypass capacitor on its collector.
     - settling row (settling bench) and follower_vbc row (stress bench). Settling reads 0.058 % of the step at tt and 0.023 % at ff_hot but 0.187 % at ss_cold with the core extracted (CI runs of 9a7d6b2 and d4a2235), which stands in the pending list; follower_vbc is met (R19).
   * - R13
     - H's common mode steps up 95 mV at the hold edge, because stage 1 turns off before B
       falls.
     - Vbc margin
     - Printed by the function bench and kept inside the Vbc margins of the stress bench.
     - function bench, h_cm_step_mv. 88 mV at tt, 86 mV at ss_cold and 94 mV at ff_hot with the core extracted.
   * - R14
     - Supply rejection 31 to 36 dB against 40 dB. The ripple turns differential only at the
       output pair's collectors with the offset code away from mid, because the offset DAC's
       full-scale current moves about 13 %/V with VCC at 100 MHz.
     - binding row fails
     - An RC of about 2 MHz (60 kohm and 2 pF) between the offset DAC's masters and each of its gate lines. The full-scale current now moves 0.91 %/V with VCC at 100 MHz at tt, from 12.9 %/V.
     - psrr bench, codes at both ends: 47.5 dB at tt, 44.8 dB at ss_cold and 50.2 dB at ff_hot with the core extracted (CI runs of 9a7d6b2 and d4a2235).
   * - R15
     - With VCC ramped in 100 ns the bias line NB charges at about 6 mV/ns, and the output
       starts to follow about 300 ns after the ramp.
     - start-up time unstated
     - A power-up row: held samples within 1 % of full scale of a settled run's, 1 us after
       the ramp, with the clock parked in track during the ramp and the input and clock levels
       following VCC.
     - powerup row (powerup bench) at every corner. Held samples within 0.10 to 0.12 % of the settled run's, and the output within 1 % of its settled level 125 to 201 ns after the ramp (signoff sim, extracted core).
   * - R16
     - switch_order reused measure names over three edges, and ngspice keeps a failed
       measure's old value.
     - a figure read from a stale measure
     - Every measure of every edge has its own name, so a failed one leaves a vector that the
       figure's expression can't find, and the run fails.
     - function bench, 12 named edge measures and 6 common-mode measures a run.
   * - R17
     - One ff_hot seed of the offset bench (12) did not converge at its third pass.
     - a binding row gives no figure
     - The offset slope comes from one operating point at code 768 after the gain search (a
       fresh point at 768 straight after one at 512 had stalled at ss_cold seed 6), and one
       clocked pass gives the pedestal, the held offset less the track operating point at the
       same code. Up to three operating points then walk the code in, each read as held by adding
       that pedestal, and an operating point more than 5 mV off the slope stops the run. A second clocked pass at
       the final code agreed within 0.066 mV (tt) and 0.056 mV (ss_cold seed 6). Every
       analysis is checked for a new plot and a readable output vector.
     - offset bench, 16 seeds at each corner. ss_cold seed 6, which hung in gmin stepping in
       the CI run of 382491c, trims to −0.29 mV in a scratch copy of its deck. In the CI run of
       9a7d6b2, 47 of 48 seeds trimmed to within −0.94 to +0.97 mV with one code from the slope,
       and in that of d4a2235, with the code walked in, to within −0.16 to +0.14 mV. ss_cold seed
       11 stalled in gmin stepping at its first analysis in both. A 1e12 ohm shunt from every
       node to ground (rshunt) gets it through in 22 s, and with it all 48 seeds trim to within
       −0.16 to +0.14 mV (signoff sim of the offset bench on commit 3814fca, and the CI run of
       f90d62c, core extracted). With the slope from one operating point and the gain search
       on two codes, all 48 draws converge and trim to within −0.144 to +0.135 mV (signoff sim
       of the offset bench at each corner, core extracted).
   * - R18
     - CI took 42 minutes and 307 CPU-minutes before any extraction.
     - CI time
     - See R22.
     - CI log, run times by bench and corner, and the CPU time and load average of the whole run.
   * - R19
     - A bootstrapped Q7 needs its base above VCC at ss_cold 3.0 V.
     - Vce limit fails
     - No bootstrap. Q7's current is not constant, since each output step draws up to about 1 mA through it into the load, so a plain resistor drop moved its collector by up to 0.5 V. Both sides now share one collector node, bypassed to VCC by 10.8 pF, whose drop is part rppd and part rhigh so that it stays between RP's top and the Vce limit over process and temperature. Q7 is sixteen units a side.
     - stress bench at every corner with codes at both ends, and the follower_vbc row. The highest Vce is 1.465 V at ss_cold, 1.462 V at tt and 1.446 V at ff_hot, each on Q7 at −20 °C and 3.0 V, and the highest follower Vbc is −0.060 V, −0.052 V and −0.042 V (extracted core, signoff sim). It was 1.77 V and +0.56 V with the plain drop (CI run).
   * - R20
     - A bootstrapped Q3 has no bias point with the 0.33 V dip of H, and the internal
       collector drop forward-biases its inner junction.
     - Vbc fails
     - No bootstrap. Q3 carries a constant 1 mA in two units, on a Vbe-tracking collector cascode. The dip of H at the track edge is cut by a capacitor that slows stage 1's turn-on.
     - stress bench at 3.0 V -20 C and 3.6 V 85 C, follower_vbc row. Q3 reaches 1.35 V of Vce and -0.072 V of Vbc at 3.0 V -20 C (about -0.014 V at its internal junction), 1.29 V and -0.11 V at 3.6 V 85 C (per-device scratch copy of the stress bench, schematic). The follower_vbc row fails on Q7 only (R19).
   * - R21
     - A settling row against a thermally settled reference reads the 4.9 ns self-heating tail,
       and acquisition leaves 0.26 % of a full-scale jump in the next held sample.
     - a row measured wrongly
     - The reference is the same run's settled level plus its self-heating tail, fitted from 1 to 25 ns after each step, so it has the same power history. The tail is printed apart.
     - settling bench at every corner: 0.058 % at tt, 0.187 % at ss_cold and 0.023 % at ff_hot with the core extracted, and a self-heating tail of 2.2 to 2.3 % with an 11.2 ns time constant printed apart (CI runs of 9a7d6b2 and d4a2235). The ss_cold figure stands in the pending list.
   * - R22
     - As planned, the next landing would cost 490 to 590 CPU-minutes.
     - CI time
     - The offset bench takes its slope from one DC sweep of the code and runs one clocked
       pass, which gives the pedestal, and the trim bench fits each bit's weight to 14 codes
       and takes held gain at the end codes only (0.30 and 0.47 of their old CPU time, figures
       within 0.003 dB and 0.2 mV). The function, feedthrough, supply-rejection, recovery and
       settling benches run at a 10 ps step limit, the stress bench at reltol = 3e-4, and SFDR
       at 10 ps. A 13 ns stress run missed the worst case (1.60 against 1.74 V), so the stress
       run stayed at 20 ns until the sine's phase was set to land its peaks where each extreme
       occurs: it now takes 12.1 ns and reads the highest Vce 10 to 13 mV higher than the
       20 ns run. The offset bench's gain search takes two codes and its slope one operating
       point. Every bench's run time by corner is printed.
     - CI log, which prints every bench's run time by corner. The CI run of d4a2235 took 311
       CPU-minutes and 45 minutes on 8 cores, from 495 in that of 382491c. That of f90d62c, which
       adds the model bench (19 minutes of runs) and the gain-mirror fault, took 305 CPU-minutes
       and 53 minutes, most likely on a shared machine. On the idle machine 1a472c2 took 165
       CPU-minutes and 26 minutes, and b3b91c0, with the shorter offset and stress benches, 167
       CPU-minutes and 25 minutes in a run where every unchanged bench ran 1 to 32 % slower
       (both `.ci/run` in a fresh clone with an empty HOME).
   * - R23
     - One 200 fF schematic line against four drawn 50 fF units fails LVS, and an Nx = 2 line
       drawn as one single-emitter cell passes LVS at half size.
     - LVS wrong
     - Each hold capacitor is four 50 fF lines (w = l = 5.72 um), the dummies around the array
       have both plates on GND, and every HBT is an Nx = 1 line.
     - LVS of th_core in the th_core sign-off: 136 devices and 11 ports matched.
   * - R24
     - Q7's shared, bypassed collector node K moved the settling error at tt from 0.033 % to
       0.060 % of the step (limit 0.1 %). At ff_hot, which read 0.040 % before, the same
       shift in the same direction would read about 0.13 %.
     - settling margin, ff_hot not run
     - The shift comes from the sixteen Q7 units' capacitance, not from K (four units read
       0.035 %, eight 0.037 %, and a 2.7 pF bypass still 0.060 %), and eight units miss Vce
       (1.505 V at ss_cold). The review found the differential charge into K zero, K's common
       mode excursion about 13 mV, and its conversion to the differential output about
       0.003 % of the step.
     - settling bench at every corner in CI.
   * - R25
     - The crossings record predates the change and still shows Q7 past its limits. K's window
       depends on Q7's Vbe against the resistor corner, which no crossing separates.
     - stale record
     - Rerun at the crossings with the extracted core. A crossing of HBTs against passives
       (wcs HBTs with bcs resistors and the reverse) is worked by hand in the review at
       Vce 1.45 to 1.47 V and Vbc −0.05 to −0.06 V, and is not simulated.
     - `make crossings` on commit 9a7d6b2 (doc/crossings.md): function and stress met at all
       four crossings, Vce 1.40 to 1.45 V and follower Vbc −0.03 to −0.13 V, held error 0.17
       to 0.19 % (extracted core). Rerun on ab823ac with the 12.1 ns stress run: Vce 1.41 to
       1.46 V and follower Vbc −0.02 to −0.12 V.
   * - R26
     - The first drawn core was not symmetric. Zero input, mid codes, no mismatch, clocked: OP − ON
       read −11.3 mV 300 ps into hold and the output −15.3 mV, moving 7.8 mV by 390 ps, against
       0.00 mV with the schematic core. Its P/N pairs differed by 4 to 5 % (OP 36.2 against ON
       38.2 fF) and H coupled 1.07 fF to OP but 0.71 fF to ON.
     - output error, trim range
     - The core is redrawn as one P half and its mirror image, with every kit HBT upright; shared
       nets run on spines beside the axis and the clock lines on the axis. Each side's four hold
       units sit in their own block, so no net crosses its twin.
     - Own row pedestal_symmetry (≤ 1 mV at every corner): 0.058, 0.102 and 0.036 mV at tt, ss_cold and ff_hot (CI run of 1daf4c6). `make extract` prints every
       P/N pair of the extracted front end equal to the printed digit (0.000 %) and the worst
       coupling difference 0.0001 fF. Hold motion from 300 to 390 ps, worst hold of the 600 MHz
       feedthrough run: 1.83, 1.70 and 1.58 mV, against 6 to 10 mV on the first drawn core (printed).
   * - R27
     - SFDR of the first drawn core fell above 1 GHz, set by HD3: 42.3 dB at 1.7676 GHz and 37.0 dB
       at 2.158 GHz at tt, against 53.9 dB with the schematic core. Its wiring put 69 fF on H,
       79 fF on B and 74 fF on e2.
     - linearity past the specification
     - Compact rows with the devices on H, B and e2 and the pull-down and release devices beside
       the axis (H 17 fF, B 44 fF, e2 29 fF). The hold edge sets HD3: until B falls, Q2 charges Ch
       with no tail under it. Faster clock-line sinks, a 2.25 mA pull-down, short tail sinks and
       400 fF speed-up capacitors in the clock driver (design notes, Drawn front end).
     - Own row sfdr_hf (≥ 50 dB at 45/32 fs, 32 held samples, tt): 52.1 dB (CI run of 1daf4c6); the steps that took it from 41.3 dB are in the design notes. The sweep across the
       band (`make sfdr-sweep`) is the next issue's.
   * - R28
     - Hold isolation of the first drawn core fell with frequency: −84.7 dB at 600 MHz, −75.8 dB at
       1.2 GHz and −72.0 dB at 2 GHz at H.
     - margin
     - The same floorplan keeps A on the outer edges and the clock lines on the axis. The first
       front end's output exit ran beside A and coupled 2.65 fF from A to OP (−39 dB in the
       feedthrough bench); OP now leaves on its own spine beside the axis.
     - feedthrough bench at 600 MHz: −73.6, −74.6 and −73.4 dB at tt, ss_cold and ff_hot (CI run of 1daf4c6). 1.2 and 2 GHz were not run here; `make compare` is the
       next issue's.
   * - R29
     - Supply ripple turned differential in the first drawn core: at 100 MHz A −72.7 dB, H −63.2 dB
       and the output −59.1 dB, against below −100 dB on the schematic up to the gain cell.
     - margin (psrr 44.8 dB at ss_cold)
     - The mirrored half makes both sides' supply wiring identical, and VCC and GND of the two
       halves join on the axis.
     - psrr row: 55.3, 58.4 and 54.7 dB at tt, ss_cold and ff_hot (CI run of 1daf4c6), against 47.5, 44.8 and 50.2 dB.
   * - R30
     - Output noise about 2.1 mV rms (`.noise` in track), so a full-scale sine sees about 40 dB
       SNR against 45 dBc in the calibrated SiGe paper's Table 1.
     - past the specification
     - None in this change: the noise comes mostly from the gain cell's output pair and the hold
       buffers' PMOS feeds, and waits for the gain cell to be drawn.
     - datasheet noise table, first drawn core (not rerun).
   * - R31
     - Recovery from a 3 × overdrive: the first held sample 0.12 % of full scale off, then a slow
       tail. No failure.
     - none
     - None needed.
     - The overdrive run was kept outside the project and was not rerun on the drawn front end.
       The recovery row, a different case (first held sample after a 3.4 ns parked hold), reads
       0.041, 0.033 and 0.043 % (CI run of 1daf4c6).
   * - R36
     - The plain switched emitter follower of the planned comparison was not off in hold: with
       its base on the input follower and only its emitter current switched, the hold buffer's
       base current kept Q2 conducting, and H would have followed the input at about −10 dB at
       600 MHz, flattering Cirtrak by about 20 dB.
     - comparison wrong
     - The reference (benches/reference/sef_sampler.sp, bench circuitry only) pulls Q2's base
       down through a series resistor in hold and switches its emitter current off; the
       comparison counts only once Q2's Vbe is negative through every hold at ss_cold and ff_hot.
     - `make compare` at tt on schematic cores (doc/compare.md): Q2's highest Vbe in hold −0.120 V
       at ss_cold and −0.399 V at ff_hot; the reference reads −32.1 to −32.7 dB from 100 MHz to
       2 GHz, close to Cje(Q2)/Ch, and Cirtrak −84.9 to −110.4 dB. Most of the reference's points
       pass only a 0.2 % held-sample match instead of the bench's 0.01 %, which doc/compare.md
       lists.
   * - F1
     - At the low end of the input common mode, Q1 reached 1.596 V Vce and Q3 1.599 V.
     - binding row fails
     - Q1's drop sized on its track current; Q3's cascode line fed partly from o1.
     - vce_input_range, worst 1.447, 1.451 and 1.464 V (CI run of 79128dd).
   * - F2
     - Slow and hot, code 255 held +0.69 dB, below +1 dB.
     - binding row fails
     - R_E from 900 to 836 Ω.
     - gain_trim_up_hot, worst +1.149 dB at ss, 3.6 V, 85 °C (CI run of 79128dd).
