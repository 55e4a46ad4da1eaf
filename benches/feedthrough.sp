Cirtrak hold-mode feedthrough: 0.6 Vppd at 600 MHz, clocked, live and frozen input
.include blocks.inc
.param gain_code=128 ofs_code=512 ripple=0 fripple=100e6
.param gain_step=0 ofs_step=0 code_time=1
.include testbench.inc

* input sine, 600 MHz (12/25 fs)
VSP sinp 0 dc {vdd-0.6} sin({vdd-0.6} 0.15 600e6)
VSN sinn 0 dc {vdd-0.6} sin({vdd-0.6} -0.15 600e6)

* bench sample-and-hold
* In the frozen run the input stops 100 ps after each hold edge and moves on when the clock
* starts its next track edge, so both runs track the same sine and hold the same samples.
* Outside the freeze the source is the sine itself: a capacitor that tracks it through the
* switch lags it by R*C, which at 1 ohm and 1 pF is already 1 mV at 600 MHz.
VFRZ frz 0 dc 1 pulse(1 0 1.115n 1p 1p 284p 800p)
SFP sinp hsp frz 0 freeze
SFN sinn hsn frz 0 freeze
CFP hsp 0 1p
CFN hsn 0 1p
.model freeze sw vt=0.5 vh=0.1 ron=0.01 roff=1e12
VSEL sel 0 dc 0
BINP inp_emf 0 v = (v(sel) > 0.5 && v(frz) < 0.5) ? v(hsp) : v(sinp)
BINN inn_emf 0 v = (v(sel) > 0.5 && v(frz) < 0.5) ? v(hsn) : v(sinn)

.include clock.inc

.save v(inp) v(inn) v(clkp) v(clkn) v(outp) v(outn) v(xdut.xfront.xcore_hp) v(xdut.xfront.xcore_hn)
.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* live input
tran 2p 13.6n 0 10p
let vin = v(inp)-v(inn)
let clk = v(clkp)-v(clkn)
let vout = v(outp)-v(outn)
let vh = v(xdut.xfront.xcore_hp)-v(xdut.xfront.xcore_hn)
wrdata live.txt vin clk vout vh

* frozen input
alter vsel dc = 1
tran 2p 13.6n 0 10p
let vin = v(inp)-v(inn)
let clk = v(clkp)-v(clkn)
let vout = v(outp)-v(outn)
let vh = v(xdut.xfront.xcore_hp)-v(xdut.xfront.xcore_hn)
wrdata frozen.txt vin clk vout vh
.endc
.end
