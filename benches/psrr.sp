Cirtrak supply rejection: 50 mVpp at 100 MHz on VCC, clocked, zero input, codes at both ends
.include blocks.inc
.param gain_code=0 ofs_code=0 ripple=0.05 fripple=100e6
.param gain_step=0 ofs_step=0 code_time=1
.include testbench.inc

* zero differential input: VINP is swept for the gain, INN mirrors it about the common mode
VINP inp_emf 0 dc {vdd-0.6}
BINN inn_emf 0 v = 2*({vdd}-0.6) - v(inp_emf)

.include clock.inc

.save v(vcc) v(vddd) v(clkp) v(clkn) v(outp) v(outn)
.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let level = v(vcc) - 0.6 + 0.05
set vhi = "$&level"
let level = v(vcc) - 0.6 - 0.05
set vlo = "$&level"
let level = v(vcc) - 0.6
set vcm = "$&level"
echo "end gain" > psrr.txt

* track gain at both code ends, ripple off in the operating points
* The gains come first because a DC sweep run after a transient has converged to a second
* operating point with the clock lines low.
foreach code 0 255
  if $code = 0
    set end = low
    alter vocode dc = 0
  else
    set end = high
    alter vocode dc = 1023
  end
  alter vgcode dc = $code
  dc vinp $vlo $vhi 0.1
  let vout = v(outp) - v(outn)
  let gain = (vout[1] - vout[0])/0.2
  echo "$end $&gain" >> psrr.txt
end
alter vinp dc = $vcm

* 27 clock periods with ripple: 2 to settle, 25 coherent with 100 MHz
foreach code 0 255
  if $code = 0
    set file = psrr_low.txt
    alter vocode dc = 0
  else
    set file = psrr_high.txt
    alter vocode dc = 1023
  end
  alter vgcode dc = $code
  tran 2p 22.6n 0 10p
  let supply = v(vcc)
  let clk = v(clkp) - v(clkn)
  let vout = v(outp) - v(outn)
  wrdata $file supply clk vout
end
.endc
.end
