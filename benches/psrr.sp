Cirtrak supply rejection: 50 mVpp at 100 MHz on VCC, clocked, zero input, codes at both ends
.include blocks.inc
.param gain_code=0 ofs_code=0 ripple=0.05 fripple=100e6
.include testbench.inc

* zero differential input
VINP inp_emf 0 dc {vdd-0.6}
VINN inn_emf 0 dc {vdd-0.6}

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
let level = v(vddd)
set logic = "$&level"
echo "end gain" > psrr.txt

foreach end low high
  if $end = low
    let bit = 0
  else
    let bit = $logic
  end
  foreach source vgain7 vgain6 vgain5 vgain4 vgain3 vgain2 vgain1 vgain0 vofs9 vofs8 vofs7 vofs6 vofs5 vofs4 vofs3 vofs2 vofs1 vofs0
    alter $source dc = $&bit
  end

* track gain at this code, ripple off in the operating point
  alter vinp dc = $vhi
  alter vinn dc = $vlo
  op
  let up = v(outp) - v(outn)
  set track_up = "$&up"
  alter vinp dc = $vlo
  alter vinn dc = $vhi
  op
  let gain = ($track_up - (v(outp) - v(outn)))/0.2
  echo "$end $&gain" >> psrr.txt
  alter vinp dc = $vcm
  alter vinn dc = $vcm

* 27 clock periods with ripple: 2 to settle, 25 coherent with 100 MHz
  tran 2p 22.6n 0 5p
  let supply = v(vcc)
  let clk = v(clkp) - v(clkn)
  let vout = v(outp) - v(outn)
  wrdata psrr_$end.txt supply clk vout
end
.endc
.end
