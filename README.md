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

RESULTS_TABLE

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
CI_TIME
