Cirtrak SFDR: 0.6 Vppd at 29/128 fs, 128 coherent held samples
.include blocks.inc
.param gain_code=128 ofs_code=512 ripple=0 fripple=100e6
.param gain_step=0 ofs_step=0 code_time=1
.include testbench.inc

* input, 283.203125 MHz
VINP inp_emf 0 dc {vdd-0.6} sin({vdd-0.6} 0.15 283.203125e6)
VINN inn_emf 0 dc {vdd-0.6} sin({vdd-0.6} -0.15 283.203125e6)

.include clock.inc

.save v(inp) v(inn) v(clkp) v(clkn) v(outp) v(outn)
.options method=gear reltol=1e-4
.control
set num_threads=1
* A 10 ps step limit reads within 0.1 dB of 5 ps here and runs a fifth faster.
tran 2p 106.2n 0 10p
set wr_singlescale
set wr_vecnames
let vin = v(inp)-v(inn)
let clk = v(clkp)-v(clkn)
let vout = v(outp)-v(outn)
wrdata held.txt vin clk vout
.endc
.end
