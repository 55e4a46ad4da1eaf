Cirtrak power: clocked at 1.25 GS/s, 0.6 Vppd full-scale input
.include blocks.inc
.param gain_code=128 ofs_code=512 ripple=0 fripple=100e6
.param gain_step=0 ofs_step=0 code_time=1
.include testbench.inc

VINP inp_emf 0 dc {vdd-0.6} sin({vdd-0.6} 0.15 283.203125e6)
VINN inn_emf 0 dc {vdd-0.6} sin({vdd-0.6} -0.15 283.203125e6)

.include clock.inc

.save v(vcc) v(vddd) v(ibias) i(VCC) i(VDDD)
.options method=gear reltol=1e-4
.control
set num_threads=1
tran 2p 9.0n 0 5p

* eight whole clock periods after start-up
let pvcc = -v(vcc)*i(VCC)
let pvddd = -v(vddd)*i(VDDD)
let pbias = v(ibias)*100e-6
meas tran pcc avg pvcc from=2.6n to=9.0n
meas tran pdd avg pvddd from=2.6n to=9.0n
meas tran pib avg pbias from=2.6n to=9.0n
let power_mw = (pcc + pdd + pib)*1e3
echo "power_mw = $&power_mw"
let pvddd_mw = pdd*1e3
echo "vddd_mw = $&pvddd_mw"
.endc
.end
