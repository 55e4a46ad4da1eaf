# Cirtrak datasheet

Cirtrak is a 1.25 GS/s differential bipolar track-and-hold on IHP SG13G2, built as the front end
of one channel of a time-interleaved ADC. It tracks while CLKP is above CLKN and holds while it
is below. Its gain and offset are trimmed by two current DACs whose codes are pins, so the ADC's
calibration can match the channels to each other. In hold, a second current switch pulls the
sampling follower's base down onto a diode clamp, so the input reaches the hold capacitor only
through two off junctions in series. That keeps hold-mode feedthrough low at high input
frequencies, which is where the usual switched emitter follower loses channel matching.

Every figure here names its run and whether it comes from the schematic, the extracted layout of
the core or the behavioural model. The core (both sampler halves, clamps, hold capacitors and
hold buffers) is drawn and simulated from its extraction (capacitance only). The other blocks
are simulated from their schematics with estimated wire loads.

## Block diagram

```
          input buffer      sampler half (x2), th_core                 hold buffer
INP ──► Q1 EF ──A──► D1 up-shift ──B──► Q2 EF ── Rg ──H──┬── Q3 EF ── LU2 up-shift ──O─┐
INN ──►  (mirror)            │           │               Ch 200 fF                      │
                             │     stage-1 pair  (track: sinks Q2's emitter current)    │
                             └─ stage-2 pair + clamp diode (hold: B held at VCL - Vbe)  │
CLKP/CLKN ─► clock driver: 50 ohm termination, level shifts, opposite threshold offsets │
   ┌────────────────────────────────────────────────────────────────────────────────────┘
   └─► gain cell: V-to-I pair ─► diode loads ─► output pair (tail = gain DAC) ─► R_L
                  offset pair (offset DAC) on the collectors ─► Q7 EF ─► OUTP/OUTN
   bias: 100 uA into IBIAS ─► NB (hv NMOS sinks), IREF for both DACs
```

| block | netlist | what it does |
|---|---|---|
| bias | blocks/bias.sp | mirrors the 100 µA IBIAS current into the sink bias line NB and the two DAC references |
| input buffer | blocks/input_buffer.sp | emitter followers Q1, each with a 350 Ω collector drop, from the 50 Ω source to the sampler (node A) |
| sampler | blocks/sampler.sp | level shift D1, sampling follower Q2, stage-1 and stage-2 current switches, clamp diode |
| hold buffer | blocks/hold_buffer.sp | follower Q3 on a cascode whose base line follows Q3's emitter by about a third, and level shift LU2 from the held node H to the gain cell |
| th_core | blocks/th_core.sp | both sampler halves, both hold capacitors (four 50 fF units a side) and both hold buffers |
| th_front | blocks/th_front.sp | the drawn front end: both input buffers, the clock driver and th_core in one layout |
| clock driver | blocks/clock_driver.sp | CML termination and the two stages' clock levels |
| gain cell | blocks/gain_cell.sp | Gilbert gain cell: degenerated V-to-I pair, diode loads, output pair with the gain DAC as tail, offset pair, output followers Q7 |
| gain DAC | blocks/gain_dac.sp | 4 coarse bits of 32 µA, 4 fine bits of 3.2 µA cells halved by a 2:1 mirror, a fixed part, constant sum |
| offset DAC | blocks/offset_dac.sp | 5 coarse and 5 fine bits joined by a 2:1 mirror, offset binary, constant sum |

## Pins

| pin | direction | level |
|---|---|---|
| VCC | supply | 3.0 to 3.6 V (3.3 V typical) |
| VDDD | supply | 1.2 V ±10 %, for the trim-code receivers only; a quiet supply, kept apart from switching logic, because its ripple reaches the output through the trim DACs |
| GND | supply | 0 V |
| IBIAS | bias input | 100 µA sunk from VCC into the pin, which sits at 1.9 to 2.2 V |
| INP, INN | analog input | common mode VCC − 0.6 V (±0.15 V), 0.6 Vppd full scale, driven from 50 Ω |
| CLKP, CLKN | clock input | CML, 0.8 Vppd at the pins, terminated on chip by 50 Ω per side to VCC − 0.3 V; track while CLKP > CLKN; a stopped clock rests in track |
| OUTP, OUTN | analog output | common mode about VCC − 1.55 V (1.75 V at 3.3 V), held value valid 300 ps into hold, load 200 fF each |
| GAIN7 … GAIN0 | code input | 0 V or VDDD; bits 7 to 4 coarse, bits 3 to 0 fine; code 0 is the lowest gain |
| OFS9 … OFS0 | code input | 0 V or VDDD; offset binary, code 512 is zero offset; bits 9 to 5 coarse, bits 4 to 0 fine |

## Operating conditions

| condition | value |
|---|---|
| supply | 3.0 to 3.6 V |
| temperature | −20 to 85 °C |
| sampling rate | 1.25 GS/s, 50 % duty cycle |
| full scale | 0.6 Vppd at the input |
| power-up | held samples settle to within 1 % of full scale 125 to 200 ns after VCC reaches its final value; allow 1 µs |
| stopped clock | park it in track (CLKP above CLKN), never in hold; parked in hold, the hold buffer's follower exceeds 1.5 V collector to emitter |

## Performance

The figures below come from the whole sign-off run by CI (`bash .ci/run`) on commit 79128dd,
2026-12-22, with the front end (input buffers, clock driver and core) extracted, unless the
source column says otherwise. Corners: tt is 3.3 V and 27 °C; ss_cold is the slow MOS corner
with the kit's worst-case passives and HBTs at 3.0 V and −20 °C; ff_hot is the fast MOS corner
with best-case passives and HBTs at 3.6 V and 85 °C. Held values are read 300 ps into hold.

| parameter | condition | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|
| held error | 58.6 MHz, 0.6 Vppd, 32 samples, after a fit of gain, offset and delay | ≤ 0.5 % at tt, ≤ 1 % | 0.286 % | 0.308 % | 0.259 % | extracted front end, CI |
| SFDR | 283.2 MHz, 0.6 Vppd, 128 coherent samples | ≥ 50 dB | 59.7 dB | 59.8 dB | 57.7 dB | extracted front end, CI |
| SFDR, high band | 1.7578 GHz (45/32 fs), 0.6 Vppd, 32 coherent samples | ≥ 50 dB at tt (own target) | 51.7 dB |  |  | extracted front end, CI |
| hold-mode feedthrough | 600 MHz, clocked twin runs | ≤ −55 dB | −74.7 dB | −74.5 dB | −73.1 dB | extracted front end, CI |
| held output motion | 300 to 390 ps into hold, worst hold at 600 MHz | printed | 1.95 mV | 1.56 mV | 1.75 mV | extracted front end, CI |
| pedestal | zero input, mid codes, nominal devices, at the read instant | ≤ 1 mV (own target) | 0.058 mV | 0.102 mV | 0.036 mV | extracted front end, CI |
| track bandwidth | whole circuit, clock parked in track | ≥ 2 GHz | 3.88 GHz | 3.53 GHz | 4.13 GHz | extracted front end, CI |
| track bandwidth | front end alone, from the 50 Ω sources, gain cell's input pair as load | ≥ 2 GHz | 3.26 GHz | 3.04 GHz | 3.40 GHz | th_front sign-off, CI |
| supply rejection | 50 mVpp at 100 MHz on VCC, VDDD quiet, codes at both ends, nominal devices | ≥ 40 dB | 55.8 dB | 58.8 dB | 55.1 dB | extracted front end, CI |
| gain at code 0 | held | ≤ −1 dB | −2.04 dB | −1.97 dB | −2.17 dB | extracted front end, CI |
| gain at code 255 | held | ≥ +1 dB | +1.80 dB | +1.66 dB | +1.74 dB | extracted front end, CI |
| gain at code 0, 85 °C | held, at 3.0 and 3.6 V | ≤ −1 dB (own row) | −2.22, −2.28 dB | −2.36, −2.41 dB | −2.10, −2.17 dB | extracted front end, CI |
| gain at code 255, 85 °C | held, at 3.0 and 3.6 V | ≥ +1 dB (own row) | +1.61, +1.55 dB | +1.20, +1.15 dB | +1.80, +1.74 dB | extracted front end, CI |
| largest gain step | every code; 16 seeds at tt | ≤ 0.1 dB | 0.076 dB | 0.065 dB | 0.074 dB | extracted front end, CI |
| smallest gain step | every code; 16 seeds at tt | ≥ 0 dB | 0.0085 dB | 0.0086 dB | 0.0090 dB | extracted front end, CI |
| offset after trim | 16 seeds a corner | within ±1 mV | −0.08 to +0.10 mV | −0.14 to +0.13 mV | −0.11 to +0.11 mV | extracted front end, CI |
| offset before trim | 16 seeds a corner | reported | σ 40.8 mV | σ 42.8 mV | σ 38.3 mV | extracted front end, CI |
| settling | full-scale step, first held sample | ≤ 0.1 % of the step | 0.126 % | 0.240 % | 0.089 % | extracted front end, CI |
| power | clocked, full-scale input | ≤ 100 mW at tt | 96.2 mW |  |  | extracted front end, CI |
| highest HBT Vce | 3.0 and 3.6 V at −20 and 85 °C | ≤ 1.5 V | 1.455 V | 1.460 V | 1.437 V | extracted front end, CI |
| highest HBT Vce, input range | the same, input common mode 0.45 and 0.75 V below VCC | ≤ 1.5 V (own row) | 1.447 V | 1.451 V | 1.464 V | extracted front end, CI |

Offset codes hold near the supply and temperature where they were found. A code found at 27 °C
can leave the offset outside ±1 mV at either end of the temperature range, so the calibration must
find the codes again as temperature and supply move. After a code change the output needs many
clock periods to settle, longest across a carry, so samples taken meanwhile are not valid for
calibration.

Device mismatch turns supply ripple into a differential error, so a chip rejects less than these
figures, and some mismatch samples fall below 40 dB.

One figure misses its limit: settling reads 0.126 % of the step at tt and 0.240 % at ss_cold
against 0.1 % (0.089 % at ff_hot), and it stands open in the project's pending list with its
attempts. With the first drawn core it missed only at ss_cold (0.187 %).

The largest gain step falls on the first coarse-to-fine carry (code 15 to 16 at every corner in
the trim sweep). Every carry rises by about a quarter of a coarse unit, because the fine
section's full scale is three quarters of a coarse unit. The fine steps in between are about
0.012 dB each and shrink toward the top codes, where the smallest step (code 253 or 254 to the
next) lies.

## Curves

The curves below come from the first drawn core (tree 28f6395), before the front end was drawn
as one leaf, and have not been rerun since. All curves are at tt with the core extracted, made
by `make plots` (scripts/datasheet_plots.py),
which runs each bench in its own folder under build/plots and writes doc/plots/figures.md with
every figure and its run.

![Held-output spectrum at 283.2 MHz](plots/spectrum.png)

The held output at 283.203125 MHz (29/128 of the clock), 0.6 Vppd, 128 coherent held samples
read 300 ps into hold (sfdr bench). SFDR is 63.0 dB, set by the third harmonic; the second
harmonic is at −79.0 dBc.

![Track response](plots/track_response.png)

Track-mode response of the whole circuit with the clock parked in track (bandwidth bench),
referred to 100 MHz. The −3 dB point is at 4.35 GHz.

![Hold-mode feedthrough against input frequency](plots/feedthrough.png)

Hold-mode feedthrough by the feedthrough bench's twin runs at each frequency, with only the input
sine changed. At 0.6 Vppd the two runs hold samples that differ by more than 0.01 % of full scale
at 1.1, 1.6 and 2.05 GHz, because the frozen run's input steps back to the sine at each track
edge and the track settling of that step reaches the next held sample. The bench then refuses
the figure, so those points are left out and a 0.15 Vppd series is shown beside it, which passes
that check at every frequency and reads within 0.7 dB of 0.6 Vppd where both pass.

| input | 0.6 Vppd | 0.15 Vppd |
|---|---|---|
| 100 MHz | −72.1 dB | −71.6 dB |
| 300 MHz | −72.1 dB | −71.4 dB |
| 600 MHz | −70.7 dB | −70.7 dB |
| 1.1 GHz | not measured | −69.2 dB |
| 1.6 GHz | not measured | −67.0 dB |
| 1.95 GHz | −65.4 dB | −65.8 dB |
| 2.05 GHz | not measured | −65.6 dB |

![Hold-mode feedthrough of Cirtrak and of a plain switched emitter follower](plots/compare.png)

`make compare` runs the same twin runs on Cirtrak and on a plain switched emitter follower
(benches/reference/sef_sampler.sp) put in place of its core, both from schematics at tt
(doc/compare.md). The reference keeps Cirtrak's input buffer, Q2, 200 fF, hold buffer and gain
cell, and in hold a 1.5 mA current into a 1 kΩ base resistor turns Q2 off. From 60 ps after each
hold edge to 20 ps before the next track edge (the clock driver releases the pull-down slightly
ahead of it), Q2's Vbe peaks at −0.120 V at ss_cold and −0.399 V at ff_hot (scripts/sef_vbe.py). The follower reads −32.1 to −32.7 dB from 100 MHz to 2 GHz with a phase
within about 10° of zero, which is the Cje(Q2)/Ch divider of the −33 dB estimate. Cirtrak's
schematic core reads −84.9 dB at 600 MHz (the parked-hold estimate was −86 dB) and −86.8 to
−110.4 dB at the other points, about 52 dB below the follower at 600 MHz. Note that these are
schematic figures, and the extracted front end reads −74.7 dB at 600 MHz (feedthrough bench,
CI run of 79128dd).

Except at 100 MHz (0.6 Vppd) and 300 MHz (0.15 Vppd), the follower's two runs hold samples 0.016
to 0.105 % of full scale apart, above the bench's 0.01 %, because its held node follows the input
in hold and track leaves a trace of that in the next sample. Those points are read with a 0.2 %
match and drawn hollow. The reading does not follow the mismatch: at 300 MHz the refused 0.6 Vppd
run and the 0.15 Vppd run, which passes the bench's own check, both read −32.7 dB.

![SFDR, HD2 and HD3 against input frequency at three corners](plots/sfdr_sweep.png)

SFDR against input frequency comes from `make sfdr-sweep` (scripts/sfdr_sweep.py), which runs
the sfdr bench with only its input moved to odd bins k of the 128-sample record, from k = 11
(107 MHz) to k = 221 (2.158 GHz), at tt, ss_cold and ff_hot. The front end is extracted and the
other blocks are schematics. Every run's figures are in doc/sfdr_sweep.md, which was written by
the run of commit d4c29c9 (`python3 scripts/sfdr_sweep.py --jobs 5`, 24 runs, none failed).
At 283 MHz it reads 60.1 dB at tt, 59.8 dB at ss_cold and 58.5 dB at ff_hot, as the CI run of
1daf4c6 does. The sweep was not run again after the changes for the input common-mode range and
the trim range, and the CI run of 79128dd reads 59.7, 59.8 and 57.7 dB there. The third harmonic sets SFDR at 107 MHz and from 1.96 GHz up at every corner,
and at 1.77 GHz at ss_cold. From 596 MHz to 1.38 GHz, and at 1.77 GHz at tt and ff_hot, the
largest spur lies within two bins of the fundamental instead, so there SFDR reads a skirt of the
fundamental rather than distortion (55.5 to 56.6 dB up to 1.38 GHz, 52.9 and 53.6 dB at
1.77 GHz), with HD3 at −53.5 to −63.0 dBc. Interpolated
linearly between the measured points, SFDR falls below 50 dB at about 1.91 GHz at tt, 1.69 GHz
at ss_cold and 2.10 GHz at ff_hot.

![Held gain against gain code](plots/gain_code.png)

![Held offset against offset code](plots/offset_code.png)

## Trim tables

The trim tables come from the first drawn core with R_E at 900 Ω and have not been rerun since.
The present circuit (drawn front end, R_E at 836 Ω, the hold buffer's cascode fed from its
emitter) reads the held gain at both ends of the range 0.26 to 0.33 dB above them (trim bench,
CI run of 79128dd).
Held gain and held
output offset at every code come from `make trim-sweep`
(scripts/trim_sweep.py), which takes each code by its own operating point of the whole circuit
with the core extracted and corrects it by the held-to-track ratio and pedestal of clocked runs
at a few codes. Its CSV files in doc/trim carry the command and date. The tables below list every
16th code and both sides of every carry. They are written by scripts/trim_tables.py from doc/trim.

<!-- trim tables: generated by scripts/trim_tables.py from doc/trim, do not edit -->

Held gain against gain code (carries from the fine to the coarse section every 16 codes):

| code | tt (dB) | ss_cold (dB) | ff_hot (dB) |
|---|---|---|---|
| 0 | -2.342 | -2.225 | -2.495 |
| 15 | -2.097 | -1.991 | -2.244 |
| 16 | -2.024 | -1.926 | -2.170 |
| 31 | -1.789 | -1.701 | -1.929 |
| 32 | -1.719 | -1.639 | -1.858 |
| 47 | -1.493 | -1.423 | -1.627 |
| 48 | -1.427 | -1.363 | -1.559 |
| 63 | -1.209 | -1.156 | -1.337 |
| 64 | -1.145 | -1.098 | -1.271 |
| 79 | -0.936 | -0.898 | -1.057 |
| 80 | -0.875 | -0.843 | -0.995 |
| 95 | -0.673 | -0.650 | -0.788 |
| 96 | -0.614 | -0.597 | -0.728 |
| 111 | -0.420 | -0.412 | -0.529 |
| 112 | -0.363 | -0.360 | -0.471 |
| 127 | -0.176 | -0.181 | -0.280 |
| 128 | -0.121 | -0.131 | -0.224 |
| 143 | +0.060 | +0.042 | -0.040 |
| 144 | +0.113 | +0.090 | +0.014 |
| 159 | +0.287 | +0.257 | +0.191 |
| 160 | +0.338 | +0.303 | +0.243 |
| 175 | +0.506 | +0.464 | +0.414 |
| 176 | +0.556 | +0.509 | +0.464 |
| 191 | +0.718 | +0.665 | +0.630 |
| 192 | +0.766 | +0.708 | +0.678 |
| 207 | +0.923 | +0.859 | +0.838 |
| 208 | +0.969 | +0.901 | +0.884 |
| 223 | +1.121 | +1.046 | +1.039 |
| 224 | +1.165 | +1.086 | +1.084 |
| 239 | +1.312 | +1.226 | +1.233 |
| 240 | +1.355 | +1.266 | +1.276 |
| 255 | +1.496 | +1.401 | +1.421 |

Held output offset against offset code at zero input, with the gain code of each sweep's header (carries every 32 codes):

| code | tt (mV) | ss_cold (mV) | ff_hot (mV) |
|---|---|---|---|
| 0 | -145.79 | -159.26 | -130.74 |
| 16 | -141.69 | -154.81 | -127.03 |
| 31 | -137.88 | -150.69 | -123.57 |
| 32 | -137.77 | -150.65 | -123.41 |
| 48 | -133.67 | -146.21 | -119.70 |
| 63 | -129.86 | -142.09 | -116.24 |
| 64 | -129.74 | -142.04 | -116.07 |
| 80 | -125.64 | -137.61 | -112.37 |
| 95 | -121.84 | -133.49 | -108.91 |
| 96 | -121.71 | -133.43 | -108.74 |
| 112 | -117.62 | -129.00 | -105.04 |
| 127 | -113.81 | -124.88 | -101.58 |
| 128 | -113.67 | -124.82 | -101.41 |
| 144 | -109.58 | -120.40 | -97.71 |
| 159 | -105.78 | -116.28 | -94.25 |
| 160 | -105.64 | -116.21 | -94.08 |
| 176 | -101.55 | -111.79 | -90.38 |
| 191 | -97.74 | -107.67 | -86.92 |
| 192 | -97.60 | -107.60 | -86.75 |
| 208 | -93.52 | -103.18 | -83.05 |
| 223 | -89.71 | -99.06 | -79.59 |
| 224 | -89.57 | -98.99 | -79.42 |
| 240 | -85.48 | -94.57 | -75.71 |
| 255 | -81.67 | -90.45 | -72.26 |
| 256 | -81.53 | -90.38 | -72.09 |
| 272 | -77.44 | -85.96 | -68.38 |
| 287 | -73.63 | -81.84 | -64.93 |
| 288 | -73.49 | -81.77 | -64.75 |
| 304 | -69.40 | -77.35 | -61.05 |
| 319 | -65.60 | -73.23 | -57.59 |
| 320 | -65.45 | -73.16 | -57.42 |
| 336 | -61.36 | -68.74 | -53.72 |
| 351 | -57.56 | -64.63 | -50.26 |
| 352 | -57.41 | -64.55 | -50.09 |
| 368 | -53.33 | -60.14 | -46.38 |
| 383 | -49.52 | -56.02 | -42.93 |
| 384 | -49.37 | -55.94 | -42.75 |
| 400 | -45.29 | -51.53 | -39.05 |
| 415 | -41.48 | -47.41 | -35.59 |
| 416 | -41.32 | -47.33 | -35.42 |
| 432 | -37.24 | -42.92 | -31.71 |
| 447 | -33.44 | -38.80 | -28.26 |
| 448 | -33.28 | -38.72 | -28.08 |
| 464 | -29.20 | -34.31 | -24.38 |
| 479 | -25.40 | -30.19 | -20.92 |
| 480 | -25.24 | -30.11 | -20.75 |
| 496 | -21.16 | -25.70 | -17.04 |
| 511 | -17.35 | -21.58 | -13.59 |
| 512 | -17.20 | -21.50 | -13.41 |
| 528 | -13.12 | -17.09 | -9.71 |
| 543 | -9.31 | -12.97 | -6.25 |
| 544 | -9.16 | -12.89 | -6.07 |
| 560 | -5.08 | -8.48 | -2.37 |
| 575 | -1.27 | -4.36 | +1.08 |
| 576 | -1.12 | -4.28 | +1.26 |
| 592 | +2.96 | +0.13 | +4.96 |
| 607 | +6.77 | +4.25 | +8.42 |
| 608 | +6.92 | +4.33 | +8.60 |
| 624 | +11.00 | +8.74 | +12.30 |
| 639 | +14.81 | +12.86 | +15.75 |
| 640 | +14.96 | +12.94 | +15.93 |
| 656 | +19.04 | +17.35 | +19.63 |
| 671 | +22.85 | +21.47 | +23.09 |
| 672 | +23.00 | +21.55 | +23.27 |
| 688 | +27.08 | +25.95 | +26.97 |
| 703 | +30.89 | +30.08 | +30.42 |
| 704 | +31.04 | +30.16 | +30.60 |
| 720 | +35.12 | +34.56 | +34.30 |
| 735 | +38.93 | +38.69 | +37.76 |
| 736 | +39.08 | +38.76 | +37.93 |
| 752 | +43.16 | +43.17 | +41.63 |
| 767 | +46.97 | +47.30 | +45.09 |
| 768 | +47.12 | +47.37 | +45.27 |
| 784 | +51.19 | +51.78 | +48.96 |
| 799 | +55.01 | +55.91 | +52.42 |
| 800 | +55.15 | +55.98 | +52.60 |
| 816 | +59.23 | +60.39 | +56.30 |
| 831 | +63.05 | +64.52 | +59.75 |
| 832 | +63.19 | +64.59 | +59.93 |
| 848 | +67.26 | +68.99 | +63.63 |
| 863 | +71.08 | +73.12 | +67.08 |
| 864 | +71.22 | +73.19 | +67.26 |
| 880 | +75.30 | +77.60 | +70.96 |
| 895 | +79.12 | +81.73 | +74.41 |
| 896 | +79.25 | +81.80 | +74.59 |
| 912 | +83.33 | +86.21 | +78.29 |
| 927 | +87.15 | +90.34 | +81.75 |
| 928 | +87.28 | +90.41 | +81.92 |
| 944 | +91.36 | +94.81 | +85.62 |
| 959 | +95.18 | +98.95 | +89.08 |
| 960 | +95.31 | +99.01 | +89.25 |
| 976 | +99.38 | +103.42 | +92.95 |
| 991 | +103.21 | +107.56 | +96.41 |
| 992 | +103.33 | +107.61 | +96.58 |
| 1008 | +107.40 | +112.02 | +100.28 |
| 1023 | +111.23 | +116.16 | +103.74 |

<!-- end of trim tables -->

## Noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise
figures here, from the first drawn core (not rerun), are estimates from `.noise` with the clock parked in track, integrated from 1 kHz
to 100 GHz (the bandwidth and core_bandwidth benches' circuits, tt, core extracted). A held
sample keeps the noise that sits on the hold capacitors at the hold edge, so the figure at the
held nodes compares with kT/C of the two 200 fF capacitors, 204 µV rms differential at 27 °C.

| node | noise (µV rms) | source |
|---|---|---|
| held nodes HP − HN, core alone | 371 | core_bandwidth circuit, `.noise` |
| held nodes HP − HN, whole circuit | 408 | bandwidth circuit, `.noise` |
| core output OP − ON, whole circuit | 820 | bandwidth circuit, `.noise` |
| circuit output OUTP − OUTN | 2080 | bandwidth circuit, `.noise` |

The held nodes carry about twice kT/C, since the input buffer, the sampling follower and the
bias lines add to the capacitors' own noise. The output carries about 2.1 mV rms, which is about
40 dB below a full-scale sine (212 mV rms differential). Most of it is collector shot noise of
the gain cell's output pair and the hold buffers' PMOS sources (a breakdown of the output density
at 1 GHz in a scratch run). The kit's rppd and rsil resistors do make thermal noise in ngspice:
a single resistor of each kind reads 4kTR within 0.01 % (noise_resistor deck, tt).

## Power

Mean supply current of every block in a clocked run at 1.25 GS/s with a full-scale 283.2 MHz
input (power bench with an ammeter in each block's supply, tt, first drawn core, not rerun). The
drawn front end added 1.5 mA to the clock driver's line sinks and 1.5 mA to the samplers'
stage-2 tails.

| block | VCC current | power |
|---|---|---|
| th_core (samplers, hold capacitors, hold buffers) | 13.83 mA | 45.6 mW |
| gain cell | 6.74 mA | 22.3 mW |
| input buffer | 3.53 mA | 11.7 mW |
| clock driver | 1.84 mA | 6.1 mW |
| bias | 0.40 mA | 1.5 mW |
| gain DAC | 0.16 mA | 0.5 mW |
| offset DAC | 0.02 mA | 0.1 mW |
| total | | 87.8 mW |

The power bench's own figure from the same run is 88.1 mW, which also counts the 100 µA bias
current at VCC. The trim-code receivers on VDDD draw only leakage.

## Layout

![th_front layout](th_front_layout.png)

The front end (both input buffers, the clock driver and the core) is drawn as one leaf, th_front,
461.8 µm by 468.6 µm, by two KLayout scripts (layout/th_front.py places the core's cell from
layout/th_core.py). Both pass the kit's KLayout DRC and match their schematics in LVS (th_core
and th_front sign-offs). The core's P half is drawn once and mirrored, so every extracted P net
equals its N twin in capacitance and in every coupling (`make extract`). The input buffers sit
above the core with their A wires down its outer edges, and the clock driver sits below it on
the axis. The core is 455.8 µm by 266.7 µm. The wiring below is the extracted capacitance
printed by `make extract` on this tree, against the first drawn core (commit b3b91c0).

| net, one side | wiring | first drawn core |
|---|---|---|
| H (held node) | 17.2 fF | 69 fF |
| B (Q2's base) | 46.2 fF | 79 fF |
| e2 (Q2's emitter) | 31.1 fF | 75 fF |
| y (pull-down collector) | 30.3 fF | |
| CLKTP, CLKTN, CLKHP, CLKHN | 64.7, 92.7, 59.8, 60.6 fF | 33, 29, 34, 38 fF (core only) |

B and e2 are kept apart by a bypassed track (2.4 fF between them), because a coupling from B to
e2 turns B's fall at the hold edge into a held gain loss. The gain cell, the DACs and
the bias are not drawn yet, so the area of the whole IP is not known.

## Behavioural model

`model/cirtrak.sv` is a behavioural model of the whole Cirtrak chip for the ADC's Icarus and
Verilator runs. It has one state, the held node, referred to the input. In track that node
follows the differential input through one pole at the core's tracked bandwidth. From the hold
edge (CLKP falling below CLKN) it stands still but for its droop, and the output is that value
times the held-to-track ratio plus the feedthrough of the input's motion since the edge. The
gain follows the gain DAC's cell currents through the gain cell's law, and the offset follows
the offset DAC's cells, whose current carries the DAC's supply coupling. The module contains no
synthesisable logic and steps itself every `STEP_PS` picoseconds.

### Ports

The ports are the top cell's pins. IBIAS, VDDD and GND have no counterpart in the model.

| port | type | meaning |
|---|---|---|
| inp, inn | input real | input pins in volts. Only inp − inn is used, so the common mode is free |
| clkp, clkn | input logic | track while clkp is 1 and clkn is 0, hold while clkp is 0 and clkn is 1. Any other pair keeps the present phase |
| gain[7:0] | input logic | gain code, coarse bits 7 to 4, fine bits 3 to 0 |
| ofs[9:0] | input logic | offset code, offset binary (512 is zero) |
| vcc | input real | supply in volts. It sets the output common mode and drives the supply coupling |
| outp, outn | output real | outputs in volts, about vcc − OUT_DROP_V ± half the differential output |

An x or z on a clock or code pin makes both outputs NaN, so a testbench that checks
`outp != outp` will catch it (in Verilator the pins are two-state and this never fires).

### Equations

With C = gain[7:4] and F = gain[3:0], the gain DAC's tail current is

    tail = GAIN_FIXED_A + C GAIN_COARSE_A + F GAIN_FINE_CELL_A GAIN_FINE_RATIO

and the gain cell's gain at k = tail / CELL_NOMINAL_A is

    cell = CELL_GAIN k (1 + CELL_A) / (1 + a k),   a = CELL_A + CELL_A_PER_K (k − 1)

The track gain is FRONT_GAIN × cell, and the held gain is that times the held ratio
HELD_RATIO + HELD_RATIO_PER_A (tail − CELL_NOMINAL_A). For example, at tt the bench measured
a fine LSB of 1.59 µA, which is 0.516 of the 3.09 µA fine cell (a coarse unit shared by ten
cells), so the 2:1 mirror reads slightly above one half.

The offset code's coarse part C = ofs[9:5] and fine part F = ofs[4:0] give a differential DAC
current of

    ioffset = OFFSET_COARSE_A (2C − 31) + OFFSET_FINE_CELL_A OFFSET_FINE_RATIO (2F − 32)

which is zero at code 512 up to the mismatch of the two sections. The output offset is
OFFSET_OHM × ioffset × (1 + OFFSET_SUPPLY_PER_V (vcc − VCC_NOMINAL)). The supply term is the
coefficient at 100 MHz, applied to the supply's instantaneous value.

In hold the output also steps by PEDESTAL_V + PEDESTAL_V_PER_A (tail − CELL_NOMINAL_A), the
differential pedestal that the hold edge leaves at zero input (about −14 to −22 mV over the gain
codes at tt), and the held node moves by DROOP_V_PER_S − DROOP_PER_S × held
per second. The
feedthrough term is FEEDTHROUGH × (cos φ Δvin + sin φ Δv̇in / ω), with φ = FEEDTHROUGH_DEG,
ω = 2π FEEDTHROUGH_HZ and Δ the change since the hold edge. For a sine at FEEDTHROUGH_HZ this
is exactly the measured magnitude and phase, and at other frequencies it is an approximation.

### Parameters

Every parameter has a default that is a design value, good for a first look only. The model
bench writes a parameter list for its corner into its run folder (`cirtrak_params.svh`), and
the testbench includes it in its instance of the model.

| parameter | unit | what it is | where the bench takes it from |
|---|---|---|---|
| STEP_PS | ps | model time step | fixed at 2 ps by the bench |
| TRACK_BW_HZ | Hz | track pole | core alone, AC in track |
| FRONT_GAIN | | pins to the gain cell's input, track | input buffer, core and gain cell, operating points |
| CELL_GAIN, CELL_A, CELL_A_PER_K, CELL_NOMINAL_A | , , , A | gain cell's law | gain cell at five DAC currents, operating points |
| GAIN_FIXED_A, GAIN_COARSE_A | A | gain DAC fixed part and coarse unit | gain DAC, operating points |
| GAIN_FINE_CELL_A, GAIN_FINE_RATIO | A, | fine cell (a tenth of a coarse unit) and the fine mirror's ratio | gain DAC, operating points |
| OFFSET_COARSE_A, OFFSET_FINE_CELL_A, OFFSET_FINE_RATIO | A, A, | offset DAC terms, a sixteenth of a coarse unit a fine cell | offset DAC, operating points |
| OFFSET_OHM | Ω | offset current to output voltage | gain cell, operating points |
| OFFSET_SUPPLY_PER_V, VCC_NOMINAL | 1/V, V | offset DAC's current against VCC | offset DAC, AC at 100 MHz |
| HELD_RATIO, HELD_RATIO_PER_A | , 1/A | held-to-track ratio read 285 ps into hold | core with the gain cell and DACs, clocked at codes 0 and 255 |
| PEDESTAL_V, PEDESTAL_V_PER_A | V, V/A | output step at the hold edge with zero input at CELL_NOMINAL_A and its slope against the tail, read 285 ps into hold less the model's own droop up to then | core with the gain cell and DACs, clocked at codes 0 and 255 |
| DROOP_V_PER_S, DROOP_PER_S | V/s, 1/s | droop over a parked hold | core alone, clocked |
| FEEDTHROUGH, FEEDTHROUGH_DEG, FEEDTHROUGH_HZ | , °, Hz | hold-mode feedthrough at 600 MHz, referred to the held gain | core alone, a live and a frozen sine |
| OUT_DROP_V | V | output common mode below VCC | gain cell, operating points |

### Running it

The testbench `model/cirtrak_tb.sv` reads the held output 285 ps after each hold edge at
±0.1 V differential input for every gain code and prints `held CODE GAIN` lines. It reports any
gain code whose held gain falls (a DAC fault that the model must show), and checks that offset
codes 256 and 768 sit symmetrically about 512, that VCC moves the output far more at offset code
1023 than at 512, that the common mode follows VCC, and that no output is ever NaN. It ends with
`$fatal` on any error, so both simulators exit non-zero, and prints `cirtrak_tb: passed`
otherwise. With `+sweep +park_out=VOLTS` (and `+sweep_gain=CODE`, 128 by default) it also prints
the held output at every offset code, the track gain and supply coupling at the supply-rejection
bench's two code pairs, and the output 300 ps and 3.3 ns into a parked hold that starts from a
held output of VOLTS, which `make model-check` compares with the transistors. With a parameter
list in the folder `RUN`:

```
iverilog -g2012 -I RUN -o RUN/tb.vvp model/cirtrak.sv model/cirtrak_tb.sv && vvp -n RUN/tb.vvp
verilator --binary --timing -Wall -IRUN --top-module cirtrak_tb -Mdir RUN/obj \
    model/cirtrak.sv model/cirtrak_tb.sv && RUN/obj/Vcirtrak_tb
```

Both need the tools in /usr/local/bin (Icarus Verilog 13, Verilator 5.046). Do not build with
`-march=native`. Parameters must be written with a decimal point or an exponent, because
Verilator reads a whole number above 2^31 (4070980000 Hz, say) as a wrapped 32-bit integer.

### The model bench

`signoff sim -j 2 signoff/cirtrak.toml model --corner CORNER` runs `scripts/model_bench.py`. It
simulates the block decks in benches/model at the corner through the sign-off's header and
netlist, with the front end extracted; the core's parameters are read at its inner inputs ap and
an, with the input buffers driven from 50 Ω. The DAC deck runs first and its currents feed the gain cell in
the other decks, so each block sees its neighbour's real currents and levels. The trim bench's
own deck runs beside them and gives the transistors' held gain at every code, built by
scripts/trim.py. The bench then runs the testbench in both simulators and prints
`gain_error_db`, the largest |model − transistors| of held gain over all 256 codes in the worse
simulator, `fine_step_db`, the model's mean gain change of one fine LSB, every parameter, and
its own CPU time. The specification's limit on gain_error_db is 0.05 dB.

### Results

Model bench with the front end extracted and the other blocks from their schematics, CI run of
79128dd. Icarus and Verilator gave the same figures to the last printed digit.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain_error_db (limit 0.05 dB), worst code | 0.0069, code 147 | 0.0048, code 163 | 0.0124, code 131 |
| fine_step_db | 0.0126 | 0.0120 | 0.0129 |
| GAIN_FINE_RATIO | 0.516 | 0.522 | 0.521 |
| held ratio at codes 0 and 255 | −0.442, −0.454 dB | −0.450, −0.455 dB | −0.431, −0.442 dB |
| TRACK_BW_HZ | 3.13 GHz | 2.93 GHz | 3.26 GHz |
| feedthrough at 600 MHz, core alone | −76.9 dB | −77.2 dB | −76.3 dB |
| OFFSET_SUPPLY_PER_V | 0.91 %/V | 0.40 %/V | 1.16 %/V |
| CPU time of the bench | 2.6 min | 3.8 min | 2.8 min |

The track pole is the core's, from ap and an to OP and ON with the gain cell on them, so it sits
below the whole circuit's bandwidth (3.88 GHz at tt, bandwidth bench in CI), and the model's
single pole is pessimistic against the chip. The feedthrough is the core's alone, as the model
bench measures it, and the whole circuit's feedthrough bench reads −74.7 dB at tt in CI.
DROOP_V_PER_S, the drift at zero input, is read in a parked hold, and on the extracted core it is
mostly the tail of a small differential pedestal rather than a leak; the offset trim removes it
together with the rest of the offset.

## Comparison with a calibrated SiGe track-and-hold

The paper "A Track and Hold Circuit with Digitally Calibrated Offset and Gain for Time-Interleaved
ADCs, in 0.18 µm SiGe BiCMOS" trims gain and offset by tail currents with cascaded current DACs
joined by a 2:1 mirror, as Cirtrak does (its Sections 2 to 4). Its Table 1 gives the figures of
its own simulations in another process, so they are points of comparison, not limits. The table
prints its gain step under a second "offset calibration step" label; its conclusion calls the
0.13 dB figure the gain step, and we read it so.

| figure | paper, Table 1 | Cirtrak, tt | Cirtrak source |
|---|---|---|---|
| process | 0.18 µm SiGe BiCMOS | IHP SG13G2 SiGe BiCMOS | |
| supply | 3.3 V | 3.3 V (3.0 to 3.6 V) | |
| sampling rate | 1.25 GS/s | 1.25 GS/s | |
| SFDR | 60 dB | 59.7 dB at 283.2 MHz, 51.7 dB at 1.7578 GHz | extracted front end, CI run of 79128dd |
| SNR | 45 dBc | about 40 dB, full-scale sine against 2.08 mV rms of output noise | estimate from `.noise` in track, first drawn core |
| power | 50 mW | 96.2 mW | extracted front end, CI run of 79128dd |
| offset trim step | 0.1 mV | 0.25 mV (largest 0.28 mV) | trim sweep, tt, first drawn core |
| offset trim range | 26.6 mV | 257 mV (−145.8 to +111.2 mV held, at gain code 138) | trim sweep, tt, first drawn core |
| gain trim step | 0.13 dB | 0.076 dB largest, 0.0085 dB smallest | extracted front end, CI run of 79128dd |
| gain trim range | 33.28 dB | 3.84 dB (−2.04 to +1.80 dB) | extracted front end, CI run of 79128dd |

Most of Cirtrak's power goes to the core (45.6 mW on the first drawn core, more with the 2.25 mA
pull-down) and the gain cell (22.3 mW), which carry the two-stage switch's currents and hold the
track bandwidth above 3.8 GHz. Its gain trim spans about
±2 dB because channel matching needs no more, and the narrow range keeps the step small. Its
offset trim spans about ±128 mV in 0.25 mV steps, because the untrimmed offset under mismatch has
a σ of about 38 to 43 mV (offset bench, 16 seeds a corner, CI run of 79128dd; 42 to 46 mV with
the first drawn core, whose asymmetry added a pedestal).
