Cirtrak offset trim: gain trimmed first, then the offset code from its track-mode slope and two clocked passes
.include blocks.inc
.param gain_code=128 ofs_code=512 ripple=0 fripple=100e6
.param gain_step=0 ofs_step=0 code_time=1
.include testbench.inc

* zero differential input: VINP is swept for the gain, INN mirrors it about the common mode
VINP inp_emf 0 dc {vdd-0.6}
BINN inn_emf 0 v = 2*({vdd}-0.6) - v(inp_emf)

.include clock.inc

.save v(outp) v(outn) v(vcc) v(vddd)
.options method=gear reltol=1e-4
.control
set num_threads=1

* every analysis must leave the outputs in a new plot, or the run stops here without a figure
set before = "$curplot"
op
strcmp same "$curplot" "$before"
let probe = vecmax(v(outp) - v(outn))
set probe = "x$&probe"
strcmp failed "$probe" "x"
if $same = 0 or $failed = 0
  echo "Error: no operating point at the start codes"
  quit 1
end
let level = v(vcc) - 0.6
set vcm = "$&level"
let level = v(vcc) - 0.6 + 0.05
set vhi = "$&level"
let level = v(vcc) - 0.6 - 0.05
set vlo = "$&level"

* gain to unity: track gain at three codes, the code of unity gain from the parabola
foreach code 0 128 255
  alter vgcode dc = $code
  set before = "$curplot"
  dc vinp $vlo $vhi 0.1
  strcmp same "$curplot" "$before"
  let probe = vecmax(v(outp) - v(outn))
  set probe = "x$&probe"
  strcmp failed "$probe" "x"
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
end
let c2 = (($gain_255 - $gain_128)/127 - ($gain_128 - $gain_0)/128)/255
let c1 = ($gain_128 - $gain_0)/128 - c2*128
let c0 = $gain_0
let root = (-c1 + sqrt(c1*c1 - 4*c2*(c0 - 1)))/(2*c2)
if abs(c2) < 1e-12
  let root = (1 - c0)/c1
end
let code = floor(root + 0.5)
if code > 255
  let code = 255
end
if code < 0
  let code = 0
end
set gain_code = "$&code"
echo "gain_code = $gain_code"
alter vgcode dc = $gain_code
alter vinp dc = $vcm

* offset slope from two track-mode operating points
* The offset pair acts after the hold, so the slope is the same in both phases.
foreach code 512 768
  alter vocode dc = $code
  set before = "$curplot"
  op
  strcmp same "$curplot" "$before"
  let probe = vecmax(v(outp) - v(outn))
  set probe = "x$&probe"
  strcmp failed "$probe" "x"
  if $same = 0 or $failed = 0
    echo "Error: no operating point at offset code $code"
    quit 1
  end
  let value = v(outp) - v(outn)
  set track_$code = "$&value"
end
let slope = (($track_768) - ($track_512))/256
if abs(slope) < 1e-5
  echo "Error: offset slope $&slope V per code is too small to trim with"
  quit 1
end
let mv = slope*1e3
echo "offset_slope_mv = $&mv"
set slope = "$&slope"
let next = floor(512 - ($track_512)/($slope) + 0.5)

* clocked passes: the held offset differs from the track offset by the pedestal
* Each pass reads two hold phases, 300 ps into each, and takes their mean.
set pass = 1
while $pass < 3
  if next > 1023
    let next = 1023
  end
  if next < 0
    let next = 0
  end
  set ofs_code = "$&next"
  alter vocode dc = $ofs_code
  set before = "$curplot"
  op
  strcmp same "$curplot" "$before"
  let probe = vecmax(v(outp) - v(outn))
  set probe = "x$&probe"
  strcmp failed "$probe" "x"
  if $same = 0 or $failed = 0
    echo "Error: no operating point at offset code $ofs_code"
    quit 1
  end
  set before = "$curplot"
  tran 2p 3.8n 0 5p
  strcmp same "$curplot" "$before"
  let probe = vecmax(v(outp) - v(outn))
  set probe = "x$&probe"
  strcmp failed "$probe" "x"
  if $same = 0 or $failed = 0
    echo "Error: no transient at offset code $ofs_code"
    quit 1
  end
  let finish = time[length(time) - 1]
  if finish < 3.79e-9
    echo "Error: transient at offset code $ofs_code stopped early"
    quit 1
  end
  let vout = v(outp) - v(outn)
  meas tran held2 find vout at=2.9n
  meas tran held3 find vout at=3.7n
  let offset = (held2 + held3)/2
  echo "offset_pass $pass $ofs_code $&offset"
  if $pass = 1
    let mv = (offset + (512 - $ofs_code)*($slope))*1e3
    echo "untrimmed_mv = $&mv"
  end
  set trim_code = $ofs_code
  set trimmed = "$&offset"
  let next = floor($ofs_code - offset/($slope) + 0.5)
  if next = $ofs_code
    break
  end
  let next_pass = $pass + 1
  set pass = "$&next_pass"
end
let mv = ($trimmed)*1e3
echo "trimmed_mv = $&mv"
echo "offset_code = $trim_code"
.endc
.end
