Cirtrak stress: clocked, 600 MHz full scale, trim codes at both ends, then a parked hold
.include blocks.inc
.param gain_code=255 ofs_code=1023 ripple=0 fripple=100e6
.param gain_step=-255 ofs_step=-1023 code_time=10n
.include testbench.inc

VINP inp_emf 0 dc {vdd-0.6} sin({vdd-0.6} 0.15 600e6)
VINN inn_emf 0 dc {vdd-0.6} sin({vdd-0.6} -0.15 600e6)

* clock parked in hold from 13.85 ns to 17.2 ns, both ends inside a hold phase
VCKPP ckp_pulse 0 dc {vdd-0.3+0.4} pulse({vdd-0.3+0.4} {vdd-0.3-0.4} 1n 30p 30p 370p 800p)
VCKNP ckn_pulse 0 dc {vdd-0.3-0.4} pulse({vdd-0.3-0.4} {vdd-0.3+0.4} 1n 30p 30p 370p 800p)
BCKP ckp_emf 0 v = (time > 13.85n && time < 17.2n) ? {vdd-0.3-0.4} : v(ckp_pulse)
BCKN ckn_emf 0 v = (time > 13.85n && time < 17.2n) ? {vdd-0.3+0.4} : v(ckn_pulse)

.include stress_saves.inc
* The peaks read within 0.4 mV of reltol=1e-4 here, in three quarters of the time.
.options method=gear reltol=3e-4
.control
set num_threads=1
set vce_max = -10
set vce_min = 10
set vbc_max = -10
set follower_vbc = -10

* top codes to 10 ns, bottom codes after, one transient
* The run starts at the top codes because at -20 C and 3.6 V the operating point at the
* bottom codes does not converge from scratch.
tran 2p 20n 0 5p
.include stress_probes.inc
echo "vce_max at $vce_max_at, vce_min at $vce_min_at, vbc_max at $vbc_max_at"
echo "vce_max_v = $vce_max"
echo "vce_min_v = $vce_min"
echo "vbc_max_v = $vbc_max"
if $follower_vbc = -10
  echo "Error: no follower probe ran"
  quit 1
end
echo "follower_vbc at $follower_vbc_at"
echo "follower_vbc_v = $follower_vbc"
.endc
.end
