Cirtrak stress: clocked, 600 MHz full scale, trim codes at both ends, then a parked hold
.include blocks.inc
.param gain_code=255 ofs_code=1023 ripple=0 fripple=100e6
* The codes step at 5.8 ns, in a hold phase that holds a negative sample. A step at 4.9 ns,
* with a positive peak held, lifted Q7p's Vbc to -12 mV at ss_cold, -20 C and 3.6 V.
.param gain_step=-255 ofs_step=-1023 code_time=5.8n
.include testbench.inc

* full-scale input, 867 ps late
* The delay places the peaks against the clock: a positive one late in the track phase at
* 4.6 ns, at the top codes, a negative one at the end of track at 7.1 ns, and a positive one
* 65 ps ahead of the hold edge at 8 ns, whose sample stays parked.
VINP inp_emf 0 dc {vdd-0.6} sin({vdd-0.6} 0.15 600e6 866.7p)
VINN inn_emf 0 dc {vdd-0.6} sin({vdd-0.6} -0.15 600e6 866.7p)

* clock from 0 ns, parked in hold from 8.05 ns to 11.4 ns, both ends inside a hold phase
* The HBTs' self-heating settles over about 5 ns once the clock runs, and the clamp diode's
* lowest Vce at 7.1 ns still reads up to 0.94 mV short of a 20 ns run. So the clock starts at
* once and the park comes as late as the run allows.
VCKPP ckp_pulse 0 dc {vdd-0.3+0.4} pulse({vdd-0.3+0.4} {vdd-0.3-0.4} 0 30p 30p 370p 800p)
VCKNP ckn_pulse 0 dc {vdd-0.3-0.4} pulse({vdd-0.3-0.4} {vdd-0.3+0.4} 0 30p 30p 370p 800p)
BCKP ckp_emf 0 v = (time > 8.05n && time < 11.4n) ? {vdd-0.3-0.4} : v(ckp_pulse)
BCKN ckn_emf 0 v = (time > 8.05n && time < 11.4n) ? {vdd-0.3+0.4} : v(ckn_pulse)

.include stress_saves.inc
* On the 20 ns sequence the peaks read within 0.4 mV of reltol=1e-4, in three quarters of the time.
.options method=gear reltol=3e-4
.control
set num_threads=1
set vce_max = -10
set vce_min = 10
set vbc_max = -10
set follower_vbc = -10

* top codes to 5.8 ns, bottom codes after, one transient
* The run starts at the top codes because at -20 C and 3.6 V the operating point at the
* bottom codes does not converge from scratch.
tran 2p 12.1n 0 5p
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
