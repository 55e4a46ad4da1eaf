Cirtrak function: 0.6 Vppd at 3/64 fs, 32 held samples, mid codes
.include blocks.inc
.param gain_code=128 ofs_code=512 ripple=0 fripple=100e6
.param gain_step=0 ofs_step=0 code_time=1
.include testbench.inc

* input, 58.59375 MHz
VINP inp_emf 0 dc {vdd-0.6} sin({vdd-0.6} 0.15 58.59375e6)
VINN inn_emf 0 dc {vdd-0.6} sin({vdd-0.6} -0.15 58.59375e6)

.include clock.inc

.save v(inp) v(inn) v(clkp) v(clkn) v(outp) v(outn)
.save v(xdut.clktp) v(xdut.clktn) v(xdut.clkhp) v(xdut.clkhn)
.options method=gear reltol=1e-4
.control
set num_threads=1
tran 2p 28.6n 0 5p

* switch order on both edges
* Stage 1 must be off before stage 2 pulls B down, and stage 2 off before stage 1 draws from
* H. A pair passes 10 % of its tail at -Vt ln 9, about -57 mV, which marks on and off here.
let stage1 = v(xdut.clktp) - v(xdut.clktn)
let stage2 = v(xdut.clkhn) - v(xdut.clkhp)
set gap_min = 1e6
foreach start 8.9n 16.9n 24.9n
  meas tran stage1_off when stage1=-0.057 fall=1 td=$start
  meas tran stage2_on when stage2=-0.057 rise=1 td=$start
  meas tran stage2_off when stage2=-0.057 fall=1 td=$start
  meas tran stage1_on when stage1=-0.057 rise=1 td=$start
  let gap = (stage2_on - stage1_off)*1e12
  if gap < $gap_min
    set gap_min = "$&gap"
  end
  let gap = (stage1_on - stage2_off)*1e12
  if gap < $gap_min
    set gap_min = "$&gap"
  end
end
echo "edge_gap_min_ps = $gap_min"
set wr_singlescale
set wr_vecnames
let vin = v(inp)-v(inn)
let clk = v(clkp)-v(clkn)
let vout = v(outp)-v(outn)
wrdata held.txt vin clk vout
.endc
.end
