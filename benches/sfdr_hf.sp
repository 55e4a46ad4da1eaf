Cirtrak SFDR at high input frequency: 0.6 Vppd at 45/32 fs, 32 coherent held samples
.include blocks.inc
.param gain_code=128 ofs_code=512 ripple=0 fripple=100e6
.param gain_step=0 ofs_step=0 code_time=1
.include testbench.inc

* input, 1.7578125 GHz
* The held samples alias to bin 13 of 32; the second and third harmonics fold to bins 6 and 7.
VINP inp_emf 0 dc {vdd-0.6} sin({vdd-0.6} 0.15 1.7578125e9)
VINN inn_emf 0 dc {vdd-0.6} sin({vdd-0.6} -0.15 1.7578125e9)

.include clock.inc

.save v(inp) v(inn) v(clkp) v(clkn) v(outp) v(outn)
.options method=gear reltol=1e-4
.control
set num_threads=1
* Ten holds are dropped: after two, the start-up transient still leaves a skirt beside the
* fundamental near -55 dB.
tran 2p 34.6n 0 10p
set wr_singlescale
set wr_vecnames
let vin = v(inp)-v(inn)
let clk = v(clkp)-v(clkn)
let vout = v(outp)-v(outn)
wrdata held.txt vin clk vout
.endc
.end
