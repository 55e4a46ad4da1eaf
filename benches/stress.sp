Cirtrak stress: clocked, 600 MHz full scale, trim codes at both ends, then a parked hold
.include blocks.inc
.param gain_code=0 ofs_code=0 ripple=0 fripple=100e6
.include testbench.inc

VINP inp_emf 0 dc {vdd-0.6} sin({vdd-0.6} 0.15 600e6)
VINN inn_emf 0 dc {vdd-0.6} sin({vdd-0.6} -0.15 600e6)

* clock parked in hold from 13.85 ns to 17.2 ns, both ends inside a hold phase
VCKPP ckp_pulse 0 dc {vdd-0.3+0.4} pulse({vdd-0.3+0.4} {vdd-0.3-0.4} 1n 30p 30p 370p 800p)
VCKNP ckn_pulse 0 dc {vdd-0.3-0.4} pulse({vdd-0.3-0.4} {vdd-0.3+0.4} 1n 30p 30p 370p 800p)
BCKP ckp_emf 0 v = (time > 13.85n && time < 17.2n) ? {vdd-0.3-0.4} : v(ckp_pulse)
BCKN ckn_emf 0 v = (time > 13.85n && time < 17.2n) ? {vdd-0.3+0.4} : v(ckn_pulse)

.include stress_saves.inc
.options method=gear reltol=1e-4
.control
set num_threads=1
set vce_max = -10
set vce_min = 10
set vbc_max = -10

op
let level = v(vddd)
set logic = "$&level"

foreach end low high
  if $end = low
    let bit = 0
  else
    let bit = $logic
  end
  foreach source vgain7 vgain6 vgain5 vgain4 vgain3 vgain2 vgain1 vgain0 vofs9 vofs8 vofs7 vofs6 vofs5 vofs4 vofs3 vofs2 vofs1 vofs0
    alter $source dc = $&bit
  end
  tran 2p 20n 0 5p
.include stress_probes.inc
  echo "codes $end: vce_max $vce_max at $vce_max_at, vce_min $vce_min at $vce_min_at, vbc_max $vbc_max at $vbc_max_at"
end

echo "vce_max_v = $vce_max"
echo "vce_min_v = $vce_min"
echo "vbc_max_v = $vbc_max"
.endc
.end
