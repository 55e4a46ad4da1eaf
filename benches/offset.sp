Cirtrak offset trim: gain trimmed first, then the offset code by secant on the mean held output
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

op
let level = v(vcc) - 0.6
set vcm = "$&level"
let level = v(vcc) - 0.6 + 0.05
set vhi = "$&level"
let level = v(vcc) - 0.6 - 0.05
set vlo = "$&level"

* gain to unity: track gain at three codes, the code of unity gain from the parabola
foreach code 0 128 255
  alter vgcode dc = $code
  dc vinp $vlo $vhi 0.1
  let vout = v(outp) - v(outn)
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

* offset passes: first two give the slope, the third verifies, the fourth corrects
set ofs_code = 512
set pass = 0
while $pass < 4
  alter vocode dc = $ofs_code
  tran 2p 3.8n 0 5p
  let vout = v(outp) - v(outn)
  meas tran held2 find vout at=2.9n
  meas tran held3 find vout at=3.7n
  let offset = (held2 + held3)/2
  echo "offset_pass $pass $ofs_code $&offset"
  if $pass = 0
    let mv = offset*1e3
    echo "untrimmed_mv = $&mv"
    set first_code = $ofs_code
    set first_offset = "$&offset"
    let next = $ofs_code + 64
  else
    if $ofs_code <> $first_code
      let secant = (offset - $first_offset)/($ofs_code - $first_code)
      set slope = "$&secant"
    end
    set first_code = $ofs_code
    set first_offset = "$&offset"
    let next = floor($ofs_code - offset/$slope + 0.5)
  end
  if next > 1023
    let next = 1023
  end
  if next < 0
    let next = 0
  end
  set ofs_code = "$&next"
  let next = $pass + 1
  set pass = "$&next"
end
let mv = offset*1e3
echo "trimmed_mv = $&mv"
echo "offset_code = $first_code"
.endc
.end
