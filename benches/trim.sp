Cirtrak gain trim: track gain at the coarse and fine codes, held gain at both ends and mid code
.include blocks.inc
.param gain_code=0 ofs_code=512 ripple=0 fripple=100e6
.param gain_step=0 ofs_step=0 code_time=1
.include testbench.inc

* differential DC input: VINP is swept or altered, INN mirrors it about the common mode
VINP inp_emf 0 dc {vdd-0.6}
BINN inn_emf 0 v = 2*({vdd}-0.6) - v(inp_emf)

.include clock.inc

.save v(outp) v(outn) v(vcc) v(vddd)
.options method=gear reltol=1e-4
.control
set num_threads=1

* input levels, +-50 mV per side
op
let level = v(vcc) - 0.6 + 0.05
set vhi = "$&level"
let level = v(vcc) - 0.6 - 0.05
set vlo = "$&level"
echo "kind code gain" > trim.txt

* track gain, clock parked in track
* Every code is its own operating point, which costs about 3 s here, so we take the 16
* coarse codes, the 15 fine codes under coarse 0 and code 255. scripts/trim.py builds the
* other codes from these by superposition of the cascoded DAC cells. Superposing the four fine
* bits alone read the largest step 0.007 dB low, since the fine section's mirror ratio moves
* with its current. The second input level of each code is a DC sweep step from the first,
* which converges in a few iterations.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 32 48 64 80 96 112 128 144 160 176 192 208 224 240 255
  alter vgcode dc = $code
  dc vinp $vlo $vhi 0.1
  let vout = v(outp) - v(outn)
  let gain = (vout[1] - vout[0])/0.2
  echo "track $code $&gain" >> trim.txt
end

* held gain, clocked, read 300 ps into the second hold phase
* Each code has its own measure names, since a failed measure keeps an old value.
foreach code 0 128 255
  alter vgcode dc = $code
  alter vinp dc = $vhi
  tran 2p 2.2n 0 5p
  let vout = v(outp) - v(outn)
  meas tran up_$code find vout at=2.1n
  let level = up_$code
  set held_up = "$&level"
  alter vinp dc = $vlo
  tran 2p 2.2n 0 5p
  let vout = v(outp) - v(outn)
  meas tran down_$code find vout at=2.1n
  let gain = ($held_up - down_$code)/0.2
  echo "held $code $&gain" >> trim.txt
end
.endc
.end
