gain DAC block bench, IOUT over all 256 codes
.include ../../blocks/gain_dac.sp
.options method=gear reltol=1e-4

VCC vcc 0 {vdd}
VDDD vddd 0 {vddd}
IREF vcc iref 100u

* output loads at the gain cell's emitter level
VIO iout 0 1.56
VID idump 0 1.56

* code pins, bits of the swept code through 50 ohm
VCODE code 0 0
BG7 g7s 0 V = {vddd} * (floor((V(code)+0.5)/128) - 2*floor((V(code)+0.5)/256))
BG6 g6s 0 V = {vddd} * (floor((V(code)+0.5)/64) - 2*floor((V(code)+0.5)/128))
BG5 g5s 0 V = {vddd} * (floor((V(code)+0.5)/32) - 2*floor((V(code)+0.5)/64))
BG4 g4s 0 V = {vddd} * (floor((V(code)+0.5)/16) - 2*floor((V(code)+0.5)/32))
BG3 g3s 0 V = {vddd} * (floor((V(code)+0.5)/8) - 2*floor((V(code)+0.5)/16))
BG2 g2s 0 V = {vddd} * (floor((V(code)+0.5)/4) - 2*floor((V(code)+0.5)/8))
BG1 g1s 0 V = {vddd} * (floor((V(code)+0.5)/2) - 2*floor((V(code)+0.5)/4))
BG0 g0s 0 V = {vddd} * (floor((V(code)+0.5)/1) - 2*floor((V(code)+0.5)/2))
RG7 g7s g7 50
RG6 g6s g6 50
RG5 g5s g5 50
RG4 g4s g4 50
RG3 g3s g3 50
RG2 g2s g2 50
RG1 g1s g1 50
RG0 g0s g0 50

XDAC g7 g6 g5 g4 g3 g2 g1 g0 iout idump iref vcc vddd 0 gain_dac

.control
dc VCODE 0 255 1
let iout = -i(VIO)
let isum = -i(VIO) - i(VID)
let vlow = v(xdac.ca)

* highest drain on the lv arrays
let lv_drain_max = vecmax(v(xdac.ca))
foreach node xdac.cb xdac.fsa xdac.fsb xdac.ng
  if vecmax(v($node)) > lv_drain_max
    let lv_drain_max = vecmax(v($node))
  end
end

* steps against the mean step
let step = iout[1,255] - iout[0,254]
let mean_step = (iout[255] - iout[0]) / 255
let relative = 100 * step / iout[0,254]
let step_max_pct = vecmax(relative)
let step_min_pct = vecmin(relative)
let step_max_lsb = vecmax(step) / mean_step
let step_min_lsb = vecmin(step) / mean_step
let carry_lsb = (iout[128] - iout[127]) / mean_step
let fine_lsb = (iout[97] - iout[96]) / mean_step
let iout0_ua = 1e6 * iout[0]
let iout255_ua = 1e6 * iout[255]
let span_ratio = iout[255] / iout[0]
let sum_mean_ua = 1e6 * mean(isum)
let sum_spread_pct = 100 * (vecmax(isum) - vecmin(isum)) / mean(isum)
let cascode_source_min = vecmin(vlow)
print iout0_ua iout255_ua span_ratio step_max_pct step_min_pct step_max_lsb step_min_lsb
print carry_lsb fine_lsb sum_mean_ua sum_spread_pct cascode_source_min lv_drain_max
.endc
.end
