Cirtrak stress at an end of the input common-mode range: clocked, full scale at fs/2, codes at both ends
.include blocks.inc
* cm is the input common mode below VCC: 0.6 V nominal, 0.45 and 0.75 V at the ends of the range
.param cm=0.6
.param gain_code=255 ofs_code=1023 ripple=0 fripple=100e6
.param gain_step=-255 ofs_step=-1023 code_time=1.85n
.include testbench.inc

* full-scale input at fs/2
* Each peak lands 40 ps after a hold edge, where the follower's Vce peaks as the sink current
* moves from D1 to Q1: a positive and a negative one of INP at each end of the codes, which
* step in the hold phase between.
VINP inp_emf 0 dc {vdd-cm} sin({vdd-cm} 0.15 625e6 440p)
VINN inn_emf 0 dc {vdd-cm} sin({vdd-cm} -0.15 625e6 440p)

* clock from 0 ns, first hold phase from 0 to 0.4 ns
VCKP ckp_emf 0 dc {vdd-0.3+0.4} pulse({vdd-0.3+0.4} {vdd-0.3-0.4} 0 30p 30p 370p 800p)
VCKN ckn_emf 0 dc {vdd-0.3-0.4} pulse({vdd-0.3-0.4} {vdd-0.3+0.4} 0 30p 30p 370p 800p)

.include stress_saves.inc
.options method=gear reltol=3e-4
.control
set num_threads=1
set vce_max = -10
set vce_min = 10
set vbc_max = -10
set follower_vbc = -10

tran 2p 3.35n 0 5p
.include stress_probes.inc
echo "vce_max at $vce_max_at, vce_min at $vce_min_at, vbc_max at $vbc_max_at"
echo "vce_max_v = $vce_max"
echo "vbc_max_v = $vbc_max"
.endc
.end
