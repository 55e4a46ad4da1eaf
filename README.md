# Cirtrak

Cirtrak is a 1.25 GS/s differential bipolar track-and-hold on IHP SG13G2, the per-channel front
end of a time-interleaved ADC. Its gain and offset are trimmed by two current DACs whose codes
are pins (GAIN[7:0], OFS[9:0]). The held node is isolated by a two-stage current-steering
switch: in hold a second current switch pulls the switch follower's base down onto a diode
clamp, so the input reaches the hold capacitor only through two off junctions in series.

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

## Results

All figures are from the schematic (every block as transistors, no layout yet), simulated by
the first CI run of this tree (`bash .ci/run`, which runs `signoff run signoff/cirtrak.toml`), with
16 fixed mismatch seeds where the row asks for them. In that run one ff_hot seed of the offset
bench failed to converge at its third pass, so the offset row stands in the pending list. Corners: tt is 3.3 V and 27 °C, ss_cold is ss with wcs
passives and HBTs at 3.0 V and −20 °C, ff_hot is ff with bcs ones at 3.6 V and 85 °C.

| figure | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| held error, 58.6 MHz, 32 samples | ≤ 0.5 % at tt, ≤ 1 % | 0.153 % | 0.202 % | 0.200 % | met |
| switch order gap, both edges | ≥ 0 ps (own row) | 9.2 ps | 10.0 ps | 8.5 ps | met |
| SFDR, 283.2 MHz, 128 samples | ≥ 50 dB (58 dB stretch at tt) | 62.3 dB | 64.3 dB | 59.5 dB | met |
| hold-mode feedthrough, 600 MHz | ≤ −55 dB, extracted | −28.3 dB | −26.6 dB | −31.3 dB | not met, pending |
| track bandwidth | ≥ 2 GHz, extracted | 4.46 GHz | 3.84 GHz | 5.04 GHz | met on the schematic |
| supply rejection, 100 MHz | ≥ 40 dB | 33.7 dB | 31.3 dB | 35.8 dB | not met, pending |
| gain at code 0 (held) | ≤ −1 dB | −2.12 dB | −2.02 dB | −2.29 dB | met |
| gain at code 255 (held) | ≥ +1 dB | +1.71 dB | +1.61 dB | +1.63 dB | met |
| largest gain step | ≤ 0.1 dB | 0.072 dB (0.076 dB over 16 seeds) | 0.065 dB | 0.074 dB | met |
| smallest gain step | ≥ 0 dB | 0.0092 dB (0.0087 dB over 16 seeds) | 0.0089 dB | 0.0093 dB | met |
| offset after trim, 16 seeds | within ±1 mV | −0.11 to +0.13 mV | −0.14 to +0.17 mV | −0.12 to +0.11 mV (15 seeds) | 47 of 48 seeds, pending |
| offset before trim, 16 seeds | reported | σ 32.8 mV | σ 34.6 mV | σ 31.6 mV | reported |
| power | ≤ 100 mW at tt | 84.1 mW | | | met |
| highest HBT Vce, 3.0 and 3.6 V at −20 and 85 °C | ≤ 1.5 V | 1.65 V | 1.66 V | 1.62 V | not met, pending |
| model against transistors | ≤ 0.05 dB | not built | | | pending |

The held gain sits 0.32 to 0.34 dB below the track gain at tt, so the trim rows are judged on
held gain. Every row not met, and every part not built yet, stands in signoff/pending with its
reason.

## Using it

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy and
pytest, and `signoff`, the project's sign-off tool. Only a run of `signoff` whose last line is
`SIGNOFF PASS` is signed off. While any row stands in `signoff/pending`, the last line is
`SIGNOFF OPEN`.

```
make sim CORNER=ss VCC=3.0 TEMP=-20   # whole circuit, 128 coherent held samples: SFDR and held error
make test                              # measurement-script tests and the stress-probe check
```

`make sim` takes CORNER as tt, ss or ff (ss takes the kit's wcs resistors, capacitors and HBTs,
ff the bcs ones), any VCC and any TEMP, and prints `sfdr_db` and `held_error_pct`. Its run
folder is build/sim/. `make signoff` runs the whole sign-off, and `bash .ci/run` is what CI runs.
`make probes` rewrites the stress bench's per-HBT probes after a netlist change.

## Pins

| pin | level |
|---|---|
| VCC | 3.0 to 3.6 V |
| VDDD | 1.2 V ±10 %, trim-code receivers only |
| IBIAS | 100 µA from the bench into the pin, which sits at 1.9 to 2.2 V |
| INP, INN | common mode VCC − 0.6 V, 0.6 Vppd full scale, from 50 Ω |
| CLKP, CLKN | CML, terminated on chip by 50 Ω per side to VCC − 0.3 V; track while CLKP > CLKN |
| OUTP, OUTN | common mode about VCC − 1.55 V, each loaded by the next stage (200 fF) |
| GAIN7 … GAIN0 | gain code at 0 or VDDD, coarse bits 7 to 4, fine bits 3 to 0 |
| OFS9 … OFS0 | offset code at 0 or VDDD, offset binary (512 is zero) |

## Benches

Every bench drives the whole circuit (`benches/testbench.inc`): inputs through 50 Ω per side,
the clock from a source of ±0.4 V per side about VCC − 0.3 V through 50 Ω (0.8 Vppd at the pins),
30 ps edges (0 to 100 %), 800 ps period, bias by a 100 µA current into IBIAS, and 200 fF cap_cmim
per output. Every internal net of a block carries an estimated wire load of 2 fF to ground, and
every net between blocks 10 fF. Every MOS carries its junction areas.

| bench | what it runs |
|---|---|
| function | 58.59375 MHz, 0.6 Vppd, mid codes, 32 held samples read 300 ps into hold; worst residual after a fit of gain, offset and aperture delay, in % of 0.6 V |
| sfdr | 283.203125 MHz (29/128 fs), 128 coherent held samples, unwindowed FFT |
| feedthrough | clocked, 600 MHz; the change of the held output between 200 ps and 390 ps into each hold, regressed on the input's change and its quadrature, referred to the held gain |
| bandwidth | clock parked in track, AC from the differential input to the output, referred to 100 MHz |
| psrr | clocked, zero input, 50 mVpp at 100 MHz on VCC, codes at both ends; held output at 100 MHz referred to the input through the track gain |
| trim | track gain at 32 codes by operating points, every other code by superposition of the DAC cells, corrected by the held gain measured clocked at codes 0, 128 and 255 |
| offset | gain code for unity from three codes, then four clocked passes of the offset code by secant on the mean held output |
| power | clocked, full-scale input, mean power from VCC, VDDD and the bias pin |
| stress | clocked, 600 MHz full scale, codes at both ends, a 3.4 ns parked hold; the highest Vce and Vbc and the lowest Vce of every HBT over time |

The block benches in benches/blocks run one block with its neighbours' loads, for design work.

## Continuous integration

`.ci/run` installs what it uses, runs `make test`, then `signoff run` on every configuration in
signoff/, and prints signoff/pending. The 16-seed rows run at all three corners, which makes
about a hundred transistor-level runs of the trim and offset benches. The first full CI run on 8 cores took 42 minutes (307 CPU-minutes), over the 30-minute aim, and
ended SIGNOFF FAIL on that offset seed.
