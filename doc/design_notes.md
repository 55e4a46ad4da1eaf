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

**Open: the hold-to-track dip remains.** B rises at 0.5 mA into about 80 fF, which takes about
100 ps, while the threshold offsets give stage 2 only about 16 ps of lead. H still dips about
0.33 V at every hold-to-track edge (th_core_tt at all three corners). The switching transistors
stay inside their Vce and Vbc limits at tt, but the dip costs settling time.

**Open: feedthrough.** The clocked feedthrough from A to H read −48 dB at tt (core_feedthrough).
Fitting the per-hold changes of H separates a part that follows the input at −60.7 dB, which
should be near −95 dB on paper and points at B not being held at low impedance through the hold,
and a droop that depends on the held level, about 0.27 % per 200 ps. The cause of neither is
found yet.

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

**ngspice heap corruption.** A control loop that wrote `let v[i] = …` after each operating point
crashed ngspice on the third or fourth point. Benches keep loop values in `set` variables.

**Code sweeps needed gmin stepping at every point.** The DAC switches change state completely
from one code to the next, and Newton's method does not converge from the previous solution, so
every code costs a full operating point (about 3 s for the whole circuit). The trim bench
therefore measures 32 codes and builds the rest by superposition, and the second input level of
each gain measurement is a DC sweep step, which converges in a few iterations.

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
operating point at the bottom codes failed (gmin and source stepping both gave up). The stress
bench now takes its operating point at the top codes and steps to the bottom ones at 10 ns
inside the transient. In CI one ff_hot seed (12) of the offset bench failed the same way at its
third pass (offset code 604). Solving that pass from scratch after a reset failed too, and
stepping the offset code inside the transient read wrong, since the fine DAC section takes far
longer than 3.5 ns to settle. The offset row stays in the pending list until that operating
point converges.

**A second operating point.** A DC sweep run after a transient converged to a state with the
clock lines low (CLKTP at 0.33 V instead of 1.83 V) and the outputs near 0.1 V. A fresh operating
point is right. The supply-rejection bench now takes its gains before its transients. The cause
is not found yet, and a power-up transient is still to be run.

**Output follower Vce at the top codes.** With gain code 255 and offset code 1023 the output
swing and the offset add on one side, and Q7 reaches Vce 1.66 V at ss_cold, −20 °C and 3.0 V
(stress). A larger collector drop would saturate Q7 on the other side, so the fix needs a
collector load that tracks the output or a clamp on the gain cell's swing.
