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

The front end (both input buffers, the clock driver, both sampler halves, the clamps, the hold
capacitors and the hold buffers) is drawn as one leaf, and every whole-circuit row below runs
with it extracted (capacitance only, from the kit's layout through Magic); the gain cell, the
DACs and the bias are simulated from their schematics with estimated wire loads. The figures
marked CI come from the run of the whole sign-off (`bash .ci/run`) on commit 79128dd,
2026-12-22, in a fresh clone with an empty HOME; its circuits and benches are those of this
tree. Corners: tt is
3.3 V and 27 °C, ss_cold is ss with wcs passives and HBTs at 3.0 V and −20 °C, ff_hot is ff with
bcs ones at 3.6 V and 85 °C.

| figure | limit | tt | ss_cold | ff_hot | source, run | status |
|---|---|---|---|---|---|---|
| held error, 58.6 MHz, 32 samples | ≤ 0.5 % at tt, ≤ 1 % | 0.286 % | 0.308 % | 0.259 % | extracted front end, CI | met |
| switch order gap, both edges | ≥ 0 ps (own row) | 9.6 ps | 10.7 ps | 8.7 ps | extracted front end, CI | met |
| dip of H at the track edge | ≤ 100 mV (own row) | 30 mV | 13 mV | 66 mV | extracted front end, CI | met |
| dip of H at the track edge, zero input (pedestal run) | ≤ 100 mV (own row) | 32 mV | 0.6 mV | 70 mV | extracted front end, CI | met |
| H common-mode step at the hold edge | printed | 67 mV | 62 mV | 75 mV | extracted front end, CI | printed |
| pedestal at the read instant, zero input, nominal devices | ≤ 1 mV (own row) | 0.058 mV | 0.102 mV | 0.036 mV | extracted front end, CI | met |
| SFDR, 283.2 MHz, 128 samples | ≥ 50 dB (58 dB stretch at tt) | 59.7 dB | 59.8 dB | 57.7 dB | extracted front end, CI | met |
| SFDR, 1.7578 GHz (45/32 fs), 32 samples | ≥ 50 dB at tt (own row) | 51.7 dB |  |  | extracted front end, CI | met |
| hold-mode feedthrough, 600 MHz | ≤ −55 dB (−65 dB stretch) | −74.7 dB | −74.5 dB | −73.1 dB | extracted front end, CI | met |
| held output motion, 300 to 390 ps into hold, 600 MHz | printed | 1.95 mV | 1.56 mV | 1.75 mV | extracted front end, CI | printed |
| track bandwidth, whole circuit | ≥ 2 GHz | 3.88 GHz | 3.53 GHz | 4.13 GHz | extracted front end, CI | met |
| track bandwidth, front end alone | ≥ 2 GHz | 3.26 GHz | 3.04 GHz | 3.40 GHz | extracted, th_front sign-off, CI | met |
| track bandwidth, core alone | ≥ 2 GHz | 3.31 GHz | 3.10 GHz | 3.43 GHz | extracted, th_core sign-off, CI | met |
| supply rejection, 100 MHz | ≥ 40 dB | 55.8 dB | 58.8 dB | 55.1 dB | extracted front end, CI | met |
| gain at code 0 (held) | ≤ −1 dB | −2.04 dB | −1.97 dB | −2.17 dB | extracted front end, CI | met |
| gain at code 0 (held), 3.0 and 3.6 V at 85 °C | ≤ −1 dB (own row) | −2.22, −2.28 dB | −2.36, −2.41 dB | −2.10, −2.17 dB | extracted front end, CI | met |
| gain at code 255 (held) | ≥ +1 dB | +1.80 dB | +1.66 dB | +1.74 dB | extracted front end, CI | met |
| gain at code 255 (held), 3.0 and 3.6 V at 85 °C | ≥ +1 dB (own row) | +1.61, +1.55 dB | +1.20, +1.15 dB | +1.80, +1.74 dB | extracted front end, CI | met |
| largest gain step | ≤ 0.1 dB | 0.072 dB (0.076 dB over 16 seeds) | 0.065 dB | 0.074 dB | extracted front end, CI | met |
| smallest gain step | ≥ 0 dB | 0.0089 dB (0.0085 dB over 16 seeds) | 0.0086 dB | 0.0090 dB | extracted front end, CI | met |
| offset after trim, 16 seeds | within ±1 mV | −0.08 to +0.10 mV | −0.14 to +0.13 mV | −0.11 to +0.11 mV | extracted front end, CI | met |
| offset before trim, 16 seeds | reported | σ 40.8 mV | σ 42.8 mV | σ 38.3 mV | extracted front end, CI | reported |
| power | ≤ 100 mW at tt | 96.2 mW |  |  | extracted front end, CI | met |
| held output settling, 300 ps into hold | ≤ 0.1 % of the step (own row) | 0.126 % | 0.240 % | 0.089 % | extracted front end, CI | not met at tt and ss_cold, pending |
| self-heating tail after a full-scale step | printed | 1.72 %, 12.0 ns | 1.69 %, 11.9 ns | 1.65 %, 12.0 ns | extracted front end, CI | printed |
| power-up, 1 µs after the ramp | ≤ 1 % (own row) | 0.10 % | 0.10 % | 0.12 % | extracted front end, CI | met |
| first held sample after a 3.4 ns parked hold | ≤ 1 % (own row) | 0.046 % | 0.036 % | 0.050 % | extracted front end, CI | met |
| highest HBT Vce, 3.0 and 3.6 V at −20 and 85 °C | ≤ 1.5 V | 1.455 V | 1.460 V | 1.437 V | extracted front end, CI | met |
| highest HBT Vce, same points, input common mode 0.45 and 0.75 V below VCC | ≤ 1.5 V (own row) | 1.447 V | 1.451 V | 1.464 V | extracted front end, CI | met |
| highest Vbc of Q3 and Q7, same points | ≤ 0 V (own row) | −0.059 V | −0.063 V | −0.055 V | extracted front end, CI | met |
| model against transistors, held gain at every gain code, Icarus and Verilator | ≤ 0.05 dB | 0.0069 dB | 0.0048 dB | 0.0124 dB | model bench, front end extracted, CI | met |

Power is 96.2 mW against 88.1 mW for the first drawn core: the clock-line sinks and the
samplers' pull-down tails were raised for the hold edge at 1.76 GHz (design notes, Drawn front
end), so power is now the thinnest margin. At the nominal common mode the highest Vce is Q7's at every
crossing; with the input common mode at an end of its range it is Q1's, Q3's or Q7's. The
crossings of the ranges are in doc/crossings.md.

Every row not met, and every part not built yet, stands in signoff/pending with its reason.

## Layout

![th_front layout](doc/th_front_layout.png)

The front end is drawn as one leaf, th_front: the core's cell in the middle, both input buffers
above it and the clock driver below it on the axis (`layout/th_front.py`). The core
(`layout/th_core.py`) draws its P half once and mirrors it, so every N net is the exact image of
its P twin; shared nets and supplies run on spines beside the axis, and the clock lines rise on
the axis between grounded lines into the core's clock channel. The devices on H, B and e2, and
the pull-down and release devices with their guards, sit next to the axis. Each side's four
50 fF hold units form a 2 x 2 block in a ring of dummies on a grounded Metal5 sheet, strapped on
TopMetal1. The A wires come down the outer edges to the input diodes' row, away from H, and OP
and ON leave on their own spines beside the axis. Both scripts use one module of kit devices and
the row placer (`layout/devices.py`); there is no router or generator library. `make extract`
runs the kit's DRC and the LVS match on both cells and prints the wiring of H, B, e2 and the
clock lines with the worst P/N difference; `make layout-png` redraws the picture.

## Using it

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy, pytest
and the klayout module, Magic and Netgen, Icarus Verilog 13 and Verilator 5 (with g++) for the
model, and `signoff`, the project's sign-off tool. `make plots` also needs matplotlib
(requirements-plots.txt). Only a run
of `signoff` whose last line is `SIGNOFF PASS` is signed off. While any row stands in
`signoff/pending`, the last line is `SIGNOFF OPEN`.

```
make sim CORNER=ss VCC=3.0 TEMP=-20   # whole circuit, drawn front end extracted, 128 held samples: SFDR, held error
make test                              # measurement-script tests and the stress-probe check
make layout && make extract            # th_core and th_front GDS, the kit's DRC on one thread, LVS, wiring
make crossings                         # function and stress at the crossings of the ranges
make sfdr-sweep                        # SFDR, HD2 and HD3 from 107 MHz to 2.16 GHz at three corners
make trim-sweep                        # every gain and offset code at every corner, doc/trim
make model-check                       # the model against the sweep and the transistor benches
make plots                             # the datasheet's curves at tt, doc/plots
make compare                           # feedthrough against a plain switched emitter follower, doc/compare.md
```

doc/datasheet.md is the datasheet: pins and levels, results by corner, the curves, the trim
tables, noise, power by block, the layout, and the real-number model (model/cirtrak.sv) with
how to run it in Icarus and Verilator.

`make sim` takes CORNER as tt, ss or ff (ss takes the kit's wcs resistors, capacitors and HBTs,
ff the bcs ones), any VCC and any TEMP, and prints `sfdr_db` and `held_error_pct` and the
netlist they came from. It draws and extracts the front end first and simulates it from its
extraction; `NETLIST=schematic` runs every block from its schematic instead. The 106 ns
transient takes about 10 minutes, and a line is printed at every tenth of it. Its run folder is
build/sim/. `make signoff` runs the whole circuit's sign-off and `bash .ci/run` is what
CI runs. `make probes` rewrites the stress bench's per-HBT probes after a netlist change.
`make crossings` writes doc/crossings.md; on commit 1daf4c6 the function and stress benches met
their rows at all four crossings (Vce 1.40 to 1.45 V, follower Vbc −0.03 to −0.13 V, extracted
front end). `make trim-sweep` writes
doc/trim/CORNER_gain.csv and CORNER_offset.csv. Its gain sweeps at all three corners agree with
the trim bench's 256 codes built from 14 within 0.0026 dB at tt, 0.0024 dB at ss_cold and
0.0071 dB at ff_hot, and no gain or offset code steps down at any corner swept. `make model-check` writes
doc/model_check.md: the model's held gain is within 0.0071, 0.0036 and 0.0190 dB of the sweep at
every code, and its offset within the figures that doc/model_check.md lists for each corner.

After power-up the circuit needs about 125 to 200 ns after VCC reaches its final value before its
held samples are within 1 % of full scale of their settled values (powerup bench: VCC ramped from
0 V in 100 ns, clock parked in track during the ramp). Allow 1 µs.

## Pins

| pin | level |
|---|---|
| VCC | 3.0 to 3.6 V |
| VDDD | 1.2 V ±10 %, trim-code receivers only, a quiet supply kept apart from switching logic |
| IBIAS | 100 µA from the bench into the pin, which sits at 1.9 to 2.2 V |
| INP, INN | common mode VCC − 0.6 V (±0.15 V), 0.6 Vppd full scale, from 50 Ω |
| CLKP, CLKN | CML, terminated on chip by 50 Ω per side to VCC − 0.3 V; track while CLKP > CLKN; a stopped clock rests in track |
| OUTP, OUTN | common mode about VCC − 1.55 V, each loaded by the next stage (200 fF) |
| GAIN7 … GAIN0 | gain code at 0 or VDDD, coarse bits 7 to 4, fine bits 3 to 0 |
| OFS9 … OFS0 | offset code at 0 or VDDD, offset binary (512 is zero) |

## Benches

Every bench drives the whole circuit (`benches/testbench.inc`): inputs through 50 Ω per side,
the clock from a source of ±0.4 V per side about VCC − 0.3 V through 50 Ω (0.8 Vppd at the pins),
30 ps edges (0 to 100 %), 800 ps period, bias by a 100 µA current into IBIAS, and 200 fF cap_cmim
per output. Every internal net of an undrawn block carries an estimated wire load of 2 fF to
ground, and every net between undrawn blocks 10 fF; the drawn front end carries its extracted
wiring. Every MOS carries its junction areas.

| bench | what it runs |
|---|---|
| function | 58.59375 MHz, 0.6 Vppd, mid codes, 32 held samples read 300 ps into hold; worst residual after a fit of gain, offset and aperture delay, in % of 0.6 V. Also the switch order on both edges, H's common-mode step at the hold edge and the dip of H at the track edge |
| pedestal | zero input, mid codes, nominal devices, clocked; the largest differential output at the read instant, 300 ps into hold, over four holds; the dip of H at three hold-to-track edges, as the function bench measures it |
| sfdr | 283.203125 MHz (29/128 fs), 128 coherent held samples, unwindowed FFT |
| sfdr_hf | 1.7578125 GHz (45/32 fs, folded to bin 13), 32 coherent held samples after ten start-up holds, at tt |
| feedthrough | clocked, 600 MHz, twice: once live, once with the input frozen by a bench sample-and-hold from 100 ps after each hold edge to the next track edge. The difference of the outputs in hold is regressed on the input's motion since the freeze, delayed by 55 ps, with an intercept per hold, and referred to the held gain. The held nodes of the two runs must agree within 0.01 % of full scale at the freeze. The live run also prints how far the held output moves from 300 to 390 ps into hold, worst hold |
| bandwidth | clock parked in track, AC from the differential input to the output, referred to 100 MHz |
| psrr | clocked, zero input, 50 mVpp at 100 MHz on VCC, codes at both ends; held output at 100 MHz referred to the input through the track gain |
| trim | track gain at 14 codes by operating points, every other code from fitted bit weights and superposition of the DAC cells, corrected by the held gain measured clocked at codes 0 and 255 |
| trim_held | the trim bench's held runs alone (codes 0 and 255), at 3.0 and 3.6 V and 85 °C at every corner |
| offset | gain code for unity from the track gain at codes 0 and 128, offset slope from one more operating point at offset code 768, one clocked pass for the pedestal, then up to three track operating points that walk the code in, each read as held by adding the pedestal |
| power | clocked, full-scale input, mean power from VCC, VDDD and the bias pin |
| stress | clocked, 600 MHz full scale, codes at both ends, a 3.4 ns parked hold; the highest Vce and Vbc and the lowest Vce of every HBT over time, and the highest Vbc of the post-hold followers Q3 and Q7. The drawn front end's inner nets are probed by their extracted names (x1/n becomes x1_n, as in xdut.xfront.xcore_xsp_b), so it runs on the extracted front end only |
| stress_cm | clocked, full scale at fs/2 with each peak 40 ps after a hold edge, codes at the top and then the bottom, the input common mode 0.45 or 0.75 V below VCC; the highest Vce of every HBT over 3.35 ns |
| settling | a full-scale input step each way, landing at the start of a track phase; held samples 300 ps into hold against the same run's settled level plus its fitted self-heating tail (1 to 25 ns), so the tail is reported apart |
| powerup | VCC from 0 V in 100 ns with input and clock levels following it, clock parked in track until 1 µs after the ramp; six held samples against a settled run |
| recovery | a 3.4 ns parked hold; the first held sample after it against a run without the park, and the droop from 300 ps to 3.3 ns into the park |
| model | a command bench: the DACs, the gain cell and the extracted front end (the core read at its inner inputs ap and an) by operating points and short clocked runs give the model's parameters, the trim bench's own analyses give the transistors' held gain at every code, and the model runs in Icarus and in Verilator. It prints the worse simulator's largest gain difference over all 256 codes and the model's fine step |

The core alone is judged by `signoff/th_core.toml`: DRC, LVS and its track bandwidth
(core_bandwidth bench, the clock driver parking the lines in track, the gain cell's input pair as
its load). The front end alone is judged by `signoff/th_front.toml` the same way, with its track
bandwidth from the 50 Ω sources (front_bandwidth bench, its own clock driver parking the lines). The block benches in benches/blocks run one block with its neighbours' loads, for
design work. `make crossings` runs the function and stress benches at the crossings with the
front end extracted (`scripts/run_deck.py --extracted th_front=FILE` swaps a cell for its netlist).

## Planted faults

| fault | what the patch does | row it fails |
|---|---|---|
| clamp_node | the clamp diode's emitter on A instead of B, in the sampler's netlist and the layout script alike | hold_dip_zero, the dip measure on the pedestal run (551 to 579 mV at the three corners against 100 mV, CI run of 79128dd) |
| gain_mirror | the gain DAC's fine mirrors 1:1 instead of 2:1 | gain_trim_monotonic (−0.159 to −0.160 dB at the three corners, CI run of 79128dd) |
| core_layout | a dummy hold unit strapped to HP in the core's layout script alone (th_core sign-off) | lvs |
| front_layout | the clock driver's CLKTN follower and sink resistor drawn onto CLKTP, in the front end's layout script alone (th_front sign-off) | lvs |

The gain-mirror fault doubles every fine cell's current, so the carries step the gain down while
the largest step stays at 0.035 dB, inside the 0.1 dB step row. The model follows the fault: the
model bench on the patched copy at tt (signoff sim, core extracted) read a fine mirror ratio of
1.019 against 0.516 and a fine step (`model.fine_step_db`) of 0.0245 dB against 0.0126 dB, with
its gain error still 0.0072 dB.

## Continuous integration

`.ci/run` installs what it uses, runs `make test`, draws the core and the front end with `make
layout`, then runs `signoff run` on every configuration in signoff/, prints the run time of every
bench by corner, the CPU time of the whole run and the machine's load average before and after,
and prints signoff/pending. The whole run on commit 79128dd took 26 minutes on 8 cores and 177
CPU-minutes, within the 200 CPU-minutes aimed at; the calibration engine's bench and flow still
have to fit. On a 2-core machine that is about 90 minutes of runs, inside the 120-minute limit
(not tried). Offset (33 minutes of runs), trim (33), SFDR (23), stress (15) and the stress runs at
the ends of the input common mode (9) cost most. The run before it (094e422, R_E at 849 Ω and no
retry in the offset bench) took 180 CPU-minutes, and the earlier runs of 1daf4c6 and bd78468
took 195 and 198, so the run-time table moves by 10 % or more between runs. Both planted faults took
114 s; the clamp fault reruns the 5.4 ns pedestal bench rather than the 28.6 ns function bench.

The run-time table adds up each run's wall time, which is its CPU time only while no more runs
than cores share the machine, and CPU time itself grows with the machine's load. Twelve offset
runs at once on the 8 cores took 38 % more CPU time each than one run alone. The first drawn
core's tree (b3b91c0) took 167 CPU-minutes; the drawn front end's extracted wiring, its new rows
(pedestal_symmetry, sfdr_hf, front_bandwidth) and the larger netlist added the rest.
