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
.save v(xdut.xfront.clktp) v(xdut.xfront.clktn) v(xdut.xfront.clkhp) v(xdut.xfront.clkhn) v(xdut.xfront.xcore_hp) v(xdut.xfront.xcore_hn)
.options method=gear reltol=1e-4
.control
set num_threads=1
tran 2p 28.6n 0 10p

* switch order on both edges
* Stage 1 must be off before stage 2 pulls B down, and stage 2 off before stage 1 draws from
* H. A pair passes 10 % of its tail at -Vt ln 9, about -57 mV, which marks on and off here.
* Every edge has its own measure names, since a failed measure keeps an old value.
let stage1 = v(xdut.xfront.clktp) - v(xdut.xfront.clktn)
let stage2 = v(xdut.xfront.clkhn) - v(xdut.xfront.clkhp)
let hcm = (v(xdut.xfront.xcore_hp) + v(xdut.xfront.xcore_hn))/2
set gap_min = 1e6
set step_max = 0
set dip_max = 0
set edge = 0
foreach start 8.9n 16.9n 24.9n
  let next = $edge + 1
  set edge = "$&next"
  meas tran stage1_off_$edge when stage1=-0.057 fall=1 td=$start
  meas tran stage2_on_$edge when stage2=-0.057 rise=1 td=$start
  meas tran stage2_off_$edge when stage2=-0.057 fall=1 td=$start
  meas tran stage1_on_$edge when stage1=-0.057 rise=1 td=$start
  let gap = (stage2_on_$edge - stage1_off_$edge)*1e12
  if gap < $gap_min
    set gap_min = "$&gap"
  end
  let gap = (stage1_on_$edge - stage2_off_$edge)*1e12
  if gap < $gap_min
    set gap_min = "$&gap"
  end

  * common-mode step of H at the hold edge
  let before = stage1_off_$edge - 20e-12
  let after = stage1_off_$edge + 100e-12
  meas tran hcm_track_$edge find hcm at=$&before
  meas tran hcm_hold_$edge find hcm at=$&after
  let step = abs(hcm_hold_$edge - hcm_track_$edge)*1e3
  if step > $step_max
    set step_max = "$&step"
  end

.include hold_dip.inc
end
echo "edge_gap_min_ps = $gap_min"
echo "h_cm_step_mv = $step_max"
echo "h_dip_mv = $dip_max"
set wr_singlescale
set wr_vecnames
let vin = v(inp)-v(inn)
let clk = v(clkp)-v(clkn)
let vout = v(outp)-v(outn)
wrdata held.txt vin clk vout
.endc
.end
