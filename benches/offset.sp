Cirtrak offset trim: gain trimmed first, then the offset code from its track-mode slope and one clocked pass
.include blocks.inc
.param gain_code=128 ofs_code=512 ripple=0 fripple=100e6
.param gain_step=0 ofs_step=0 code_time=1
.include testbench.inc

* zero differential input: VINP is swept for the gain, INN mirrors it about the common mode
VINP inp_emf 0 dc {vdd-0.6}
BINN inn_emf 0 v = 2*({vdd}-0.6) - v(inp_emf)

* 1.25 GHz clock as in clock.inc, but with the first hold edge at 0.2 ns
* The track time before the first edge only repeats the operating point, so the clocked pass
* starts clocking early.
VCKP ckp_emf 0 dc {vdd-0.3+0.4} pulse({vdd-0.3+0.4} {vdd-0.3-0.4} 0.2n 30p 30p 370p 800p)
VCKN ckn_emf 0 dc {vdd-0.3-0.4} pulse({vdd-0.3-0.4} {vdd-0.3+0.4} 0.2n 30p 30p 370p 800p)

.save v(outp) v(outn)
.options method=gear reltol=1e-4
.control
set num_threads=1

* solver settings
* Every operating point here needs gmin stepping, so we skip the Newton pass that always fails
* first. With at most 20 iterations a gmin step (not 50) and gmin cut by 3 a step (not 10), a DC
* sweep of the input takes 490 iterations instead of 1040 at tt, 1460 instead of 1630 at
* ss_cold and 830 instead of 920 at ff_hot, and lands on the same solution.
* One mismatch draw at ss_cold (seed 11) stays in gmin stepping for over 12 minutes at its first
* DC sweep. A 1e12 ohm shunt from every node to ground gets it through in 22 s, and moves a tt
* seed's trimmed offset by 5 nV.
option noopiter itl2=20 gminfactor=3 rshunt=1e12

* input levels, +-50 mV per side
let level = @vcc[dc] - 0.6
set vcm = "$&level"
let level = @vcc[dc] - 0.6 + 0.05
set vhi = "$&level"
let level = @vcc[dc] - 0.6 - 0.05
set vlo = "$&level"

* every analysis must leave the outputs in a new plot, or the run stops here without a figure

* gain to unity: track gain at codes 0 and 128, the unity code on the line between them
* The unity code lies between 105 and 131 at every corner, where a parabola through codes 0,
* 128 and 255 moves it by at most one code.
foreach code 0 128
  alter vgcode dc = $code
  set before = "$curplot"
  dc vinp $vlo $vhi 0.1
  strcmp same "$curplot" "$before"
  let probe = vecmax(v(outp) - v(outn))
  set probe = "x$&probe"
  strcmp failed "$probe" "x"

  * retry from a reset circuit with 100 iterations a gmin step
  * One ff_hot draw (seed 9, R_E at 849 ohm) failed gmin stepping, source stepping and the
  * transient ramp at its first sweep with 20. A retry from the failed solution failed too, and
  * one from a reset circuit got through. The rest of such a run keeps 100.
  if $same = 0 or $failed = 0
    echo "DC sweep at gain code $code failed, retried with itl2=100"
    reset
    alter vgcode dc = $code
    option noopiter itl2=100 gminfactor=3 rshunt=1e12
    set before = "$curplot"
    dc vinp $vlo $vhi 0.1
    strcmp same "$curplot" "$before"
    let probe = vecmax(v(outp) - v(outn))
    set probe = "x$&probe"
    strcmp failed "$probe" "x"
  end
  if $same = 0 or $failed = 0
    echo "Error: no DC sweep at gain code $code"
    quit 1
  end
  let vout = v(outp) - v(outn)
  if length(vout) < 2
    echo "Error: DC sweep at gain code $code stopped early"
    quit 1
  end
  let gain = (vout[1] - vout[0])/0.2
  set gain_$code = "$&gain"
  let middle = (vout[0] + vout[1])/2
  set middle_$code = "$&middle"
end
let rise = $gain_128 - $gain_0
if rise < 1e-3
  echo "Error: the gain does not rise from code 0 to 128"
  quit 1
end
let code = floor((1 - $gain_0)*128/rise + 0.5)
if code > 255
  let code = 255
end
if code < 0
  let code = 0
end
set gain_code = "$&code"
echo "gain_code = $gain_code"

* offset slope at gain code 128, from a second operating point a quarter of the range up
* The offset pair acts on the output pair's collectors, so its slope moves by under 1.5 % with
* the gain code, and the first estimate below needs it to a few percent only.
alter vinp dc = $vcm
alter vocode dc = 768
set before = "$curplot"
op
strcmp same "$curplot" "$before"
let probe = vecmax(v(outp) - v(outn))
set probe = "x$&probe"
strcmp failed "$probe" "x"
if $same = 0 or $failed = 0
  echo "Error: no operating point at offset code 768"
  quit 1
end
let slope = (v(outp) - v(outn) - ($middle_128))/256
if abs(slope) < 1e-5
  echo "Error: offset slope $&slope V per code is too small to trim with"
  quit 1
end
let mv = slope*1e3
echo "offset_slope_mv = $&mv"
set slope = "$&slope"
let next = floor(512 - ($middle_128)/($slope) + 0.5)
if next > 1023
  let next = 1023
end
if next < 0
  let next = 0
end
set ofs_code = "$&next"
alter vgcode dc = $gain_code

* clocked pass: the held offset differs from the track offset by the pedestal
* The pass reads the third and fourth hold phases, 300 ps into each, and takes their mean, and
* ends at the second read. Its first point is the operating point in track at the same code, so
* the pedestal is the held offset less that point.
* A 10 ps step limit moves the held offset by 0.1 mV from 5 ps (tt).
alter vocode dc = $ofs_code
set before = "$curplot"
tran 2p 2.9n 0 10p
strcmp same "$curplot" "$before"
let probe = vecmax(v(outp) - v(outn))
set probe = "x$&probe"
strcmp failed "$probe" "x"
if $same = 0 or $failed = 0
  echo "Error: no transient at offset code $ofs_code"
  quit 1
end
let finish = time[length(time) - 1]
if finish < 2.89e-9
  echo "Error: transient at offset code $ofs_code stopped early"
  quit 1
end
let vout = v(outp) - v(outn)
meas tran held2 find vout at=2.1n
meas tran held3 find vout at=2.9n
let offset = (held2 + held3)/2
let pedestal = offset - vout[0]
echo "offset_pass 1 $ofs_code $&offset"
let mv = (offset + (512 - $ofs_code)*($slope))*1e3
echo "untrimmed_mv = $&mv"
let mv = pedestal*1e3
echo "pedestal_mv = $&mv"
set pedestal = "$&pedestal"
set trimmed = "$&offset"
set trim_code = $ofs_code

* final code from the held offset
* The offset pair acts after the hold, so a code change moves the held and the track output
* alike, and the held offset at a code is its track operating point plus the pedestal.
* A second clocked pass at the final code read within 0.07 mV of this (tt, and ss_cold seed 6).
* The slope is a chord from 512 to 768, and a mismatched DAC's steps bend away from it by up to
* 1 mV over a long move, so up to three operating points walk the code in.
set last_code = $ofs_code
let next = floor($ofs_code - offset/($slope) + 0.5)
set round = 0
while $round < 3
  if next > 1023
    let next = 1023
  end
  if next < 0
    let next = 0
  end
  if next = $last_code
    break
  end
  set trim_code = "$&next"
  alter vocode dc = $trim_code
  set before = "$curplot"
  op
  strcmp same "$curplot" "$before"
  let probe = vecmax(v(outp) - v(outn))
  set probe = "x$&probe"
  strcmp failed "$probe" "x"
  if $same = 0 or $failed = 0
    echo "Error: no operating point at offset code $trim_code"
    quit 1
  end
  * A DC solution after a transient can land on the circuit's second state (clock lines low),
  * so the point must sit on the slope.
  let track = v(outp) - v(outn)
  let expected = ($trimmed) - ($pedestal) + ($trim_code - $last_code)*($slope)
  if abs(track - expected) > 5e-3
    echo "Error: operating point at offset code $trim_code is off the slope by more than 5 mV"
    quit 1
  end
  let value = track + ($pedestal)
  set trimmed = "$&value"
  set last_code = $trim_code
  let next = floor($trim_code - value/($slope) + 0.5)
  let count = $round + 1
  set round = "$&count"
end
let mv = ($trimmed)*1e3
echo "trimmed_mv = $&mv"
echo "offset_code = $trim_code"
.endc
.end
