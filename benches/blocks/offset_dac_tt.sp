offset DAC block bench, IOUTP - IOUTN over all 1024 codes
.include ../../blocks/offset_dac.sp
.options method=gear reltol=1e-4

VCC vcc 0 {vdd}
VDDD vddd 0 {vddd}
IREF vcc iref 100u

* output loads at the offset pair's emitter level
VOP ioutp 0 1.56
VON ioutn 0 1.56

* code pins, bits of the swept code through 50 ohm
VCODE code 0 0
BO9 o9s 0 V = {vddd} * (floor((V(code)+0.5)/512) - 2*floor((V(code)+0.5)/1024))
BO8 o8s 0 V = {vddd} * (floor((V(code)+0.5)/256) - 2*floor((V(code)+0.5)/512))
BO7 o7s 0 V = {vddd} * (floor((V(code)+0.5)/128) - 2*floor((V(code)+0.5)/256))
BO6 o6s 0 V = {vddd} * (floor((V(code)+0.5)/64) - 2*floor((V(code)+0.5)/128))
BO5 o5s 0 V = {vddd} * (floor((V(code)+0.5)/32) - 2*floor((V(code)+0.5)/64))
BO4 o4s 0 V = {vddd} * (floor((V(code)+0.5)/16) - 2*floor((V(code)+0.5)/32))
BO3 o3s 0 V = {vddd} * (floor((V(code)+0.5)/8) - 2*floor((V(code)+0.5)/16))
BO2 o2s 0 V = {vddd} * (floor((V(code)+0.5)/4) - 2*floor((V(code)+0.5)/8))
BO1 o1s 0 V = {vddd} * (floor((V(code)+0.5)/2) - 2*floor((V(code)+0.5)/4))
BO0 o0s 0 V = {vddd} * (floor((V(code)+0.5)/1) - 2*floor((V(code)+0.5)/2))
RO9 o9s o9 50
RO8 o8s o8 50
RO7 o7s o7 50
RO6 o6s o6 50
RO5 o5s o5 50
RO4 o4s o4 50
RO3 o3s o3 50
RO2 o2s o2 50
RO1 o1s o1 50
RO0 o0s o0 50

XDAC o9 o8 o7 o6 o5 o4 o3 o2 o1 o0 ioutp ioutn iref vcc vddd 0 offset_dac

.control
dc VCODE 0 1023 1
let ip = -i(VOP)
let in = -i(VON)
let idiff = ip - in
let isum = ip + in

* highest drain on the lv arrays
let lv_drain_max = vecmax(v(xdac.ca))
foreach node xdac.cb xdac.fsa xdac.fsb xdac.ng
  if vecmax(v($node)) > lv_drain_max
    let lv_drain_max = vecmax(v($node))
  end
end

* a code step moves both outputs by one current LSB, so the difference by two
let lsb = (idiff[1023] - idiff[0]) / 1023
let step = (idiff[1,1023] - idiff[0,1022]) / lsb
let diff_step_na = 1e9 * lsb
let diff0_lsb = idiff[0] / lsb
let diff512_lsb = idiff[512] / lsb
let diff1023_lsb = idiff[1023] / lsb
let step_max_lsb = vecmax(step)
let step_min_lsb = vecmin(step)
let carry512_lsb = step[511]
let sum_mean_ua = 1e6 * mean(isum)
let sum_spread_pct = 100 * (vecmax(isum) - vecmin(isum)) / mean(isum)
print diff_step_na diff0_lsb diff512_lsb diff1023_lsb step_max_lsb step_min_lsb carry512_lsb
print sum_mean_ua sum_spread_pct lv_drain_max
.endc
.end
