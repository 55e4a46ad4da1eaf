# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures come from
schematic runs of the block benches under benches/blocks unless another bench is named.

## Bias

**DAC reference moved with the supply.** The first bias block mirrored the bench current with
plain hv NMOS and PMOS mirrors, and IREF came out at 104.2 µA, moving 2.6 %/V with VCC. The
master sat at 0.92 V of Vds while the mirror output sat at 2.3 V, and an L = 2 µm hv device
has little output resistance. We stacked a second diode on the NMOS master to set a cascode gate
line and made the PMOS side a wide-swing cascode. IREF is now 100.005 µA at tt and moves
0.02 %/V (bias_tt, tt, ss 3.0 V −20 °C and ff 3.6 V 85 °C). The IBIAS pin now sits at 1.9 to
2.2 V, which the bench current source must allow.

## Input buffer

**DC sweep from a full-scale peak failed at ff 85 °C.** A sweep whose first point was the
input's peak did not converge (gmin and source stepping stalled in a Q1 instance). The operating
point at zero input converges, so the bench sweeps outward from zero in both directions.

**AC gain below 10 MHz disagrees with the DC slope.** With HBT self-heating on, AC gives a gain
of 1.005 at low frequency where the DC sweep slope is 0.991. With self-heating off the two agree
at 0.998. Benches therefore take their AC reference at 100 MHz and DC gains from operating
points at two input levels.

**HD3 at 1.76 GHz with a compact core.** The compact core is meant to leave at most 25 fF of
wiring on each H, B and e2. With 25 fF lumped to ground on each of these nodes in both
samplers (schematic blocks, tt), 0.6 Vppd at 45/32 fs (1.7578 GHz) read an SFDR of 50.7 dB
on 32 held samples, set by HD3. Without the lumps it read 53.4 dB. These runs are scratch copies
of the SFDR bench, 34.6 ns long, read 300 ps into hold after skipping 10 hold edges. With only 2
edges skipped, the start-up transient leaves bins 14 to 16, beside the fundamental at bin 13,
at −54 to −57 dB, and SFDR then depends on that skirt as well.

The held HD3 has two parts. In track, H already carries HD3 from A. In the first 60 ps of hold,
while stage 1 is off and B has not fallen yet, Q2 keeps feeding Ch and adds a larger part. We
swapped one suspect at a time for an ideal element, with the lumps in place (28.2 ns runs with
2 edges skipped, so the reference reads 51.5 dB here).

| swap | SFDR | HD3 at the output | HD3 on H |
|---|---|---|---|
| none | 51.5 dB | −51.5 dB | −53.0 dB |
| MP1 as an ideal 0.94 mA | 53.5 dB | −53.8 dB | −55.1 dB |
| stage-1 tail as an ideal 2.02 mA | 53.1 dB | −53.1 dB | −54.3 dB |
| stage-2 tail as an ideal 1.53 mA | 53.1 dB | −53.1 dB | −55.1 dB |
| input sinks as ideal 2.13 mA | 53.3 dB (bin 14) | −57.3 dB | −61.0 dB |
| the same, with the sink MOS kept but turned off | 51.6 dB | −51.6 dB | −53.6 dB |
| the same, with 230 fF in place of the sinks | 50.1 dB | −50.1 dB | −51.8 dB |
| input buffer as an ideal level shift | 53.1 dB (bin 14) | −55.4 dB | −58.3 dB |
| hold buffer as an ideal level shift | 53.0 dB | −53.0 dB | −53.1 dB |
| gain cell as an ideal amplifier | 53.3 dB | −53.3 dB | −53.2 dB |
| no HBT self-heating | 51.3 dB | −51.3 dB | −52.7 dB |

The input sinks' drain capacitance on A is the largest single cause. It is their capacitance and
not their current, since a linear capacitor of the same size brings the HD3 back. Q1 charges
about 230 fF at the full input slope, and the HD3 this puts on A arrives at H in phase with the
part added at the hold edge. The hold-edge part shrinks when B falls sooner (ideal stage-2 tail
or MP1). Each input sink is now w = 23 µm, l = 0.5 µm, which carries the same current at tt
(266 µA) with 16 fF of drain against 28 fF. With the lumps the SFDR is then 54.4 dB, and 57.9
dB without them (34.6 ns runs as above).

The same resize of the sampler's stage-1 and stage-2 tails (MT1 to MT8, MH1 to MH6 in each
half) read 56.0 dB with the lumps and 59.7 dB without. It is taken with the drawn front end, where it
made no difference at 45/32 fs (see Drawn front end). Halving MP1 and its master did not
help (55.8 dB with both resizes).

**Q1 exceeded 1.5 V Vce at the low end of the input common mode.** The stated input common
mode is VCC − 0.6 V ± 0.15 V, but every bench ran at its centre. In track D1 takes 1 mA of Q1's
2 mA sink, so the 200 Ω collector resistor dropped only 0.2 V while the emitter sat a Vbe
below the lowest input, 0.9 V under VCC. A stress bench at both ends of the range (stress_cm,
clocked, full-scale input at fs/2, codes at both ends) read 1.596 V on Q1 at ss, 3.0 V, −20 °C
and 0.75 V below VCC, and 1.535 V at tt, 3.3 V, 27 °C. The drop is now sized on the track
current: 350 Ω, 0.35 V. The resistor carries 2 mA in hold, so at the top of the range Q1's
base-collector junction is forward biased by up to 0.56 V (ss, 3.6 V, −20 °C). On the model
card a single unit's base current moves by under 10 % at that bias from −20 to 85 °C, so we
accepted it. A constant collector current would avoid it, but it needs either about 1 mA more
per side, which the power row has no room for, or a clock-switched current from the core.
Settling stayed at 0.161, 0.305 and 0.125 % (signoff sim at tt, ss_cold and ff_hot, front end
extracted).
The longer resistor moved the buffer row's tap strip onto the axis, where it met its mirror
image and broke the active and pSD spaces in KLayout's DRC. A half block's tap strip now stops
0.3 µm short of the axis.

## Sampler and clock driver

**Clamp diode conducted in track.** With the clamp reference at VCC in track, the clamp diode
saw up to 0.78 V at the lowest B and drew tens of µA, which bent the transfer into a third-order
held error of 0.25 to 0.32 %. We now draw the stage-2 release current from the clamp reference
through an hv NMOS guard, so the reference sits at VCC − 0.68 V in track and the diode stays off.
The held error fell to 0.03 % (th_core_tt, tt).

**Clock lines settled slowly.** With the level-shift resistors at the follower emitters, the
speed-up capacitors faced about 100 fF of base load, the lines settled with a 25 % tail and the
stage-1 pair switched only about 0.1 V. The drops now sit at the follower bases, each carried by
50 µA with a speed-up capacitor, and each of the four lines has its own follower.

**Clock followers over 1.5 V.** With collectors at VCC the clock followers reached Vce 1.85 V.
They now share a collector node 0.6 V below VCC (375 Ω, bypassed).

**Saturation after the hold-to-track dip.** Q2 recharges the hold capacitor hard at the start
of track, which pulled its collector node and the hold buffer's collector node down. Q2 and the
dump transistor reached Vbc 0.63 to 0.72 V, and Q3 reached Vce 1.75 V. Both nodes now have
bypass capacitors to VCC (1 pF and 0.6 pF).

**B drifted through hold.** A bypass capacitor on the clamp reference made it slow, and B's
0.7 V swing kicked the local PMOS gate line through its Miller capacitance, so B drifted all
through hold. The reference has no capacitor now, and the PMOS gate line is bypassed with
1.35 pF.

**Stage-2 pull-down saturated.** A 20 µm guard with its gate at VCC − 0.5 V needed about 1.5 V
of Vgs at 1 mA and left the pull-down at Vce 0.3 V. The guard gate now sits at VCC − 0.15 V.

**Release collector load missed the Vce window.** Two diodes put the release transistor at Vce
0.39 V. An NMOS guard with a 200 µA keep-alive replaced them.

**Edge order.** Tight spot 6 of the plan orders only the hold-to-track edge, and a fixed lag on
stage 1 would break the other edge. The clock driver gives the two stages opposite threshold
offsets by unequal level-shift drops (stage 1 conducts only above +0.2 V of clock, stage 2 only
below −0.15 V), so stage 1 conducts inside the time stage 2 is released on both edges. The gaps
were +15.8 ps and +11.9 ps at tt, +20.0 and +14.8 ps at ss 3.0 V −20 °C and +12.6 and +9.4 ps at
ff 3.6 V 85 °C (th_core_tt).

**Dip of H at the track edge.** B rises at 0.5 mA into about 160 fF (mostly MOS drains),
which takes about 100 ps, while the threshold offsets gave stage 2 only about 16 ps of lead, so
H dipped about 0.25 to 0.33 V at every hold-to-track edge. Doubling the D1 source to 1 mA only
brought it to 0.17 V. A 130 fF capacitor from CLKTN to VCC now slows CLKTN's fall, which it
makes through its sink alone, so stage 1 turns on 47 to 71 ps after stage 2 releases B. CLKTN
rises through its follower, so the hold edge keeps its order (gap 6 to 7 ps). The undershoot of
H below its track level is now 1.3 mV at tt, 0.6 mV at ss_cold and 11.5 mV at ff_hot (settling
bench).

**Feedthrough read from one clocked run.** The clocked feedthrough from A to H read −48 dB at
tt (core_feedthrough), and a fit separated a part that followed the input at −60.7 dB. That fit
still held B's settling: with the clock parked in hold, B carries the input at −62 dB and H at
−87 dB. The whole-circuit bench now uses two runs (see Benches).

## Gain cell and DACs

**Quad linearity.** With equal unit counts the diodes ran at twice the output pair's current per
emitter, their emitter resistances did not cancel, and HD3 was −53 dB. The diodes now have
twice the output pair's units, which equalises I·rE at nominal tail and brought HD3 to −64 dB at
tt (gain_cell_tt).

**Output pair Vce at ff 85 °C.** Units at 62 µA have a low Vbe, so with a 0.75 V R_L drop and a
−0.15 V swing the output pair's Vce fell to about 0.5 V. A 90 Ω resistor above the diode loads
lowers the output pair's emitters by 0.18 V, and its minimum Vce is now 0.70 V at ff.

**Output common mode.** The gain at R_E·I = 0.9 V plus the constant-sum currents needs 0.78 V
across R_L, so the output common mode is VCC − 1.63 V rather than the VCC − 1.55 V first planned.

**Chain gain below the trim range.** The front end loses about 2.4 dB in track (mostly the
resistor-fed LU2 up-shift) and the held gain is another 0.34 dB below the track gain, so with
the gain cell at +0.7 dB the whole chain held −4.4 dB at code 0 and −0.6 dB at code 255 (trim, tt).
We cut R_E from 900 Ω to 676 Ω, which raises the gain by 2.5 dB and centres the trim range on
unity.

**Trim range too low at slow and hot.** The trim bench ran at tt, ss_cold and ff_hot only, so
slow and hot was never seen. There the held gain at code 255 read +0.751 dB at 3.0 V and +0.688
dB at 3.6 V against +1 dB, while code 0 read −2.52 to −2.88 dB at the six hot points (trim_held
bench at every corner, 85 °C, both supplies, front end extracted, tree of d6ce8b6). Slow and hot
lowers the chain's track gain at code 255 by about 0.5 dB against tt at 27 °C, the hold costs
about 0.08 dB more, and the DAC's span is fixed, so the range sat about 0.3 dB too low at the
top and 1.5 dB clear at the bottom. We cut R_E from 900 to 849 Ω (l = 6.3 µm), which raises both
end codes by 0.46 to 0.48 dB at every point run before and after, and leaves the DAC, the 2:1
mirror and the currents as they were. A scratch copy at 862 Ω (l = 6.4 µm) read only +1.044 dB
at ss, 3.6 V, 85 °C, too close to the limit. The cost is RP's swing at the top codes, about 5 %
wider, but Q7's window still holds: the stress bench reads a highest Vce of 1.466 V and a
highest follower Vbc of −0.045 V over ss_cold and ff_hot at the four crossings, against 1.462 V
and −0.045 V before (CI run of 1daf4c6).

The rows that the change could move were run again with `signoff sim` on the new netlist, front
end extracted. Every one still holds where it held, and settling, the listed miss, improved at
every corner. The gain rows at tt, ss_cold and ff_hot come from the trim bench with its 16 seeds
at each of the three corners, and ss_cold seed 14 did not finish its track-code operating
points within 30 minutes (three of its twelve codes). Run alone from scratch copies, the same
deck also ran out of its 30 minutes with R_E at 849 Ω (four codes) and at 900 Ω (six codes), so
that draw's operating points were slow before the change, if a little less so. The CI run has
no seeds at ss_cold.

| row | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| gain at code 255, held | +1.34 dB | +1.81 dB | +1.18 dB | +1.66 dB | +1.31 dB | +1.78 dB |
| gain at code 0, held | −2.50 dB | −2.03 dB | −2.46 dB | −1.98 dB | −2.60 dB | −2.14 dB |
| gain at code 255, 85 °C, 3.0 and 3.6 V | +1.16, +1.10 dB | +1.64, +1.57 dB | +0.75, +0.69 dB | +1.23, +1.17 dB | +1.38, +1.31 dB | +1.85, +1.78 dB |
| largest step, 16 seeds | 0.076 dB | 0.076 dB | | 0.069 dB (15 seeds) | | 0.077 dB |
| smallest step, 16 seeds | 0.0083 dB | 0.0083 dB | | 0.0080 dB (15 seeds) | | 0.0086 dB |
| settling | 0.160 % | 0.133 % | 0.305 % | 0.243 % | 0.124 % | 0.111 % |
| held error, function | 0.276 % | 0.292 % | 0.296 % | 0.313 % | 0.249 % | 0.265 % |
| highest Vce, four crossings | 1.456 V | 1.460 V | 1.462 V | 1.466 V | 1.444 V | 1.444 V |
| highest follower Vbc, four crossings | −0.060 V | −0.055 V | −0.045 V | −0.045 V | −0.054 V | −0.049 V |
| power | 96.2 mW | 96.2 mW | | | | |
| model_gain | 0.0068 dB | 0.0068 dB | | | | |

The before figures are the CI run of 1daf4c6, except the 85 °C row, which is the trim_held
bench on the tree of d6ce8b6. Switch order and the dip of H moved by under 1 ps and 1 mV. The
trim sweep (`make trim-sweep`), the offset, SFDR, feedthrough, bandwidth, supply-rejection,
pedestal, power-up and recovery benches were not run again.

**The cascode feed of the hold buffer cost 0.13 dB.** With Q3's cascode line fed from o1 (see
Post-hold followers), the CI run of
094e422 read the held gain at code 255 0.12 to 0.14 dB below the figures above, and +1.026 dB at
ss, 3.6 V, 85 °C. R_E went on to 836 Ω (l = 6.2 µm), which gave +1.149 dB there (trim_held,
signoff sim at ss_cold, front end extracted), with the highest follower Vbc at −0.055 V (ff,
3.6 V, −20 °C) and −0.063 V (ss, 3.6 V, −20 °C).

**ngspice heap corruption.** A control loop that wrote `let v[i] = …` after each operating point
crashed ngspice on the third or fourth point. Benches keep loop values in `set` variables.

**Code sweeps needed gmin stepping at every point.** The DAC switches change state completely
from one code to the next, and Newton's method does not converge from the previous solution, so
every code costs a full operating point (about 3 s for the whole circuit). The trim bench
therefore measures 14 codes and builds the rest from fitted bit weights and superposition, and
the second input level of each gain measurement is a DC sweep step, which converges in a few
iterations. Even one offset LSB (code 512 to 513, tt) does not converge from the previous
solution.

**Offset DAC narrow-width error.** A single 12.9 µm master against 0.5 µm units gave units 22 %
low. The master is now 25 unit-width fingers.

**Offset DAC fine chain.** The hv PMOS turn-arounds at l = 4 µm made the fine scale about 3 %
large, which put the 512 carry at 0.14 LSB. At l = 16 µm it is 0.61 LSB. The NMOS 2:1 ratio still
drifts from 0.54 to 0.50 with current, which gives fine steps of 0.81 to 0.92 of the mean.

**DAC cascode bias over the lv limit.** An l = 2 µm hv diode with its bulk at ground set the
cascode gate at 1.87 V and the fine-switch drains at 1.37 V, over the 1.32 V limit of lv MOS. A
w = 40 µm, l = 0.5 µm diode sets 1.54 V and keeps lv nodes at or below 1.14 V.

## Benches

**Operating points at a new code failed to converge.** At −20 °C and 3.6 V the stress bench's
operating point at the bottom codes failed (gmin and source stepping both gave up), so the stress
bench takes its operating point at the top codes and steps to the bottom ones at 10 ns inside
the transient. In the first CI run one ff_hot seed (12) of the offset bench failed the same way
at its third pass (code 604). On that circuit the point also failed under ngspice's transient
operating point and under `optran`, but converged from the operating point of a neighbouring
code (576 or 599). It failed only when solved from the end state of a transient. The offset
bench now starts every pass from an operating point at its own code, after the slope has been
taken from two track-mode operating points, and checks after every analysis that a new plot
and the output vector exist. A failed operating point leaves an empty new plot, which a check of
the plot name alone would pass. All 48 seeds converge on the present circuit.

**A code step cost more than the rest of the stress run.** The step source ramped the code
number over 100 ps, so the bit sources passed through every code in between and the solver
took 0.1 ps steps. Each bit now moves once. The stress run fell from 450 s to about 100 s.

**A second operating point.** A DC sweep run after a transient converged to a state with the
clock lines low (CLKTP at 0.33 V instead of 1.83 V) and the outputs near 0.1 V. The supply
rejection bench takes its gains before its transients. A power-up transient (powerup bench,
VCC from 0 V in 100 ns with the clock parked in track) reaches the working state at every
corner it was run at (NB at 0.92 V at tt, held samples within 0.03 % of a settled run's 1 us
after the ramp), so the circuit does not power up into the second state.

**Clocked feedthrough counted the post-hold path's settling.** The single-run feedthrough bench
regressed the output's change between 200 and 390 ps into hold on the input's change and read
−28 dB, while the output's 600 MHz part with the clock parked in hold is 86 dB below the input.
Whatever moves in hold with the held level (settling, droop) aliases onto the input frequency.
The bench now runs twice, the second time with the input frozen by a bench sample-and-hold from
100 ps after each hold edge, and regresses the difference of the two outputs on the input's
motion since the freeze. The method needs both runs to hold the same samples. On the first
landing's circuit they differed by 0.13 % of full scale at H, because the frozen run's input
jumps at each track edge and 400 ps of track did not acquire the jump, and the figure read
−68 dB. The bench refuses a figure above 0.01 %.

**The bench's own sample-and-hold lagged the sine.** In the frozen run the source was the
voltage of a 1 pF capacitor tracking the sine through a 1 ohm switch. That lags the 600 MHz sine
by R·C, about 1 mV differential at the sampling edge, which the held-sample check read as
0.18 %. The frozen run now takes the sine itself outside the freeze and the capacitor only
during it. The held samples then agree within 0.003 % at tt.

**SFDR run time.** The SFDR bench simulates 106 ns. A 10 ps step limit reads 62.26 dB against
62.32 dB at 5 ps (tt, first landing's circuit) and takes 413 s against 512 s, so it runs at
10 ps.

**Fine bits do not superpose.** To save operating points we tried building the fine codes of
the trim sweep from the four fine bits alone. It read the largest step 0.065 dB against
0.072 dB from the 15 measured fine codes, and the smallest 0.0073 dB against 0.0092 dB (tt,
extracted core), since the fine section's 2:1 mirror ratio moves with its current. A cubic in
the summed fine weights, fitted to codes 1, 2, 4, 7, 8 and 15, follows that drift (see the trim
bench's run time below).

**Output follower Vce at the top codes.** With gain code 255 and offset code 1023 the output
swing and the offset add on one side, and Q7 reaches Vce 1.66 V at ss_cold, −20 °C and 3.0 V
(stress). A larger collector drop would saturate Q7 on the other side, so the fix needs a
collector load that tracks the output or a clamp on the gain cell's swing.

**The offset bench stalled at ss_cold, seed 6.** After the operating point at offset code 512
had converged (gain code 92), the one at code 768 stayed in ngspice's dynamic gmin stepping for
over 18 CPU-minutes, and the 12-minute limit ended the run (CI run of 382491c; repeated in a
scratch deck, still in gmin stepping after 10 CPU-minutes). Solved fresh in a deck of its own,
the same point converged in 1058 iterations, so the stall depends on what the previous analysis
left in the solver. The slope now comes from one DC sweep of the offset code from 512 to 768.
Its second point still falls back to gmin stepping, but from the converged first point, and the
run trims to −0.29 mV at code 381 (scratch deck, ss_cold, seed 6).

**The trim and offset benches took 343 of CI's 495 CPU-minutes.** A fresh operating point needed
about 1000 Newton iterations, nearly all of them dynamic gmin stepping, and the device
evaluation is three quarters of each iteration, so the run time follows the count of operating
points and transient steps. The trim bench made 38 operating points and six 2.2 ns transients at
a 5 ps step limit, and the offset bench ten operating points and two 3.8 ns transients. We
changed four things:

- Gmin steps are limited to 20 iterations (ngspice's `itl2`, 50 by default), gmin is cut by 3
  a step rather than 10 (`gminfactor`), and the Newton pass that always failed is skipped
  (`noopiter`). A DC sweep of the input takes 490 iterations instead of 1040 at tt, and the
  solution is unchanged. The count moves erratically with these settings (at ff_hot a limit of 20
  alone cost more than 50), so we chose them from sweeps at all three corners.
- The trim bench measures 14 codes and fits each nibble's four bit weights and a curvature to
  them (a cubic for both nibbles). Over the 17 tt runs of the 32-code bench the fit moves the
  largest step by at most 0.00003 dB and the smallest by at most 0.00045 dB.
- The held gain is taken at codes 0 and 255 only. In those 17 runs the held-to-track ratio at
  code 128 lay 0.0016 to 0.0034 dB below the straight line between the ends, which moves any
  step by less than 0.0001 dB. The held runs use a 10 ps step limit, which moves the held gain
  by 0.003 dB from 5 ps, and their first points give the track gain at both ends.
- The offset bench makes one clocked pass. The offset pair acts after the hold, so the held
  offset at the final code is the pass's pedestal plus the track operating point at that code.

Per nominal run, in CPU seconds on the shared machine at low load with the old bench's in
brackets, the trim bench now takes 183 (606) at tt, 286 (890) at ss_cold and 193 (587) at ff_hot, and
its 17 tt runs average 182. The offset bench takes 60 (177) at tt, 105 (181) at ss_cold and 80
(168) at ff_hot. Over the 17 tt runs the gain at the end codes moved by at most 0.0031 dB, the
largest step by 0.00002 dB and the smallest by 0.00046 dB, and the trimmed offset moved by
0.21 mV at tt and less at the other corners. That is about a third of the old time for the trim
bench and about half for the offset bench, short of the 35 and 45 CI minutes aimed at.

Both benches have been shortened again since. They now clock from 0.2 ns and end at their last
read, because the track time before the first hold edge only repeated the operating point. The
trim bench's held runs are four 1.3 ns transients, read 300 ps into the second hold, and the
offset bench's clocked pass is one 2.9 ns transient.

**The trim sweep pays a whole operating point for every code.** The code receivers switch
completely between neighbouring codes, and Newton's method does not follow them from the last
code's solution. With the bits ramped from gain code 7 to 8 in steps of a tenth, a twentieth
and a fiftieth of a code, the sweep still fell back to gmin stepping two or three times near the
receivers' threshold, and 400 iterations a point did not converge either (tt, extracted core,
scratch decks). The HBTs' self-heating turned off made no difference. ngspice's dynamic gmin
stepping starts again from zero node voltages, so every fallback point costs as much as a fresh
operating point. A nested sweep with the bit ramp inside the code also fell back at every
restart, because the first Newton step extrapolates the bit sources along the ramp's jump back
to zero. The trim sweep therefore takes one fallback point per code in a plain DC sweep of the
code source and allows 100 iterations a gmin step, which took 364 iterations a gain code at tt
against 731 with the trim bench's 20. A gmin factor of 5 or 10 doubled the count at tt,
reltol 1e-3 saved under 3 %, and spice3 gmin stepping (2 to 8 steps) failed at the first point.
At ss_cold and ff_hot an offset code took 600 to 850 iterations with gmin factors of 2 to 5 and
limits of 20 or 100. An iteration of the whole circuit with the extracted core (6850 equations)
costs about 12 ms.

With up to three sweep runs at once on the shared machine, tt took 112 CPU-minutes: 31 for the
gain codes (7.3 s a code, both input levels), 76 for the offset codes (4.4 s a code) and 5 for
the clocked runs and the trim bench. A gain code took 12.4 s at ss_cold and 12.8 s at ff_hot,
and the first 384 offset codes at ss_cold took 12 to 26 s a code (chunks of 64), so all three
corners need about 12 CPU-hours. The run was stopped there, and the ss_cold and ff_hot offset
tables were not written. `scripts/trim_sweep.py --reuse` takes the finished runs from
build/trim_sweep and runs only the rest.

## Post-hold followers

**The held output moved 7 % through the hold.** The hold buffer's sink was one hv NMOS of
1000 um by 2 um. A step on its drain kicks its internal gate through Cgd, and the model's gate
resistance (per instance) into about 9 pF recovers over 0.2 to 0.3 ns. An ideal sink in its
place removed the tail. Every large sink on a signal node (hold buffer, sampler tails, input
buffer, gain cell tails and output sinks) is now split into instances of 20 to 54 um at l = 1 or
2 um, with a gate RC of a few ps. A 0.3 V drain step on the split Q7 sink leaves 0.85 % of its
current 200 ps later, against 3.27 % for the single 600 um device.

**Q3's current followed the signal.** LU2 was fed from a resistor to VCC, so Q3's current
swung about 125 uA with the held level, which is the level-dependent droop, and 2.4 dB of gain
was lost. LU2 is now fed from a 1 mA PMOS source. Its Cgd kicks its gate line at every step of
O, and a bypassed gate line took about 3 ns to recover (about 50 uA of error current), so the
gate is driven by an NPN follower that clears the kick in about 30 ps. R_E went from 676 to
860 ohm to keep the trim range centred.

**Q3 reached 1.61 V Vce and +0.19 V Vbc at 3.0 V −20 °C.** With no bypass on its resistor and
diode collector load, c3 fell 0.35 V while Q3 charged o1 at an upward step. Q3's collector now
sits on a Vbe-tracking cascode (QC), and Q3 reads 1.35 V and −0.072 V there, about −0.014 V at
its internal junction after the 58 mV collector drop.

**The first held sample after a step was off by 0.9 % at tt.** O had settled within 0.01 %,
but the gain cell's output moved 6.7 mV between the first and second reads, also with
self-heating off. Splitting the gain cell's sinks brought it to 0.03 to 0.07 %.

**Self-heating tail.** The chain's held output creeps 2.4 to 2.9 % of a full-scale step with a
time constant of about 11 ns, about 1.3 % of it already at the core's output. With self-heating
off in every npn13G2 (scratch copy) it disappears. Q1 shows about 0.2 %, Q3 more, since its Vce
follows H at constant current, and the gain cell the rest. Why the time constant is 11 ns
rather than one device's 4.9 ns is not explained. The settling bench reports the tail apart.

**Output follower current is not constant.** We had assumed that Q7 carries a constant 1.5 mA,
so that its fixed collector drop would only need its base span to fit. In a clocked full-scale
run each step of the output draws up to about 1 mA through Q7 into the 200 fF load and the
sinks, and the collector drop swings between 0.39 and 0.97 V. Q7 reached +0.36 V of Vbc at
ss_cold with its base span inside the window. Split sinks at l = 1 um and four Q7 units a side
took off 0.1 V. The rest needs a smaller output step or a collector load that stays stiff
against these surges.

**Q7's collector followed its slewing current.** With a plain resistor drop, Q7's collector
rose to VCC whenever a falling edge cut Q7 off (Vce 1.77 V) and fell when a rising edge drew
extra current (Vbc +0.46 V, both at ss_cold, 3.0 V, −20 °C, stress, extracted core). Both
followers now share one collector node K, fed by one resistor drop and bypassed to VCC by
10.8 pF. The two sides' surges mostly cancel in K and the capacitor takes the rest, so K moves
by a few mV. A bypass of 5.4 pF on each side's own node left 20 to 30 mV of ripple and Vbc
at +0.09 V (scratch copy, same point).

With K stiff the DC window is what is left. At the top codes RP spans 0.48 V with the signal
and the offset code moves each side by 75 mV more, while Vbc ≤ 0 and Vce ≤ 1.5 V only allow
1.5 V less Q7's Vbe. Sixteen Q7 units a side take 40 mV off the highest Vce against eight
(1.465 V against 1.505 V at ss_cold, −20 °C, 3.0 V), and R_E went from 860 to about 900 ohm
to cut the signal swing by 5 %, which costs about 0.4 dB at the top gain code.

That leaves about 0.1 V between the two limits at both cold corners, but not in the same
place, because RP's signal swing does not scale with the sheet resistance while the drops do.
With an rppd drop alone, a K that met Vce at ss_cold (1.448 V) let Vbc reach +0.017 V at
ff_hot, −20 °C, 3.6 V (stress, extracted core). K placed 35 mV higher (scratch copies) left
17 mV of Vce margin at ss_cold and 12 mV of Vbc margin at ff_hot. Part of K's drop is now
rhigh, whose ±25 % spread and −2300 ppm/K lift K at the fast and hot corners. The stress bench
then reads as below (extracted core, each corner at 3.0 and 3.6 V and at −20 and 85 °C,
highest of the four points).

| corner | highest Vce | where | highest follower Vbc | where |
|---|---|---|---|---|
| tt | 1.462 V | Q7N, −20 °C, 3.0 V | −0.052 V | Q7P, −20 °C, 3.6 V |
| ss_cold | 1.465 V | Q7N, −20 °C, 3.0 V | −0.060 V | Q3 at 85 °C and Q7P at −20 °C, both 3.6 V |
| ff_hot | 1.446 V | Q7N, −20 °C, 3.0 V | −0.042 V | Q7P, −20 °C, 3.0 V |

Vce stays above the 1.4 V aimed at. A lower figure needs a narrower RP window, that is less
gain range or less offset range, or a lower Vbe for Q7.

The rows that the change could move were run again at tt only (extracted core, signoff sim,
without mismatch samples). Settling is the one that moved.

| row | limit | before | after |
|---|---|---|---|
| held error, function | ≤ 0.5 % | 0.186 % (CI) | 0.182 % |
| switch order gap | ≥ 0 ps | 9.5 ps (CI) | 9.45 ps |
| dip of H | ≤ 100 mV | 67 mV (CI) | 67.4 mV |
| power | ≤ 100 mW | 88.1 mW (CI) | 88.09 mW |
| supply rejection | ≥ 40 dB | 44.8 dB (CI) | 47.4 dB |
| settling, 300 ps into hold | ≤ 0.1 % | −0.033 % | +0.060 % |
| gain at code 0 | ≤ −1 dB | −1.91 dB (CI) | −2.34 dB |
| gain at code 255 | ≥ +1 dB | +1.92 dB (CI) | +1.50 dB |
| largest gain step | ≤ 0.1 dB | 0.072 dB (CI) | 0.072 dB |
| smallest gain step | ≥ 0 dB | 0.0092 dB (CI) | 0.0092 dB |

The settling figure before the change comes from the same bench on the previous netlist
(signoff sim, tt). The sixteen Q7 units cause the change. With four units a side and
everything else kept the bench reads 0.035 %, with eight 0.037 %, and with the bypass cut to
2.7 pF it still reads 0.060 % (scratch copies, tt). The self-heating tail that the bench fits
also moves, from 2.58 % to 2.30 %. Eight units are not enough for the stress row, as above.
The stress bench was not run with mismatch samples, and the rows in the second table were not
run at ss_cold or ff_hot.

**Q3 exceeded 1.5 V Vce at the low end of the input common mode, and at its centre with the
input's peak just after a hold edge.** The stress bench at both ends of the range (stress_cm,
peaks 40 ps after hold edges) read 1.599 V on Q3 at ff, 3.6 V, −20 °C and 0.75 V below VCC,
and 1.514 V there at the nominal 0.6 V, which the 600 MHz stress deck's phases had missed (a
scratch copy of its extracted run printing Q3 alone). Q3's collector sat one cascode Vbe below
a fixed line, so its Vce followed H over the whole 0.6 V span of inputs, and the centre already
used both margins: 1.44 V of Vce at the bottom and −0.045 V of Vbc at the top. A lower line only
traded one for the other. The cascode's base line now has a second feed, from o1 through two
diodes and 1.7 kΩ, beside its 100 µA sink, with RQ at 1 kΩ, so c3 follows o1 by about a third.
Scratch copies of the extracted runs read Q3's worst Vce as 1.465 V (ff, 3.6 V, −20 °C, 0.75 V
below VCC) and its worst Vbc as −0.006 V (ss, 3.6 V, −20 °C, 0.45 V). The feed current moves
with the signal by about 40 µA per side. With the feed the held gain fell by about 0.13 dB (see
Gain cell and DACs), and SFDR at 283 MHz read 59.7, 59.8 and 57.7 dB at tt, ss_cold and ff_hot
(CI run of 79128dd, R_E at 836 Ω) against 60.1, 59.8 and 58.5 dB before (CI run of 1daf4c6).

Three layouts of the feed were tried against the settling miss (signoff sim at tt, ss_cold and
ff_hot, front end extracted, against 0.161, 0.305 and 0.125 % before):

| layout | settling tt | ss_cold | ff_hot |
|---|---|---|---|
| sink removed, feed (3.7 kΩ) at the end of the hold-buffer row | 0.193 % | 0.353 % | 0.140 % |
| the same with the feed in the stage-2 sink row | 0.806 % | | |
| sink kept in its row, feed (1.7 kΩ) at the end of the hold-buffer row | 0.167 % | 0.327 % | 0.110 % |

The first moved every row above the sink row by one channel track. The same layout with the old
circuit (sink back, feed removed, scratch netlist) read 0.208 % at tt, so the track and not the
feed cost the settling there. The last layout keeps the old rows and is the one taken.

## Supply rejection

**Offset DAC current moved with VCC.** The offset DAC's full-scale current moved 12.9 %/V with
VCC at 100 MHz (block AC run, tt), which put the ripple on the output pair's collectors whenever
the offset code was away from mid. Ripple entered IREF through the bias block's PMOS output
junction and through the Cgd of the DAC's output cascodes, whose drains follow VCC, and the
master diodes passed it to every unit's gate. An RC of about 2 MHz (60 kohm rppd and 2 pF)
now sits between the masters and each gate line. The current moves 0.91 %/V at tt, 0.26 %/V at
ss 3.0 V −20 °C and 1.19 %/V at ff 3.6 V 85 °C, and the DC transfer is unchanged.

## Drawn core

This section is the record of the first drawn core. The core has since been redrawn as a mirrored
half inside the drawn front end (next section).

The first core was drawn by layout/th_core.py in six rows mirrored about the axis: sinks, sinks,
sampler HBTs, PMOS and resistors, hold-buffer HBTs, capacitors. Each pin rises on Metal4 to a
track in the channel above its row, and split nets join through Metal4 spines beside the axis.
The hold capacitors form one 2 x 4 common-centroid array on a grounded Metal5 sheet inside a
ring of dummies. The clock lines and the held nodes run between grounded shield tracks, and A
and B never share a channel with H, so the extracted coupling from A or B to H is zero.

**DRC errors in the capacitor array.** The holes in the ground sheet were snapped to whole
microns, because a box was converted to database units with the wrong scale. Boxes are now
converted explicitly.

**LVS refused the schematic.** The wire-load capacitors are ideal elements. The drawn blocks
(th_core, sampler, hold buffer) lost them, since the extraction now gives the real wiring.

**Extracted bandwidth 4.99 GHz against 8.0 GHz on the schematic.** Spines at the far edges
dragged every split net across the whole width. Corridors beside the axis gave 5.46 GHz. Without
any wiring capacitance the schematic figure returns, and b and H cost about 0.6 GHz each.

**The layout fault's build crashed instead of reaching LVS.** The patched script ran out of
free spine places beside the axis once the hold buffer's cascode added the net q. The axis gap
is now 27 um, which adds two places a side and keeps one spare.

**Settling at ss_cold on the extracted core.** The settling row reads 0.261 % of the step at
ss_cold with the core extracted, against 0.069 % on the schematic, while tt and ff_hot stay at
0.033 and 0.040 %. The core's own output already reads 0.144 % there, so the extracted wiring on
b and H slows acquisition at the cold corner. It stands in the pending list.

**Stress probes on the extracted core.** The stress bench probed every HBT by its schematic
nets, and on the extracted core the inner nets of th_core (v(xdut.xcore.xsp.b) and the like)
were not found, so the stress runs gave no figure in the sign-off. The extraction is flat and
names a net x1/n as x1_n. scripts/hbt_probes.py now reads which cells have a layout in the
sign-off configuration and writes their children's nets by those names (xdut.xcore.xsp_b), so
the bench runs on the extracted core only. `make crossings` swaps in the extracted core too.

**The clamp fault caught nothing.** With the clamp diode's emitter on A instead of B, the
schematic core's function transient stopped and feedthrough moved from −82.8 to −70.2 dB,
inside its limit. On the extracted core the function bench runs through with it, and H dips 291 to 460 mV at the
track edge against the hold_dip row's 100 mV (signoff sim of the function bench at each corner,
on a copy with the patch applied). The fault is aimed at that row.

**CI time of the clocked benches.** The last CI run took 495 CPU-minutes against the 200 aimed.
Past about 10 ps the transient's own error control sets the step, so the step limit of the
function, feedthrough, supply-rejection, recovery and settling benches went from 5 to 10 ps.
A 9 ns run of the power bench took 100, 64 and 56 CPU-seconds at 5, 10 and 20 ps. At tt, on the
extracted core, the figures at 10 ps against the CI run at 5 ps are: held error 0.1858 against
0.186 %, switch gap 9.47 against 9.5 ps, H dip 64 against 67 mV, feedthrough −69.52 against
−69.4 dB, supply rejection 45.06 against 44.8 dB, recovery 0.111 against 0.11 %, settling 0.030
against 0.033 %, thermal tail 2.55 % and 11.17 ns against 2.56 % and 11.2 ns.
The stress bench keeps its 5 ps step limit, since at 10 ps its peaks read 6 mV low (1.731
against 1.737 V at tt, 3.0 V, −20 °C), but runs at reltol = 3e-4: 1.7369 against 1.7370 V
and 0.5143 against 0.5147 V of Vbc, in 203 against 280 CPU-seconds. A 13 ns stress run with the
parked hold moved earlier read 1.602 V, so the 20 ns run stays. The SFDR bench took 10.8
CPU-minutes at tt with its step limit at 20 ps (63.06 dB, 63.2 dB in CI at 10 ps) and about as
long at reltol = 3e-4 (tt, 3.0 V, −20 °C), so it stays as it was.

**The stress run now takes 12.1 ns, and reads higher.** We found where each extreme falls in
the 20 ns run by saving the probed nodes in scratch copies. The highest Vce, and Q7's Vbc at
−20 °C, come from Q7 at the top codes when a positive input peak passes late in a track phase.
The lowest Vce is the clamp diode's (VCL − B) at the end of track, when a negative peak arrives
late in the track phase. The highest Vbc and the followers' Vbc at 85 °C come at the end of the
parked hold. Against the clock the input's peaks move by 32 ps a cycle, so the sine's phase
alone decides where they land, and in the 20 ns run the top-code peak fell only 135 ps into
track. The sine now starts 867 ps late, so that a positive peak passes 200 ps into track at
4.6 ns at the top codes, a negative one at the end of track at 7.1 ns, and a positive one 65 ps
ahead of the hold edge at 8 ns, whose sample stays parked from 8.05 to 11.4 ns. The clock runs
from 0 ns and the codes step at 5.8 ns, while a negative sample is held: a step at 4.9 ns,
with a positive peak held, lifted Q7p's Vbc to −11.5 mV at ss_cold, −20 °C and 3.6 V. The
HBTs' self-heating (about 4.9 ns a unit) keeps the clamp diode's lowest Vce creeping for several
nanoseconds once the clock runs, so the park comes as late as the run allows; with the park at
7.65 ns the lowest Vce read about 1 mV short.

Against the 20 ns run at all 12 points of the stress row, the highest Vce reads 9.9 to 13.5 mV
higher (1.4781 V at ss_cold, −20 °C, 3.0 V, against 1.4646 V), the followers' highest Vbc up
to 12.3 mV higher (−0.036 V at worst, ff_hot, −20 °C, 3.0 V), the highest Vbc within 0.8 mV
and the lowest Vce at most 0.94 mV short (signoff sim of the stress bench at every point, core
extracted, against a `.ci/run` of 1a472c2). A sweep of the sine's delay at ss_cold, −20 °C,
3.0 V put the top-code peak 100, 200, 300, 350 and 390 ps into track and read 1.4519,
1.4781, 1.4798, 1.4784 and 1.4716 V, so the run's highest Vce lies within 2 mV of the worst
phase; the lowest Vce and the highest Vbc move by up to 1.7 mV the other way over the same
sweep. One run at tt, 3.0 V, −20 °C took 53.0 CPU-seconds against 92.3 for the 20 ns run.

**CI's CPU time depends on who else uses the machine.** The run of f90d62c took 305
CPU-minutes and 53 minutes. A `.ci/run` of 1a472c2, whose circuits and benches are the same,
took 165 CPU-minutes and 26 minutes in a fresh clone on the otherwise idle machine, with the
offset bench at 47 minutes of runs against 91. Twelve copies of one offset deck started at once
on the 8 cores took 45 CPU-seconds each against 33 for the deck alone, so a shared machine costs
CPU time as well as wall time, and the f90d62c figures most likely come from one. CI now prints
the load average before and after its run. The wall-time table stays, since a run's CPU time
can't be read from outside signoff.

**Settling on the extracted core is a balance of three errors.** We split the first held sample
after a step in scratch copies of the settling deck (ss_cold, self-heating off), zeroing groups
of extracted capacitances. The held nodes themselves fall about 0.16 % of the step short of their
settled value (H differential in the settling bench, extracted core: +0.16 % at ss_cold, +0.17 %
at tt). Zeroing every coupling of c2 removes it. c2 dips while Q2 recharges Ch and is still
about 18 mV off at the next read, but shielding e2 from c2 (9 fF down to 4 fF) left the error as
it was, so the path is not found yet. The hold buffer adds an error of the other sign. Each step
of O kicks pg through the Cgd of MF, QF restores pg with base current drawn from pm, and the
feed master answers only through the gm of MM, so with the drawn wiring on pm and pmg the feed
current is still about 1 mV of gate voltage off at the next read. A 1 pF bypass from pmg to VCC
removes it. The gain cell adds a third part that grows as the core's output arrives later. At
ss_cold the extracted core's output crosses 90 % of the step about 65 ps after the schematic's,
mostly through the wiring of B, e2, H, o1 and O. With the first layout the three nearly cancel
at tt and ff_hot, but not at ss_cold.

**Attempts at the ss_cold settling, all taken back.** Each row is the settling bench on the
extracted core; the last column is the core's own output at ss_cold.

| change to the first layout | ss_cold | tt | ff_hot | core, ss_cold |
|---|---|---|---|---|
| none (CI run of 382491c) | 0.261 % | 0.033 % | 0.040 % | 0.144 % |
| 1 pF bypass on pmg, e2 between grounded shields | 0.107 % | not run | not run | 0.147 % |
| the same, plus D1, DC, DK, Rg, the LU2 diodes, RU and MF next to the matched units and a free place beside the spines of b, e2, o1 and O | 0.079 % | 0.180 % | 0.201 % | 0.147 % |
| the same layout without the bypass | 0.108 % | 0.139 % | not run | 0.048 % |

The third row cut the wiring of O from 37 to 26 fF, o1 from 117 to 112 fF, b from 79 to 73 fF
and H from 69 to 64 fF. It raised the core's bandwidth to 4.74, 4.39 and 4.97 GHz (tt, ss_cold,
ff_hot, th_core sign-off) and the whole circuit's to 5.26 GHz at tt and 4.74 GHz at ss_cold
(bandwidth bench), kept feedthrough at −68.8 dB at tt and −66.3 dB at ss_cold, and left the function
row at 0.234 % at tt and 0.240 % at ss_cold, with a hold dip of 55 and 33 mV. Grounded shields along
pl, pm, pmg, q and pg were tried in a scratch run only. They cut the coupling from the
neighbouring lines but added ground capacitance to the feed master, which then recovered more
slowly, and the core's first-sample error grew from 0.18 to 0.32 %. The held nodes' own 0.16 %
has to be found and removed first. Until then any layout change moves the balance at one
corner or another.

**Offset trim at the edge of its window.** With one code taken from the 512-to-768 chord after
the clocked pass, tt seed 5 moved 68 codes and landed at −0.94 mV, and ss_cold seed 12 at
+0.97 mV (CI run of 9a7d6b2), because a mismatched DAC's steps bend away from the chord. The
bench now walks the code in by up to three operating points, each read as held by adding the
pedestal. Scratch copies of those two decks trim to +0.04 and −0.10 mV. The same CI run lost
ss_cold seed 11 to a stall in gmin stepping at its very first analysis. An operating point at
the start codes first converged, but the DC sweep after it stayed in gmin stepping for over 10
minutes, optran from a 100 ns supply ramp stopped with timestep too small, and the default
solver options stalled too (scratch copies of seed 11's deck). The row stands in the pending list.

## Drawn front end

th_front is one drawn leaf: the core's cell, both input buffers above it and the clock driver
below it on the axis (layout/th_front.py). layout/devices.py holds the kit devices and the row
placer that both scripts use. The core's P half is drawn once and mirrored, so every N net is
the exact image of its P twin. Shared nets run on spines beside the axis, the four clock lines
rise on the axis into the core's clock channel, and the A wires come down the outer edges to the
input diodes' row. Figures in this section come from `signoff sim` at tt on the extracted front
end, run in scratch clones of each step, unless stated.

**Each side's hold units in their own block.** The first drawn core had one 2 x 4 common-centroid
array across the axis. A common centroid across the axis needs HP and HN to cross, and that
crossing is the one place where the two nets can't be mirror images. Each side now has its four
units in a 2 x 2 block in a ring of dummies, strapped on TopMetal1 above the grounded Metal5
sheet, with one via down beside Rg and Q3. The two blocks' centroids are 60 um apart, so a
capacitance gradient across the core now appears as a gain difference between the halves,
which the offset and gain trim does not see. The P/N capacitances of every net extract equal to
the printed digit (`make extract`), and the zero-input pedestal at the read instant fell from
15.3 mV to 0.057 mV. H carries 17 fF of wiring against 69 fF.

**A mirrored npn13G2 in the flat extraction.** Our first mirrored half failed LVS with the stage-1
and stage-2 tails shorted to ground. The cause was not the mirror but a riser: the hold array's
ground riser, dropping to the channel below it, overlapped the riser of a Q3 emitter. Rows whose
pins drop to the channel below now slide outwards until no riser of a different net comes within
0.75 um of one below it. The mirror keeps every kit HBT upright anyway, since the cell is
symmetric and rotated HBTs have been reported to extract with le and we exchanged.

**SFDR at 45/32 fs on the first front end: 41.3 dB.** The drawn front end at 1.7578 GHz read 41.3
dB (HD3), with 35.5 dB when only two start-up holds were skipped, so sfdr_hf skips ten. Removing
groups of extracted capacitors from the front end's netlist, one group at a time, read:

| wiring removed | SFDR |
|---|---|
| none | 41.3 dB |
| all of it | 62.9 dB |
| the clock lines and the clock driver's nets | 47.2 dB |
| H, B and e2 | 43.6 dB |
| A | 42.8 dB |
| the hold buffers' nets and OP/ON | 42.0 dB |
| the sampler's other nets (c2, x, y, z, pl, et, eh) | 48.6 dB |
| of those, y and z only | 46.7 dB |
| of those, et and eh only | 42.4 dB |
| vcl, vg, vk and NB | 43.3 dB |

The hold edge sets it. In the first tens of picoseconds of hold, stage 1 is off and B has not
fallen, so Q2 still charges Ch with no tail under it, and the charge follows the input's slope.
Anything that delays B's fall costs linearity: the wiring of y and z (the pull-down and release
collectors, 59 and 61 fF), the clock lines' loads, and B's own. The fixes, in the order taken:

| step | SFDR | note |
|---|---|---|
| short tail sinks (w = 23 um, l = 0.5 um) in the sampler, as in the input buffer | 41.6 dB | no change on the drawn front end |
| tracks ordered so that quiet nets lie between x, y and z | 41.9 dB | the y to x coupling fell from 23 to 9 fF |
| QP, QR, MKy and MKz beside the axis, next to MG and MGR | 46.4 dB | y 24 fF, z 39 fF |
| clock-line sinks 0.75 mA through 540 ohm (were 0.4 mA through 1 kohm) | 47.6 dB | +3.3 mW |
| stage-2 tail 2.25 mA in nine sinks, QP and QR two units each | 50.6 dB | +5 mW |
| Rcl 160 ohm | 50.9 dB | see below |
| CLKTN capacitor 230 fF | 50.9 dB | see below |
| OP leaves on a spine beside the axis | 51.3 dB | see below |
| speed-up capacitors 400 fF in the clock driver | 53.3 dB | see below |
| c2 between B and e2, CLKTN capacitor 300 fF | 52.1 dB | see below |

An ideal 0.75 mA added to each stage-2 tail before the resize read 51.0 dB, and removing the clock
lines' wiring after the clock change read 55.9 dB, so the clock driver's own layout is the next
place to look.

**H dipped 235 mV at the track edge with the larger pull-down.** The pull-down current flows through
the clamp diode from vcl in hold, so vcl and B sat lower, and at the track edge stage 1 drew
from H before B had risen. Rcl at 160 ohm puts vcl back at 0.4 V below VCC in hold and 0.72 V in
track (113 mV). The faster clock sinks had also shortened the time that the CLKTN capacitor holds
stage 1 off at the track edge (77 to 43 ps), and 230 fF in place of 130 fF restores it (52 mV).

**The held error read 0.87 % at tt, and Q3's Vce 1.507 V.** On the extracted front end the first two
held samples after the clock started from its parked state were off by up to 5 mV (0.14 % with
four start-up holds skipped instead of two), and in the stress run H dipped 300 mV at the very
first track edge, which took Q3's Vce to 1.507 V at ff_hot, −20 °C and 3.6 V (CI run of 187ef26).
Both come from the clock driver's level-shift nodes. Each follower's base carries about 75 fF
once drawn (50 fF of it wiring, against a 2 fF estimate), so the 200 fF speed-up capacitor
passed only about 73 % of each clock step at once, and the levels crept for about 2 ns after the
clock started. The speed-up capacitors are now 400 fF. The stress point then reads 1.491 V, the
held error 0.214 % with two holds skipped as before, and SFDR at 45/32 fs rises to 53.3 dB.

**Hold feedthrough −39 dB.** The first output exit ran down the outer edge beside the A wire, and
the extraction coupled 2.65 fF from A to OP. The model's core run found it (−49.2 dB there, −61.4
dB with those two capacitors removed). OP now leaves on its own spine beside the axis, and the
feedthrough bench reads −73.1 dB at tt, −73.3 dB at ss_cold and −75.5 dB at ff_hot, with the held
output moving 1.2, 1.9 and 0.7 mV from 300 to 390 ps into hold.

**The gain trim range fell short at ss_cold: +0.96 dB at code 255 against +1 dB.** Across the
first front ends the held gain fell 0.33 to 0.38 dB below the track gain more than with the first
drawn core (held against track −0.71 dB at tt, CI run of 9b34306, against −0.33 dB). B and e2
ran side by side, on neighbouring spines and tracks, and coupled 13.8 fF. Q2 keeps that coupling
bootstrapped in track, but at the hold edge B falls from a level that follows the input to the
fixed clamp level, and the coupling puts a share of that fall, proportional to the input, onto
e2 and H. A quiet net (c2, bypassed by 1 pF) now runs between them, in the corridor and in every
channel. The coupling is 2.4 fF, held against track reads −0.46 dB at ss_cold, and the code-255
gain +1.18 dB (trim bench, ss_cold). SFDR at 45/32 fs gives back 1.3 dB of the bootstrap (52.1 dB).

**H dipped 106 mV at ff_hot.** With the faster clock edges the release gap at ff_hot was 48 ps. A
300 fF CLKTN capacitor (was 230 fF) brings the dip to 68 mV at ff_hot (function bench).

**Wiring of B and e2 above the 25 fF aimed at.** H carries 17 fF, B 46 fF and e2 31 fF (`make
extract`). B carries the metal inside D1, DC and the two Q2 units, and both carry the quiet track
that separates them.

## Model

The model bench (scripts/model_bench.py) takes the model's parameters from block decks in
benches/model and compares its held gain at every code with the trim bench's build. Figures
below are its gain_error_db at tt unless stated (signoff sim, th_core extracted).

**The gain cell stalled when driven from ideal sources.** A deck with the gain cell's inputs on
two behavioural sources at the core's output level never reached an operating point: every
point stalled in gmin stepping on the V-to-I pair (timestep too small), with or without the
bench's solver options, for 5.5 CPU-minutes. Driven by the input buffer and the core, as in the
circuit, each point converges in a few seconds, so the gain cell's law is measured in that
chain, at the gain cell's own ports.

**Offset currents were guessed.** With 125 µA on each offset input (a guess) against the
64 µA that the offset DAC gives at code 512, the track gain from the blocks missed the whole
circuit's by −0.016 dB at code 0 and −0.022 dB at code 255. With the DAC run's own currents
the misses are 0.002 and 0.003 dB, so every deck now takes its DAC currents from the DAC run.

**Held ratio on bench currents.** Read 285 ps into hold at the chip side, the held-to-track
ratio was −0.376 dB with bench currents into the gain cell, −0.352 dB with the two DACs in
their place and −0.339 dB with the top cell's 10 fF loads between blocks added as well (scratch
copy, mid code), against −0.333 dB at code 0 and −0.346 dB at code 255 in the trim bench's
clocked runs. The gain cell's output is still on a slope of about 1.4 % per 100 ps there, so
its load decides the figure. The core deck now has the DACs, the wire loads, and runs at codes
0 and 255, and reads −0.334 and −0.346 dB.

**The DACs ran at guessed load levels.** The DAC deck first held its outputs at levels from
the design, which at ss_cold were 0.12 V above the gain cell's own (0.16 V at ff_hot). The DC
currents moved by only 0.04 % when the levels were put right (scratch copy, ss_cold), but the
offset DAC's coupling from VCC at 100 MHz moved from 0.29 to 0.40 %/V (model bench, ss_cold). The DAC deck now
runs a second time at the levels that the gain cell reported, and the model takes its DAC terms
from that run.

**The gain cell's law bent.** With a constant a, k/G against k is not a straight line on the
transistors: the five tail currents of codes 0, 64, 128, 192 and 255 sit up to 0.013 dB off the
fitted law at tt, in a bow. Letting a move linearly with the tail current (CELL_A_PER_K) leaves
0.0007 dB at tt, 0.0009 dB at ss_cold and 0.0005 dB at ff_hot. The fitted a itself comes out
near zero at the nominal tail (0.011 at tt), well below the 0.3 to 0.45 that the emitter
resistance alone gives, so something else in the cell grows with the tail as well. We have not
found what.

**Attempts at the model's gain error.** Each row is the model bench's gain_error_db (the worse
of Icarus and Verilator, which agree to the last digit).

| change | tt | ss_cold | ff_hot |
|---|---|---|---|
| first cut: held ratio at code 128 from the core with the DACs, constant a, coarse unit from codes 0 and 240 | 0.0352 dB, code 115 | not run | not run |
| the top cell's wire loads in the core deck, held ratio at codes 0 and 255 | 0.0226 dB, code 131 | not run | not run |
| the same runs, a moving with the tail (offline, on the runs above) | 0.0100 dB | not run | not run |
| the same runs, coarse unit by a straight-line fit over codes 0, 64, 128, 192 and 240 (offline) | 0.0067 dB | not run | not run |
| both, as the bench now runs them | 0.0067 dB, code 131 | 0.0056 dB, code 30 | not run |
| the DACs run again at the gain cell's own levels | 0.0068 dB, code 131 | 0.0027 dB, code 30 | 0.0145 dB, code 131 |

What is left at tt is a bow of about −0.006 dB at mid codes against +0.003 dB at the ends.

**A behavioural clock changed the core.** Picking one of two clock waveforms with a behavioural
source cut the core's AC bandwidth from 3.77 to 3.66 GHz and moved the held ratio to −0.41 dB,
with the same DC levels and edges. The clock is a plain PWL source again, its edges moved by
alterparam between the two kinds of run.

**Verilator wrapped a large parameter.** A parameter list written as `.TRACK_BW_HZ(4070980000)`
was read by Verilator as a 32-bit integer, wrapped negative, and the model's track pole
diverged (held gain near 1e249 at code 255), while Icarus read it right. Every value is now
written with an exponent.

**$isunknown in Icarus.** `$isunknown({clkp, clkn, gain, ofs})` inside the model's loop read 1
at two instants where every bit was known (Icarus 13), which made the outputs NaN. A reduction
XOR compared with x does the same check and reads right. The case was not reduced further.

**The model bench moved to the drawn front end.** With th_front drawn, the input buffer, clock
driver and core are one extracted cell, so the front and core decks now instantiate th_front.
The core deck drives INP and INN through 50 Ω from the trim bench's levels (±50 mV per side,
and a 0.6 Vppd sine for feedthrough) and reads the core's input at the inner nets ap and an, so
every parameter keeps its definition. The 10 fF wire loads that the deck put on ap, an and the
four clock nets are gone, since the extraction now holds those wires. The core deck's clock
also moved 0.8 ns earlier, onto the trim bench's edges (hold at 0.2 ns, track at 0.6 ns, hold
at 1.0 ns, read at 1.3 ns), so the held ratio is read where the trim bench reads its held gain.

The first column below is the old decks with the three blocks as schematics, and the second is
the new decks on the schematic of th_front, which separates the change of drive and clock from
that of the layout (signoff sim, model, tt). The old decks could only run with scratch
`[[cell]]` entries for the three blocks, because signoff/cirtrak.toml no longer lists them.

| figure | old decks, schematic | new decks, schematic | new decks, th_front extracted |
|---|---|---|---|
| gain_error_db, worst code | 0.0062, code 131 | 0.0069, code 147 | 0.0071, code 147 |
| held ratio at codes 0 and 255 | −0.377, −0.390 dB | −0.377, −0.392 dB | −0.302, −0.326 dB |
| TRACK_BW_HZ | 4.92 GHz | 4.93 GHz | 2.95 GHz |
| feedthrough at 600 MHz, core alone | −93.5 dB | −93.5 dB | −49.2 dB |
| DROOP_PER_S | 0.98 /µs | 1.06 /µs | 11.8 /µs |
| DROOP_V_PER_S | −0.032 V/s | −0.030 V/s | 0.89 V/s |
| CPU time of the bench | 2.6 min | 2.5 min | 3.5 and 4.0 min (two runs) |

The DAC terms, FRONT_GAIN, OFFSET_OHM and CELL_GAIN agree to five digits in all three, and
CELL_A moves from 0.01081 to 0.01084 on the extraction. The drive and clock change moves the
held ratios by at most 0.0012 dB, the track pole by 0.1 %, the feedthrough by 0.06 dB and the
droop rate by 7 %, and the layout accounts for the rest. On the extraction the track pole from
ap and an to OP and ON sits at 2.95 GHz, and from the pins to OP and ON at 2.91 GHz (scratch AC
run of the core deck, tt), while the whole circuit's bandwidth bench reads 3.99 GHz at the gain
cell's output (signoff sim, bandwidth, tt).

At ss_cold the extracted front end gives a gain error of 0.0050 dB at code 163, a track pole of
2.75 GHz, a feedthrough of −44.2 dB and held ratios of −0.337 and −0.351 dB, against 0.0043 dB
at code 30, 4.48 GHz, −88.5 dB and −0.395 and −0.406 dB from the old decks on schematics
(signoff sim, model, ss_cold). The first ss_cold run failed in the model testbench, not in the
model. The slower pole left about 1e-7 V of the last held level in the reading at offset code
512, and the offset symmetry check (1e-6 of the step) failed, so the testbench now lets four
periods pass before that reading.

The feedthrough comes mostly from the wiring. The extracted netlist couples ap to OP and an to
ON with 2.65 fF each, and with those two capacitors taken out of a scratch copy of the core
deck the core's feedthrough falls from −49.2 to −61.4 dB (tt). Taking out the 3.5 fF from ap to
the sampler's nodes B, X and C2 instead leaves −49.8 dB. The whole circuit's feedthrough bench
reads −39.1 dB on the same layout against its limit of −55 dB (signoff sim, feedthrough, tt).

## Datasheet runs

**Feedthrough twin runs stop above 1 GHz at full scale.** Run at 0.6 Vppd with only the input
frequency changed, the feedthrough bench's method refused 1100, 1600 and 2050 MHz: the live and
frozen runs' held samples were 0.019, 0.014 and 0.012 % of full scale apart at the freeze,
against the 0.01 % it allows (tt, extracted core). The two runs already differ in track, before
the freeze. The frozen run's input returns to the sine at every track edge with a step of up to
0.6 V × sin(π f × 285 ps), nearly full scale above 1 GHz, and the track settling error of that
step (0.058 % of a full-scale step at tt, settling bench) is still in the next held sample. The
datasheet curve adds a 0.15 Vppd series, whose steps are four times smaller. It passes the same
check from 100 to 2050 MHz (at most 0.005 % apart) and reads within 0.7 dB of 0.6 Vppd where
both pass (doc/plots/figures.md).

**The reference follower's pull-down is fed 0.2 V below the stage-2 clock.** Q2's base must fall
more than a Vbe below the input in hold, to about 1.0 V at ss_cold and 1.5 V at ff_hot, while
CLKHN sits at 1.43 and 2.21 V there. Driven from CLKHN directly (with a guard like Cirtrak's),
the pull-down HBT ran at a Vbc of 0.72 V at ff_hot and the transient stopped with a timestep too
small on it. Without the guard and with both pull-down bases shifted down by 2 kΩ at 100 µA
(400 fF speed-up capacitors), both corners run, and Q2's Vbe stays below −0.12 V in hold
(scripts/sef_vbe.py). D1 carries 2 mA in the reference, since the 1.5 mA hold current is drawn
through it.

**The reference follower fails the bench's held-sample match.** Its two runs hold samples up to
0.105 % of full scale apart (schematic, tt, 2 GHz at 0.15 Vppd is 0.085 %), since its held node
moves with the input at about −33 dB in hold and track does not erase the difference before the
next freeze. `make compare` also reads those points with a 0.2 % match. At 300 MHz the refused
0.6 Vppd run and the passing 0.15 Vppd run both read −32.7 dB.

**A `.save` list leaves `.noise` without data.** The core_bandwidth bench's `.save v(op) v(on)
v(ap) v(an)` made ngspice print "no data saved for Noise analysis; analysis not run", and the
control block carried on without a figure. The derived noise decks drop the bench's `.save`
lines.

**`.probe` skips nested instances.** `.probe i(X1:3)` gives the current into a pin of a top-level
instance, but `.probe i(xt.x1:3)` is dropped without a warning. The power-by-block run therefore
rewrites the cirtrak top cell with a 0 V source in each block's VCC and VDDD connection.

## Planted faults

**The gain-mirror fault fails the monotonic row, not the step row.** With the fine mirrors made
1:1, every fine cell adds twice its current, so the fine section's full scale is one and a half
coarse units. The fine steps stay small and the carries step down instead. On a patched copy the
trim bench read a largest step of 0.035 dB (0.1 dB allowed) and a smallest of −0.160 dB at code
15 (signoff sim, trim, tt, core extracted), so the fault is aimed at gain_trim_monotonic, the
row that it fails. The model bench on the same copy read a fine mirror ratio of 1.019 against
0.516 and a fine step of 0.0245 dB against 0.0126 dB, and its gain error stayed at 0.0072 dB,
because the model takes its DAC terms from the faulty DAC.

## Offset bench

**One seed stalled in gmin stepping.** ss_cold seed 11 stayed in ngspice's dynamic gmin
stepping at its first DC sweep for more than the bench's 12 minutes, with the bench's solver
options and with the defaults, and more Newton iterations, a larger gmin factor or a smaller
gmin did not help (scratch copies of its deck, 5-minute limit each). A 1e12 Ω shunt from every
node to ground (`rshunt`) got that sweep through in 22 s and the whole deck in 2.6 minutes,
trimming to +0.12 mV. The shunt moved a tt seed's trimmed offset by 5 nV. With it all 48 seeds
trim (signoff sim of the offset bench, core extracted).

**Two of the offset bench's eight fresh operating points went.** Each fresh operating point
costs 400 to 900 Newton iterations of gmin stepping, and a seed took eight: three for the gain
search, two for the slope's code sweep, one for the clocked pass and two for the walk-in. The
gain search now takes codes 0 and 128 and puts the unity code on the line between them. The
parabola through 0, 128 and 255 chose the same code or one code lower on all 48 draws (unity
lies between codes 105 and 131). The slope now comes from one operating point at offset code
768 and gain code 128, against the zero-input output of the gain search's second sweep, so its
first point is not solved again. It reads within 1.5 % of the slope at the unity code, which
only sets the first guess, and the walk-in lands on the same final code as before or on its
neighbour. Over the 48 draws the trimmed offset lies within −0.105 to +0.126 mV at tt, −0.144
to +0.135 mV at ss_cold and −0.111 to +0.104 mV at ff_hot (−0.118 to +0.140, −0.162 to
+0.140 and −0.110 to +0.112 mV before), the pedestal moved by at most 0.1 mV and the
untrimmed offset by at most 0.7 mV (signoff sim of the offset bench at each corner, core
extracted, against a `.ci/run` of 1a472c2 in a fresh clone). The old and new decks
of one draw, run side by side, took 40.0 and 33.5 CPU-seconds at tt, 54.1 and 46.1 at ss_cold
and 52.3 and 43.0 at ff_hot.

A version that took the clocked pass at code 512 and walked in from there saved a little more,
but its pedestal, read 300 codes away from the final code, differed from the old one by up to
0.24 mV, so we kept the pass near the final code.

**A deck can't tell a mismatch draw from its nominal run.** We tried skipping the trim bench's
clocked runs under mismatch, where only the steps are judged, by testing for the `seed` option
in the deck. signoff writes `.option seed=1` into the nominal runs as well, so the nominal run
skipped them too and printed no gain at the end codes. The trim bench stays as it was.

**One ff_hot draw failed its first operating point.** In the CI run of 094e422 (R_E at 849 Ω,
the hold buffer's cascode feed in place) ff_hot seed 9 of the offset bench failed gmin stepping,
source stepping and the transient ramp at its first sweep, after 273 s, and gave no figure. A
copy of that run with 100 iterations a gmin step from the start trimmed it. A retry with 100
iterations after the failure, in the same run, failed again, and one after `reset` trimmed it to
+0.019 mV (scratch copies of the CI run's deck). The deck now retries that way. With R_E at
836 Ω the same draw converges at the first try.
