Cirtrak model bench: gain and offset DAC currents by operating points, offset DAC supply coupling
* The model bench adds the models and cells and sets the load levels ig_v, igd_v, iop_v and
* ion_v (the gain cell's nodes at mid codes).

VCC vcc 0 dc {vdd} ac 1
VDDD vddd 0 dc {vddd}
IBIAS vcc ibias dc 100u
XBIAS ibias nb pb irefg irefo vcc 0 bias

* code pins at 0 or VDDD
VGCODE gbase 0 dc 0
VOCODE obase 0 dc 512
.func bit(code, weight) = floor((code + 0.25)/weight) - 2*floor((code + 0.25)/(2*weight))
BG7 g7 0 v = {vddd}*bit(v(gbase), 128)
BG6 g6 0 v = {vddd}*bit(v(gbase), 64)
BG5 g5 0 v = {vddd}*bit(v(gbase), 32)
BG4 g4 0 v = {vddd}*bit(v(gbase), 16)
BG3 g3 0 v = {vddd}*bit(v(gbase), 8)
BG2 g2 0 v = {vddd}*bit(v(gbase), 4)
BG1 g1 0 v = {vddd}*bit(v(gbase), 2)
BG0 g0 0 v = {vddd}*bit(v(gbase), 1)
BO9 o9 0 v = {vddd}*bit(v(obase), 512)
BO8 o8 0 v = {vddd}*bit(v(obase), 256)
BO7 o7 0 v = {vddd}*bit(v(obase), 128)
BO6 o6 0 v = {vddd}*bit(v(obase), 64)
BO5 o5 0 v = {vddd}*bit(v(obase), 32)
BO4 o4 0 v = {vddd}*bit(v(obase), 16)
BO3 o3 0 v = {vddd}*bit(v(obase), 8)
BO2 o2 0 v = {vddd}*bit(v(obase), 4)
BO1 o1 0 v = {vddd}*bit(v(obase), 2)
BO0 o0 0 v = {vddd}*bit(v(obase), 1)

* outputs held at the gain cell's levels below VCC, so that they follow VCC as in the circuit
VIG vcc ig dc {vdd - ig_v}
VIGD vcc igd dc {vdd - igd_v}
VIOP vcc iop dc {vdd - iop_v}
VION vcc ion dc {vdd - ion_v}

XGDAC g7 g6 g5 g4 g3 g2 g1 g0 ig igd irefg vcc vddd 0 gain_dac
XODAC o9 o8 o7 o6 o5 o4 o3 o2 o1 o0 iop ion irefo vcc vddd 0 offset_dac

.options method=gear reltol=1e-4
.control
set num_threads=1
option noopiter itl2=20 gminfactor=3

* gain DAC, one operating point a code
foreach code 0 15 64 128 192 240 255
  alter vgcode dc = $code
  op
  let current = i(vig)
  echo "gain_dac_a_$code = $&current"
  let current = i(vigd)
  echo "gain_dump_a_$code = $&current"
  destroy $curplot
end
alter vgcode dc = 128

* offset DAC
foreach code 0 31 512 1023
  alter vocode dc = $code
  op
  let current = i(viop) - i(vion)
  echo "offset_dac_a_$code = $&current"
  let current = (i(viop) + i(vion))/2
  echo "offset_side_a_$code = $&current"
  destroy $curplot
end

* supply coupling at 100 MHz, at both ends of the offset code
foreach code 0 1023
  alter vocode dc = $code
  ac lin 1 100e6 100e6
  let coupling = i(viop) - i(vion)
  let part = real(coupling)
  echo "offset_ac_re_$code = $&part"
  let part = imag(coupling)
  echo "offset_ac_im_$code = $&part"
  destroy $curplot
end
.endc
.end
