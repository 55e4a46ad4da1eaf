Cirtrak model bench: track gain to the gain cell's input and the gain cell's law, clock parked in track
* The model bench adds the models and cells and the DAC currents, as parameters and control
* vectors: tail_a_K for each point K, sum_a (tail plus dump) and io_a (each offset current at
* mid code).

VCC vcc 0 dc {vdd}
IBIAS vcc ibias dc 100u
XBIAS ibias nb pb irefg irefo vcc 0 bias

* differential DC input about VCC - 0.6 V through 50 ohm
VINP inp_emf 0 dc {vdd-0.6}
BINN inn_emf 0 v = 2*({vdd}-0.6) - v(inp_emf)
RINP inp_emf inp 50
RINN inn_emf inn 50

* clock pins parked in track, 0.8 Vppd about VCC - 0.3 V through 50 ohm
VCKP ckp 0 dc {vdd-0.3+0.4}
VCKN ckn 0 dc {vdd-0.3-0.4}
RCKP ckp clkp 50
RCKN ckn clkn 50

XFRONT inp inn clkp clkn op on vcc 0 nb th_front

* the gain cell, its DAC currents from the bench
IG ig 0 dc {tail_a_2}
IGD igd 0 dc {sum_a - tail_a_2}
IOP iop 0 dc {io_a}
ION ion 0 dc {io_a}
XGAIN op on outp outn ig igd iop ion vcc 0 nb gain_cell
XCLOADP outp 0 cap_cmim w=11.55u l=11.55u
XCLOADN outn 0 cap_cmim w=11.55u l=11.55u

.save v(op) v(on) v(outp) v(outn) v(ig) v(igd) v(iop) v(ion)
.options method=gear reltol=1e-4
.control
set num_threads=1
option noopiter itl2=20 gminfactor=3

* the trim bench's two levels, +-50 mV per side, the second a sweep step from the first
let level = @vcc[dc] - 0.6 + 0.05
set vhi = "$&level"
let level = @vcc[dc] - 0.6 - 0.05
set vlo = "$&level"

* one fresh operating point for each tail current
foreach point 0 1 2 3 4
  let current = tail_a_$point
  let dump = sum_a - current
  alter ig dc = $&current
  alter igd dc = $&dump
  set before = "$curplot"
  dc vinp $vlo $vhi 0.1
  strcmp same "$curplot" "$before"
  if $same = 0
    echo "Error: no DC sweep at point $point"
    quit 1
  end
  if length(v(op)) < 2
    echo "Error: the input sweep at point $point stopped early"
    quit 1
  end
  let vo = v(op) - v(on)
  let vout = v(outp) - v(outn)
  let value = (vo[1] - vo[0])/0.2
  echo "front_gain_$point = $&value"
  let value = (vout[1] - vout[0])/(vo[1] - vo[0])
  echo "cell_gain_$point = $&value"
  echo "cell_tail_a_$point = $&current"
end

* levels at the middle point, from its sweep
let value = (v(op)[0] + v(on)[0] + v(op)[1] + v(on)[1])/4
echo "o_common_v = $&value"
let value = @vcc[dc] - (v(outp)[0] + v(outn)[0] + v(outp)[1] + v(outn)[1])/4
echo "out_drop_v = $&value"
let value = v(ig)[0]
echo "ig_v = $&value"
let value = v(igd)[0]
echo "igd_v = $&value"
let value = v(iop)[0]
echo "iop_v = $&value"
let value = v(ion)[0]
echo "ion_v = $&value"

* offset transresistance, 20 uA each way
let current = tail_a_2
let dump = sum_a - current
alter ig dc = $&current
alter igd dc = $&dump
alter vinp dc = $vhi
foreach sign 1 -1
  let shifted = io_a + $sign*10u
  alter iop dc = $&shifted
  let shifted = io_a - $sign*10u
  alter ion dc = $&shifted
  set before = "$curplot"
  op
  strcmp same "$curplot" "$before"
  if $same = 0
    echo "Error: no operating point with offset current $sign"
    quit 1
  end
  let value = v(outp) - v(outn)
  set out_$sign = "$&value"
end
let value = ($out_1 - $out_-1)/40u
echo "offset_ohm = $&value"
.endc
.end
