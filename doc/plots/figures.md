# Datasheet figures

Written by scripts/datasheet_plots.py from a tree at 28f6395. Every run is at tt (3.3 V, 27 °C) with the core extracted from its layout (capacitance only) and the other blocks from their schematics.

## Dynamic figures

| figure | value | run |
|---|---|---|
| SFDR, 283.203125 MHz, 128 held samples | 63.0 dB | sfdr bench, tt, extracted core |
| HD2, HD3 | -79.0 dB, -63.0 dB | sfdr bench, tt, extracted core |
| track gain at 100 MHz | 0.42 dB | bandwidth bench, tt, extracted core |
| track -3 dB bandwidth | 4.35 GHz | bandwidth bench, tt, extracted core |

## Hold-mode feedthrough

The feedthrough bench's twin-run method (live and frozen input) is run at each frequency with only the input sine changed, at the bench's 0.6 Vppd and at 0.15 Vppd. The frozen run's input returns to the sine at every track edge, and at 0.6 Vppd above about 1 GHz that step is nearly full scale. Its track settling error then leaves the two runs' held samples more than 0.01 % of full scale apart, where the method stops. The smaller input keeps the step and that error four times smaller.

| input (MHz) | amplitude (Vppd) | feedthrough (dB) | held gain (dB) | held mismatch (% FS) | run |
|---|---|---|---|---|---|
| 100 | 0.6 | -72.1 | 0.061 | 0.0027 | feedthrough bench at 100 MHz, 0.6 Vppd, tt, extracted core |
| 100 | 0.15 | -71.6 | 0.079 | 0.0007 | feedthrough bench at 100 MHz, 0.15 Vppd, tt, extracted core |
| 300 | 0.6 | -72.1 | 0.054 | 0.0042 | feedthrough bench at 300 MHz, 0.6 Vppd, tt, extracted core |
| 300 | 0.15 | -71.4 | 0.078 | 0.0010 | feedthrough bench at 300 MHz, 0.15 Vppd, tt, extracted core |
| 600 | 0.6 | -70.7 | 0.039 | 0.0031 | feedthrough bench at 600 MHz, 0.6 Vppd, tt, extracted core |
| 600 | 0.15 | -70.7 | 0.062 | 0.0008 | feedthrough bench at 600 MHz, 0.15 Vppd, tt, extracted core |
| 1100 | 0.6 | not measured | | 0.0191 | feedthrough bench at 1100 MHz, 0.6 Vppd, tt, extracted core |
| 1100 | 0.15 | -69.2 | -0.079 | 0.0052 | feedthrough bench at 1100 MHz, 0.15 Vppd, tt, extracted core |
| 1600 | 0.6 | not measured | | 0.0138 | feedthrough bench at 1600 MHz, 0.6 Vppd, tt, extracted core |
| 1600 | 0.15 | -67.0 | -0.257 | 0.0034 | feedthrough bench at 1600 MHz, 0.15 Vppd, tt, extracted core |
| 1950 | 0.6 | -65.4 | -0.531 | 0.0098 | feedthrough bench at 1950 MHz, 0.6 Vppd, tt, extracted core |
| 1950 | 0.15 | -65.8 | -0.419 | 0.0034 | feedthrough bench at 1950 MHz, 0.15 Vppd, tt, extracted core |
| 2050 | 0.6 | not measured | | 0.0118 | feedthrough bench at 2050 MHz, 0.6 Vppd, tt, extracted core |
| 2050 | 0.15 | -65.6 | -0.494 | 0.0032 | feedthrough bench at 2050 MHz, 0.15 Vppd, tt, extracted core |

## Trim

Gain against code is from doc/trim/tt_gain.csv, column 'held_gain_db': -2.34 dB at code 0 to +1.50 dB at code 255.

Offset against code is from doc/trim/tt_offset.csv, column 'held_offset_mv': -145.8 mV at code 0 to +111.2 mV at code 1023.

## Noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise of the clocked circuit is an estimate: the track-mode `.noise` of the core and of the whole circuit, with the clock parked in track, integrated from 1 kHz to 100 GHz. The held sample takes the track-mode noise on the hold capacitors at the hold edge, so the figure at the held nodes (HP - HN) compares with kT/C of the two 200 fF hold capacitors, 204 µV rms differential at 27 °C.

| node | 1 kHz to 100 GHz (µV rms) | 1 MHz to 100 GHz (µV rms) | over kT/C | run |
|---|---|---|---|---|
| held nodes HP - HN | 371 | 371 | 1.82 | core_bandwidth bench, .noise in track, tt, extracted core |
| core output OP - ON | 846 | 843 | 4.15 | core_bandwidth bench, .noise in track, tt, extracted core |
| held nodes HP - HN | 408 | 407 | 2.00 | bandwidth bench, .noise in track, tt, extracted core |
| core output OP - ON | 820 | 818 | 4.03 | bandwidth bench, .noise in track, tt, extracted core |
| circuit output OUTP - OUTN | 2080 | 2079 | 10.22 | bandwidth bench, .noise in track, tt, extracted core |

The kit's resistors make thermal noise in ngspice: one resistor fed by a current source, its density at 10 MHz against 4kTR at its own value (noise_resistor deck, tt, no core).

| resistor | value (Ω) | density (nV/√Hz) | density / √(4kTR) |
|---|---|---|---|
| rppd | 2639.2 | 6.614 | 1.0000 |
| rsil | 77.6 | 1.134 | 1.0000 |
| ideal | 2000.0 | 5.758 | 1.0000 |

## Power by block

Mean supply current of every block in a clocked run at 1.25 GS/s with a full-scale 283.2 MHz input, from 2.6 to 9.0 ns (power bench with an ammeter in every block's supply, tt, extracted core). The bias block also takes the 100 µA of the bias-current pin at its own voltage. A DAC's output current is drawn through the block it steers, so it counts in the gain cell's row.

| block | VCC (mA) | VDDD (µA) | power (mW) |
|---|---|---|---|
| bias | 0.40 |  | 1.53 |
| input buffer | 3.53 |  | 11.65 |
| clock driver | 1.84 |  | 6.08 |
| core (th_core) | 13.83 |  | 45.63 |
| gain cell | 6.74 |  | 22.26 |
| gain DAC | 0.16 | -0.001 | 0.53 |
| offset DAC | 0.02 | 0.001 | 0.08 |
| total | | | 87.76 |

The power bench's own figure from the same run is 88.09 mW. It also counts the bench's 100 µA bias source at VCC.

## Runs

| run | deck | wall time (s) |
|---|---|---|
| sfdr | benches/sfdr.sp | 708 |
| feedthrough_100 | build/plots/decks/feedthrough_100.sp | 270 |
| feedthrough_300 | build/plots/decks/feedthrough_300.sp | 237 |
| feedthrough_600 | build/plots/decks/feedthrough_600.sp | 218 |
| feedthrough_1100 | build/plots/decks/feedthrough_1100.sp | 228 |
| feedthrough_1600 | build/plots/decks/feedthrough_1600.sp | 236 |
| feedthrough_1950 | build/plots/decks/feedthrough_1950.sp | 248 |
| feedthrough_2050 | build/plots/decks/feedthrough_2050.sp | 253 |
| feedthrough_100_150mv | build/plots/decks/feedthrough_100_150mv.sp | 214 |
| feedthrough_300_150mv | build/plots/decks/feedthrough_300_150mv.sp | 225 |
| feedthrough_600_150mv | build/plots/decks/feedthrough_600_150mv.sp | 219 |
| feedthrough_1100_150mv | build/plots/decks/feedthrough_1100_150mv.sp | 218 |
| feedthrough_1600_150mv | build/plots/decks/feedthrough_1600_150mv.sp | 229 |
| feedthrough_1950_150mv | build/plots/decks/feedthrough_1950_150mv.sp | 221 |
| feedthrough_2050_150mv | build/plots/decks/feedthrough_2050_150mv.sp | 211 |
| power_blocks | build/plots/decks/power_blocks.sp | 85 |
| bandwidth | build/plots/decks/bandwidth.sp | 10 |
| noise_core | build/plots/decks/noise_core.sp | 5 |
| noise_circuit | build/plots/decks/noise_circuit.sp | 32 |
| noise_resistor | benches/datasheet/noise_resistor.sp | 0 |
