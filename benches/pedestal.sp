Cirtrak pedestal symmetry and hold dip: zero input, mid codes, differential output 300 ps into each hold
.include blocks.inc
.param gain_code=128 ofs_code=512 ripple=0 fripple=100e6
.param gain_step=0 ofs_step=0 code_time=1
.include testbench.inc

* both inputs at the common mode
VINP inp_emf 0 dc {vdd-0.6}
VINN inn_emf 0 dc {vdd-0.6}

.include clock.inc

.save v(clkp) v(clkn) v(outp) v(outn)
.save v(xdut.xfront.clktp) v(xdut.xfront.clktn) v(xdut.xfront.xcore_hp) v(xdut.xfront.xcore_hn)
.options method=gear reltol=1e-4
.control
set num_threads=1
tran 2p 5.4n 0 10p

* holds 3 to 6, read 300 ps after the hold edge at the pins
* Each hold has its own measure names, since a failed measure keeps an old value.
let clk = v(clkp) - v(clkn)
let vout = v(outp) - v(outn)
set worst = 0
foreach hold 3 4 5 6
  meas tran edge_$hold when clk=0 fall=$hold
  let read = edge_$hold + 300e-12
  meas tran held_$hold find vout at=$&read
  let level = abs(held_$hold)*1e3
  echo "hold $hold: $&level mV"
  if level > $worst
    set worst = "$&level"
  end
end
echo "pedestal_mv = $worst"

* dip of H at three hold-to-track edges
let stage1 = v(xdut.xfront.clktp) - v(xdut.xfront.clktn)
set dip_max = 0
set edge = 0
foreach start 2.9n 3.7n 4.5n
  let next = $edge + 1
  set edge = "$&next"
.include hold_dip.inc
end
echo "h_dip_mv = $dip_max"
.endc
.end
