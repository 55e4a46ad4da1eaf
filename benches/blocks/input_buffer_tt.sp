Input buffer bench
.include ../../blocks/bias.sp
.include ../../blocks/input_buffer.sp


VCC vcc 0 {vdd}
IREF vcc ibias 100u
XB ibias nb pb irefg irefo vcc 0 bias
XDG irefg irefg 0 0 sg13_hv_nmos w=40u l=2u ng=8 as=12p ad=12p ps=80.6u pd=80.6u
XDO irefo irefo 0 0 sg13_hv_nmos w=40u l=2u ng=8 as=12p ad=12p ps=80.6u pd=80.6u

* 50 ohm sources
VCM cm 0 {vdd-0.6}
VSP sp cm dc 0 ac 0.5
ESN sn cm sp cm -1
RSP sp inp 50
RSN sn inn 50

XBUF inp inn ap an vcc 0 nb input_buffer

* sampler load, D1 current in track
CAP ap 0 80f
CAN an 0 80f
ID1P vcc ap 0.5m
ID1N vcc an 0.5m

.save v(inp) v(inn) v(ap) v(an) v(sp) v(sn) v(xbuf.cp) v(xbuf.cn) v(vcc) i(vcc)
.options method=gear reltol=1e-4
.control
op
let a_v = v(ap)
let a_below_vin_v = v(inp)-v(ap)
let collector_drop_v = v(vcc)-v(xbuf.cp)
let q1_vce_v = v(xbuf.cp)-v(ap)
let supply_ma = -1e3*i(vcc)
print a_v a_below_vin_v collector_drop_v q1_vce_v supply_ma

* gain and bandwidth
* The reference point is 100 MHz. Below about 10 MHz the HBT self-heating term in the AC
* analysis lifts the gain by 1.4 % over the slope of the DC sweep, so we take the DC gain
* from the sweep further down.
ac dec 40 1e8 1e11
let gain = mag(v(ap)-v(an))
let gain_pin = mag((v(ap)-v(an))/(v(inp)-v(inn)))
let gain_db = db(gain[0])
let gain_pin_db = db(gain_pin[0])
let peak_db = db(maximum(gain)) - gain_db
meas ac f3db_hz when gain=gain[0]/sqrt(2) fall=1
let f3db_ghz = f3db_hz/1e9
print gain_db gain_pin_db peak_db f3db_ghz

* Vce extremes over full scale, track (0.5 mA in) and hold
* Each sweep starts from zero input. A sweep that starts at a peak fails to find its first
* point at ff 85 C, where the self-heating HBT model needs the operating point to start from.
dc vsp 0 0.15 0.01
let vce_up = v(xbuf.cp)-v(ap)
let vbc_up = v(inp)-v(xbuf.cp)
let top_v = v(ap)[15]-v(an)[15]
dc vsp 0 -0.15 -0.01
let vce_down = v(xbuf.cp)-v(ap)
let bottom_v = v(ap)[15]-v(an)[15]
let vce_track_max_v = maximum(vce_down)
let vce_track_min_v = minimum({dc1.vce_up})
let vbc_track_max_v = maximum({dc1.vbc_up})
let a_min_v = minimum(v(ap))
let dc_gain_db = db(({dc1.top_v}-bottom_v)/0.6)
print vce_track_max_v vce_track_min_v vbc_track_max_v a_min_v dc_gain_db

alter ID1P dc=0
alter ID1N dc=0
dc vsp 0 0.15 0.01
let vce_up = v(xbuf.cp)-v(ap)
let vbc_up = v(inp)-v(xbuf.cp)
dc vsp 0 -0.15 -0.01
let vce_down = v(xbuf.cp)-v(ap)
let vce_hold_max_v = maximum(vce_down)
let vce_hold_min_v = minimum({dc3.vce_up})
let vbc_hold_max_v = maximum({dc3.vbc_up})
print vce_hold_max_v vce_hold_min_v vbc_hold_max_v
.endc
.end
