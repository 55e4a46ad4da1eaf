gain cell with gain and offset DACs, typical corner
.include ../../blocks/gain_cell.sp
.include ../../blocks/gain_dac.sp
.include ../../blocks/offset_dac.sp
.options method=gear reltol=1e-4

.param vcm = {vdd - 1.18}
.param fin = 283.203125e6
.csparam fin = {fin}

VCC vcc 0 {vdd}
VDDD vddd 0 {vddd}

* bias: NB from a diode fed 100 uA, both DAC references 100 uA
IB vcc nb 100u
XMNB nb nb 0 0 sg13_hv_nmos w=40u l=2u ng=8 as=12p ad=12p ps=80.6u pd=80.6u
IREFG vcc irefg 100u
IREFO vcc irefo 100u

* inputs from the hold buffers' level through 200 ohm
VIP sp 0 dc {vcm} ac 0.5 sin({vcm} 0.15 {fin})
VIN sn 0 dc {vcm} ac -0.5 sin({vcm} -0.15 {fin})
RSP sp op 200
RSN sn on 200

* codes: bits of two swept values, each pin through 50 ohm
VGC gcode 0 102
VOC ocode 0 512
BG7 g7s 0 V = {vddd} * (floor((V(gcode)+0.5)/128) - 2*floor((V(gcode)+0.5)/256))
BG6 g6s 0 V = {vddd} * (floor((V(gcode)+0.5)/64) - 2*floor((V(gcode)+0.5)/128))
BG5 g5s 0 V = {vddd} * (floor((V(gcode)+0.5)/32) - 2*floor((V(gcode)+0.5)/64))
BG4 g4s 0 V = {vddd} * (floor((V(gcode)+0.5)/16) - 2*floor((V(gcode)+0.5)/32))
BG3 g3s 0 V = {vddd} * (floor((V(gcode)+0.5)/8) - 2*floor((V(gcode)+0.5)/16))
BG2 g2s 0 V = {vddd} * (floor((V(gcode)+0.5)/4) - 2*floor((V(gcode)+0.5)/8))
BG1 g1s 0 V = {vddd} * (floor((V(gcode)+0.5)/2) - 2*floor((V(gcode)+0.5)/4))
BG0 g0s 0 V = {vddd} * (floor((V(gcode)+0.5)/1) - 2*floor((V(gcode)+0.5)/2))
BO9 o9s 0 V = {vddd} * (floor((V(ocode)+0.5)/512) - 2*floor((V(ocode)+0.5)/1024))
BO8 o8s 0 V = {vddd} * (floor((V(ocode)+0.5)/256) - 2*floor((V(ocode)+0.5)/512))
BO7 o7s 0 V = {vddd} * (floor((V(ocode)+0.5)/128) - 2*floor((V(ocode)+0.5)/256))
BO6 o6s 0 V = {vddd} * (floor((V(ocode)+0.5)/64) - 2*floor((V(ocode)+0.5)/128))
BO5 o5s 0 V = {vddd} * (floor((V(ocode)+0.5)/32) - 2*floor((V(ocode)+0.5)/64))
BO4 o4s 0 V = {vddd} * (floor((V(ocode)+0.5)/16) - 2*floor((V(ocode)+0.5)/32))
BO3 o3s 0 V = {vddd} * (floor((V(ocode)+0.5)/8) - 2*floor((V(ocode)+0.5)/16))
BO2 o2s 0 V = {vddd} * (floor((V(ocode)+0.5)/4) - 2*floor((V(ocode)+0.5)/8))
BO1 o1s 0 V = {vddd} * (floor((V(ocode)+0.5)/2) - 2*floor((V(ocode)+0.5)/4))
BO0 o0s 0 V = {vddd} * (floor((V(ocode)+0.5)/1) - 2*floor((V(ocode)+0.5)/2))
RG7 g7s g7 50
RG6 g6s g6 50
RG5 g5s g5 50
RG4 g4s g4 50
RG3 g3s g3 50
RG2 g2s g2 50
RG1 g1s g1 50
RG0 g0s g0 50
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

XGAIN op on outp outn ig igd iop ion vcc 0 nb gain_cell
XGDAC g7 g6 g5 g4 g3 g2 g1 g0 ig igd irefg vcc vddd 0 gain_dac
XODAC o9 o8 o7 o6 o5 o4 o3 o2 o1 o0 iop ion irefo vcc vddd 0 offset_dac

* next stage
XCLP outp 0 cap_cmim w=11.5u l=11.5u
XCLN outn 0 cap_cmim w=11.5u l=11.5u

.control
* gain against code at 1 MHz, offset code at mid scale
foreach code 0 128 255 124 125 126 127 128 129 130 131
  alter VGC dc = $code
  ac lin 1 1e6 1e6
  let gain = db(v(outp) - v(outn))
  set gain_$code = "$&gain"
  destroy $curplot
end
let gain_db_code0 = $gain_0
let gain_db_code128 = $gain_128
let gain_db_code255 = $gain_255
print gain_db_code0 gain_db_code128 gain_db_code255
let carry_step_db = $gain_128 - $gain_127
let step_db_124 = $gain_125 - $gain_124
let step_db_125 = $gain_126 - $gain_125
let step_db_126 = $gain_127 - $gain_126
let step_db_128 = $gain_129 - $gain_128
let step_db_129 = $gain_130 - $gain_129
let step_db_130 = $gain_131 - $gain_130
print step_db_124 step_db_125 step_db_126 carry_step_db step_db_128 step_db_129 step_db_130

* output offset and common mode at nominal gain
alter VGC dc = 102
foreach code 0 512 1023
  alter VOC dc = $code
  op
  let offset = 1000 * (v(outp) - v(outn))
  set offset_$code = "$&offset"
  let common = (v(outp) + v(outn)) / 2
  set common_$code = "$&common"
  let supply = -1000 * i(VCC)
  set supply_$code = "$&supply"
  destroy $curplot
end
let offset_mv_ofs0 = $offset_0
let offset_mv_ofs512 = $offset_512
let offset_mv_ofs1023 = $offset_1023
let out_common_v = $common_512
let supply_ma = $supply_512
print offset_mv_ofs0 offset_mv_ofs512 offset_mv_ofs1023 out_common_v supply_ma

* bandwidth at nominal gain
alter VOC dc = 512
ac dec 20 1e7 30e9
let gac = db(v(outp) - v(outn))
meas ac gain_db_nominal find gac at=1e7
meas ac f3db when gac=gain_db_nominal-3
let f3db_ghz = f3db / 1e9
print gain_db_nominal f3db_ghz
destroy $curplot

* full scale 283 MHz, 0.6 Vppd, two periods after 5 ns of settling
tran 1p 12.06194n 5n
linearize
let vd = v(outp) - v(outn)
let last = length(time) - 2
let phase = 2 * pi * fin * (time - time[0])
let a1 = 2 * mean(vd[0,$&last] * cos(phase[0,$&last]))
let b1 = 2 * mean(vd[0,$&last] * sin(phase[0,$&last]))
let fund = sqrt(a1^2 + b1^2)
let spur = 0
foreach k 2 3 4 5
  let ak = 2 * mean(vd[0,$&last] * cos($k * phase[0,$&last]))
  let bk = 2 * mean(vd[0,$&last] * sin($k * phase[0,$&last]))
  let hk = sqrt(ak^2 + bk^2)
  if hk > spur
    let spur = hk
  end
end
let out_vppd = 2 * fund
let sfdr_db = 20 * log10(fund / spur)
print out_vppd sfdr_db

* HBT stress over the full-scale run
let vce_q4 = v(xgain.cp) - v(xgain.ep)
let vce_q4n = v(xgain.cn) - v(xgain.en)
let vce_q5 = v(xgain.rp) - v(ig)
let vce_q5n = v(xgain.rn) - v(ig)
let vce_q6 = v(xgain.rp) - v(igd)
let vce_q6n = v(xgain.rn) - v(igd)
let vce_q8 = v(xgain.rn) - v(iop)
let vce_q8n = v(xgain.rp) - v(ion)
let vce_q7 = v(xgain.kp) - v(outp)
let vce_q7n = v(xgain.kn) - v(outn)
let vce_qd = v(xgain.d) - v(xgain.cp)
let vce_qdn = v(xgain.d) - v(xgain.cn)
let vbc_q4 = v(op) - v(xgain.cp)
let vbc_q4n = v(on) - v(xgain.cn)
let vbc_q5 = v(xgain.cp) - v(xgain.rp)
let vbc_q5n = v(xgain.cn) - v(xgain.rn)
let vbc_q6 = v(xgain.vb) - v(xgain.rp)
let vbc_q6n = v(xgain.vb) - v(xgain.rn)
let vbc_q7 = v(xgain.rp) - v(xgain.kp)
let vbc_q7n = v(xgain.rn) - v(xgain.kn)
let vce_max = vecmax(vce_q4)
let vce_min = vecmin(vce_q4)
let vbc_max = vecmax(vbc_q4)
foreach name vce_q4n vce_q5 vce_q5n vce_q6 vce_q6n vce_q8 vce_q8n vce_q7 vce_q7n vce_qd vce_qdn
  if vecmax($name) > vce_max
    let vce_max = vecmax($name)
  end
  if vecmin($name) < vce_min
    let vce_min = vecmin($name)
  end
end
foreach name vbc_q4n vbc_q5 vbc_q5n vbc_q6 vbc_q6n vbc_q7 vbc_q7n
  if vecmax($name) > vbc_max
    let vbc_max = vecmax($name)
  end
end
print vce_max vce_min vbc_max
.endc

.save v(outp) v(outn) v(op) v(on) v(ig) v(igd) v(iop) v(ion) i(VCC)
.save v(xgain.ep) v(xgain.en) v(xgain.cp) v(xgain.cn) v(xgain.d) v(xgain.vb)
.save v(xgain.rp) v(xgain.rn) v(xgain.kp) v(xgain.kn)
.end
