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
