Cirtrak parked-hold recovery: first held sample after a 3.4 ns parked hold, with and without the park
.include blocks.inc
.param gain_code=128 ofs_code=512 ripple=0 fripple=100e6
.param gain_step=0 ofs_step=0 code_time=1
.include testbench.inc

VINP inp_emf 0 dc {vdd-0.6} sin({vdd-0.6} 0.15 58.59375e6)
VINN inn_emf 0 dc {vdd-0.6} sin({vdd-0.6} -0.15 58.59375e6)

* clock parked in hold from 2.65 ns to 6.0 ns while v(park) is 1
* Both ends fall inside hold phases, so the held node sees one hold of 3.6 ns.
VCKPP ckp_pulse 0 dc {vdd-0.3+0.4} pulse({vdd-0.3+0.4} {vdd-0.3-0.4} 1n 30p 30p 370p 800p)
VCKNP ckn_pulse 0 dc {vdd-0.3-0.4} pulse({vdd-0.3-0.4} {vdd-0.3+0.4} 1n 30p 30p 370p 800p)
VPARK park 0 dc 0
BCKP ckp_emf 0 v = (v(park) > 0.5 && time > 2.65n && time < 6.0n) ? {vdd-0.3-0.4} : v(ckp_pulse)
BCKN ckn_emf 0 v = (v(park) > 0.5 && time > 2.65n && time < 6.0n) ? {vdd-0.3+0.4} : v(ckn_pulse)

.save v(outp) v(outn)
.options method=gear reltol=1e-4
.control
set num_threads=1

* clocked throughout
tran 2p 7.8n 0 10p
let vout = v(outp) - v(outn)
meas tran free_first find vout at=6.915n
meas tran free_second find vout at=7.715n
let level = free_first
set first = "$&level"
let level = free_second
set second = "$&level"

* parked hold, then the first two held samples, 300 ps into hold
alter vpark dc = 1
tran 2p 7.8n 0 10p
let vout = v(outp) - v(outn)
meas tran parked_first find vout at=6.915n
meas tran parked_second find vout at=7.715n
meas tran park_early find vout at=2.9n
meas tran park_late find vout at=5.9n
let error = abs(parked_first - $first)/0.6*100
echo "first_error_pct = $&error"
let error = abs(parked_second - $second)/0.6*100
echo "second_error_pct = $&error"

* droop of the parked hold from 300 ps to 3.3 ns into it
let droop = (park_late - park_early)*1e3
echo "park_droop_mv = $&droop"
let level = park_early*1e3
echo "park_held_mv = $&level"
.endc
.end
