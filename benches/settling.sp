Cirtrak settling: full-scale steps at the start of a track phase, held output over 25 ns after each
.include blocks.inc
.param gain_code=128 ofs_code=512 ripple=0 fripple=100e6
.param gain_step=0 ofs_step=0 code_time=1
.include testbench.inc

* input steps
* Each step ends 30 ps before a track edge, just after the previous sample was read, so the
* whole step has to be acquired within one track phase. Down at 4.53 ns, up 32 periods later.
.param low_p={vdd-0.75} high_p={vdd-0.45}
VINP inp_emf 0 dc {vdd-0.45} pwl(0 {high_p} 4.53n {high_p} 4.56n {low_p} 30.13n {low_p} 30.16n {high_p})
VINN inn_emf 0 dc {vdd-0.75} pwl(0 {low_p} 4.53n {low_p} 4.56n {high_p} 30.13n {high_p} 30.16n {low_p})

.include clock.inc

.save v(inp) v(inn) v(clkp) v(clkn) v(outp) v(outn) v(xdut.xfront.xcore_hp) v(xdut.xfront.xcore_hn)
.save v(xdut.op) v(xdut.on)
.options method=gear reltol=1e-4
.control
set num_threads=1
tran 2p 56.2n 0 10p

set wr_singlescale
set wr_vecnames
let vin = v(inp)-v(inn)
let clk = v(clkp)-v(clkn)
let vout = v(outp)-v(outn)
let hp = v(xdut.xfront.xcore_hp)
let hn = v(xdut.xfront.xcore_hn)
let vo = v(xdut.op)-v(xdut.on)
wrdata settle.txt vin clk vout hp hn vo
.endc
.end
