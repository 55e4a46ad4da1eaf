Cirtrak power-up: VCC ramped from 0 V in 100 ns, clock parked in track, clocked 1 us after the ramp
.include blocks.inc
.param gain_code=128 ofs_code=512 ripple=0 fripple=100e6
.param gain_step=0 ofs_step=0 code_time=1
.param tclk=5n
.include testbench.inc

* input and clock follow the supply
* Both come from stages on the same VCC, so they ramp with it: a 0.25 V differential input
* at VCC - 0.6 V, and the clock parked in track about VCC - 0.3 V until tclk.
BINP inp_emf 0 v = v(vcc) - 0.6 + 0.125
BINN inn_emf 0 v = v(vcc) - 0.6 - 0.125
VCK ck 0 dc 1 pulse(1 -1 {tclk} 30p 30p 370p 800p)
BCKP ckp_emf 0 v = v(vcc) - 0.3 + 0.4*v(ck)
BCKN ckn_emf 0 v = v(vcc) - 0.3 - 0.4*v(ck)

.save v(outp) v(outn) v(vcc) v(xdut.nb)
.options method=gear reltol=1e-4
.control
set num_threads=1

* settled reference: supply up from the start, six held samples from 5 ns
* Both runs take steps of up to 1 ns between clock edges, so the long parked run stays short
* and the two runs' held samples come from the same step control.
tran 1p 9.4n 0 1n
let vout = v(outp) - v(outn)
meas tran track_ref find vout at=4.9n
let level = track_ref
set track_level = "$&level"
set refs = ( )
set index = 0
foreach read 5.315n 6.115n 6.915n 7.715n 8.515n 9.315n
  let next = $index + 1
  set index = "$&next"
  meas tran ref_$index find vout at=$read
  let level = ref_$index
  set refs = ( $refs "$&level" )
end

* power-up: ramp to 100 ns, parked to 1.1 us, then the same six held samples
alterparam powerup=1
alterparam tclk=1.1u
reset
tran 1p 1.1044u 0 1n
let vout = v(outp) - v(outn)
let parked = time lt 1.0999e-6
let error = abs(vout - $track_level)*parked
meas tran last_off when error=6e-3 cross=last
let settle = (last_off - 100e-9)*1e9
echo "settle_ns = $&settle"
meas tran nb_end find v(xdut.nb) at=1.0999u
echo "nb_v = $&nb_end"

set worst = 0
set index = 0
foreach read 1.100315u 1.101115u 1.101915u 1.102715u 1.103515u 1.104315u
  let next = $index + 1
  set index = "$&next"
  meas tran held_$index find vout at=$read
  let error = abs(held_$index - $refs[$index])/0.6*100
  if error > $worst
    set worst = "$&error"
  end
end
echo "held_error_pct = $worst"
.endc
.end
