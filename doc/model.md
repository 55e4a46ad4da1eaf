# Cirtrak real-number model

`model/cirtrak.sv` is a behavioural model of the whole Cirtrak chip for the ADC's Icarus and
Verilator runs. It has one state, the held node, referred to the input. In track that node
follows the differential input through one pole at the core's tracked bandwidth. From the hold
edge (CLKP falling below CLKN) it stands still but for its droop, and the output is that value
times the held-to-track ratio plus the feedthrough of the input's motion since the edge. The
gain follows the gain DAC's cell currents through the gain cell's law, and the offset follows
the offset DAC's cells, whose current carries the DAC's supply coupling. The module contains no
synthesisable logic and steps itself every `STEP_PS` picoseconds.

## Ports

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

## Equations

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

In hold the output also steps by PEDESTAL_V, the differential pedestal that the hold edge leaves
at zero input (about −17 mV at tt), and the held node moves by DROOP_V_PER_S − DROOP_PER_S × held
per second. The
feedthrough term is FEEDTHROUGH × (cos φ Δvin + sin φ Δv̇in / ω), with φ = FEEDTHROUGH_DEG,
ω = 2π FEEDTHROUGH_HZ and Δ the change since the hold edge. For a sine at FEEDTHROUGH_HZ this
is exactly the measured magnitude and phase, and at other frequencies it is an approximation.

## Parameters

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
| PEDESTAL_V | V | output step at the hold edge with zero input, read 285 ps into hold less the model's own droop up to then | core with the gain cell and DACs, clocked at codes 0 and 255, mean of the two |
| DROOP_V_PER_S, DROOP_PER_S | V/s, 1/s | droop over a parked hold | core alone, clocked |
| FEEDTHROUGH, FEEDTHROUGH_DEG, FEEDTHROUGH_HZ | , °, Hz | hold-mode feedthrough at 600 MHz, referred to the held gain | core alone, a live and a frozen sine |
| OUT_DROP_V | V | output common mode below VCC | gain cell, operating points |

## Running it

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

## The model bench

`signoff sim -j 2 signoff/cirtrak.toml model --corner CORNER` runs `scripts/model_bench.py`. It
simulates the block decks in benches/model at the corner through the sign-off's header and
netlist, with th_core extracted. The DAC deck runs first and its currents feed the gain cell in
the other decks, so each block sees its neighbour's real currents and levels. The trim bench's
own deck runs beside them and gives the transistors' held gain at every code, built by
scripts/trim.py. The bench then runs the testbench in both simulators and prints
`gain_error_db`, the largest |model − transistors| of held gain over all 256 codes in the worse
simulator, `fine_step_db`, the model's mean gain change of one fine LSB, every parameter, and
its own CPU time. The specification's limit on gain_error_db is 0.05 dB.

## Results

Model bench, `signoff sim -j 2 signoff/cirtrak.toml model --corner CORNER --samples 0`, with
th_core extracted and the other blocks from their schematics. Icarus and Verilator gave the
same figures to the last printed digit.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain_error_db (limit 0.05 dB), worst code | 0.0068, code 131 | 0.0027, code 30 | 0.0145, code 131 |
| fine_step_db | 0.0126 | 0.0120 | 0.0129 |
| GAIN_FINE_RATIO | 0.516 | 0.522 | 0.521 |
| held ratio at codes 0 and 255 | −0.334, −0.346 dB | −0.286, −0.300 dB | −0.368, −0.374 dB |
| TRACK_BW_HZ | 3.77 GHz | 3.51 GHz | 3.96 GHz |
| feedthrough at 600 MHz, core alone | −80.1 dB | −78.6 dB | −80.5 dB |
| OFFSET_SUPPLY_PER_V | 0.91 %/V | 0.40 %/V | 1.16 %/V |
| CPU time of the bench | 5.6 min | 8.0 min | 6.8 min |

Two of these differ from the chip's own rows, and a user of the model should know it. The
track pole is the core's with the gain cell and the top cell's wire loads on it, so it sits
below the whole circuit's bandwidth (4.35 GHz at tt, bandwidth bench in CI). The feedthrough is the core's alone, as
the model bench measures it, and the whole circuit's feedthrough bench reads about 10 dB more
(−70.7 dB at tt in CI), so the model is optimistic there. DROOP_V_PER_S, the drift at zero input,
is read 0.6 to 1.0 ns into a parked hold, and on the extracted core it is mostly the tail of a
differential pedestal that decays over about 250 ps (a scratch run of the core deck at tt) rather
than a leak. The offset trim
removes it, together with the rest of the offset.
