th_core and clock driver at the block level, typical corner
.include ../../blocks/th_core.sp
.include ../../blocks/clock_driver.sp
.options method=gear reltol=1e-4

* supply and bias master
VCC vcc 0 {vdd}
VB vb 0 {vdd}
Ibias vb nb 100u
XMB nb nb 0 0 sg13_hv_nmos w=40u l=2u ng=4 as=12p ad=12p ps=80.6u pd=80.6u

* clock, 0.8 Vppd at the pins, track while CLKP is high, sampling edge at 515 ps + k * 800 ps
VCP cps 0 PULSE({vdd-0.7} {vdd+0.1} 100p 30p 30p 370p 800p)
VCN cns 0 PULSE({vdd+0.1} {vdd-0.7} 100p 30p 30p 370p 800p)
RCP cps clkp 50
RCN cns clkn 50
XCD clkp clkn clkt_p clkt_n clkh_p clkh_n vcc 0 nb clock_driver

* input, an emitter-follower stand-in at VIN - Vbe, 0.6 Vppd at 58.59375 MHz
VAP sap 0 SIN({vdd-1.48} 0.15 58.59375meg 0 0 0)
VAN san 0 SIN({vdd-1.48} 0.15 58.59375meg 0 0 180)
RAP sap ap 25
RAN san an 25

XCORE ap an clkt_p clkt_n clkh_p clkh_n op on vcc 0 nb th_core
XLP op 0 cap_cmim w=8.15u l=8.15u
XLN on 0 cap_cmim w=8.15u l=8.15u

.save v(an) v(ap) v(clkh_n) v(clkh_p) v(clkt_n) v(clkt_p) v(on) v(op) v(xcd.bhn) v(xcd.bhp) v(xcd.btn) v(xcd.btp) v(xcd.cf) v(xcore.hn) v(xcore.hp) v(xcore.vcl) v(xcore.vk) v(xcore.xbn.c3) v(xcore.xbn.c3d) v(xcore.xbn.o1) v(xcore.xbn.ou) v(xcore.xbp.c3) v(xcore.xbp.c3d) v(xcore.xbp.o1) v(xcore.xbp.ou) v(xcore.xsn.b) v(xcore.xsn.c2) v(xcore.xsn.e2) v(xcore.xsn.eh) v(xcore.xsn.et) v(xcore.xsn.x) v(xcore.xsn.y) v(xcore.xsn.z) v(xcore.xsp.b) v(xcore.xsp.c2) v(xcore.xsp.e2) v(xcore.xsp.eh) v(xcore.xsp.et) v(xcore.xsp.x) v(xcore.xsp.y) v(xcore.xsp.z)
.save i(VCC) @q.xcore.xsp.xqp.qnpn13g2[ic] @q.xcore.xsp.xqta.qnpn13g2[ic]
.tran 1p 28n 0 2p

.control
run

* HBT stress over the run, one measure per group of parallel units
let vce = v(xcore.xsp.b) - v(ap)
meas tran vce_max_d1p max vce from=2n to=28n
meas tran vce_min_d1p min vce from=2n to=28n
let vce = v(xcore.xsp.c2) - v(xcore.xsp.e2)
meas tran vce_max_q2p max vce from=2n to=28n
meas tran vce_min_q2p min vce from=2n to=28n
let vbc = v(xcore.xsp.b) - v(xcore.xsp.c2)
meas tran vbc_max_q2p max vbc from=2n to=28n
let vce = v(xcore.xsp.c2) - v(xcore.xsp.x)
meas tran vce_max_ddp max vce from=2n to=28n
meas tran vce_min_ddp min vce from=2n to=28n
let vce = v(xcore.xsp.e2) - v(xcore.xsp.et)
meas tran vce_max_qtp max vce from=2n to=28n
meas tran vce_min_qtp min vce from=2n to=28n
let vbc = v(clkt_p) - v(xcore.xsp.e2)
meas tran vbc_max_qtp max vbc from=2n to=28n
let vce = v(xcore.xsp.x) - v(xcore.xsp.et)
meas tran vce_max_qdp max vce from=2n to=28n
meas tran vce_min_qdp min vce from=2n to=28n
let vbc = v(clkt_n) - v(xcore.xsp.x)
meas tran vbc_max_qdp max vbc from=2n to=28n
let vce = v(xcore.xsp.y) - v(xcore.xsp.eh)
meas tran vce_max_qpp max vce from=2n to=28n
meas tran vce_min_qpp min vce from=2n to=28n
let vbc = v(clkh_n) - v(xcore.xsp.y)
meas tran vbc_max_qpp max vbc from=2n to=28n
let vce = v(xcore.xsp.z) - v(xcore.xsp.eh)
meas tran vce_max_qrp max vce from=2n to=28n
meas tran vce_min_qrp min vce from=2n to=28n
let vbc = v(clkh_p) - v(xcore.xsp.z)
meas tran vbc_max_qrp max vbc from=2n to=28n
let vce = v(xcore.vcl) - v(xcore.xsp.b)
meas tran vce_max_dcp max vce from=2n to=28n
meas tran vce_min_dcp min vce from=2n to=28n
let vce = v(xcore.vk) - v(xcore.xsp.e2)
meas tran vce_max_dkp max vce from=2n to=28n
meas tran vce_min_dkp min vce from=2n to=28n
let vce = v(xcore.xbp.c3) - v(xcore.xbp.o1)
meas tran vce_max_q3p max vce from=2n to=28n
meas tran vce_min_q3p min vce from=2n to=28n
let vbc = v(xcore.hp) - v(xcore.xbp.c3)
meas tran vbc_max_q3p max vbc from=2n to=28n
let vce = v(xcore.xbp.c3d) - v(xcore.xbp.c3)
meas tran vce_max_d3p max vce from=2n to=28n
meas tran vce_min_d3p min vce from=2n to=28n
let vce = v(xcore.xbp.ou) - v(xcore.xbp.o1)
meas tran vce_max_dup max vce from=2n to=28n
meas tran vce_min_dup min vce from=2n to=28n
let vce = v(xcore.xsn.b) - v(an)
meas tran vce_max_d1n max vce from=2n to=28n
meas tran vce_min_d1n min vce from=2n to=28n
let vce = v(xcore.xsn.c2) - v(xcore.xsn.e2)
meas tran vce_max_q2n max vce from=2n to=28n
meas tran vce_min_q2n min vce from=2n to=28n
let vbc = v(xcore.xsn.b) - v(xcore.xsn.c2)
meas tran vbc_max_q2n max vbc from=2n to=28n
let vce = v(xcore.xsn.c2) - v(xcore.xsn.x)
meas tran vce_max_ddn max vce from=2n to=28n
meas tran vce_min_ddn min vce from=2n to=28n
let vce = v(xcore.xsn.e2) - v(xcore.xsn.et)
meas tran vce_max_qtn max vce from=2n to=28n
meas tran vce_min_qtn min vce from=2n to=28n
let vbc = v(clkt_p) - v(xcore.xsn.e2)
meas tran vbc_max_qtn max vbc from=2n to=28n
let vce = v(xcore.xsn.x) - v(xcore.xsn.et)
meas tran vce_max_qdn max vce from=2n to=28n
meas tran vce_min_qdn min vce from=2n to=28n
let vbc = v(clkt_n) - v(xcore.xsn.x)
meas tran vbc_max_qdn max vbc from=2n to=28n
let vce = v(xcore.xsn.y) - v(xcore.xsn.eh)
meas tran vce_max_qpn max vce from=2n to=28n
meas tran vce_min_qpn min vce from=2n to=28n
let vbc = v(clkh_n) - v(xcore.xsn.y)
meas tran vbc_max_qpn max vbc from=2n to=28n
let vce = v(xcore.xsn.z) - v(xcore.xsn.eh)
meas tran vce_max_qrn max vce from=2n to=28n
meas tran vce_min_qrn min vce from=2n to=28n
let vbc = v(clkh_p) - v(xcore.xsn.z)
meas tran vbc_max_qrn max vbc from=2n to=28n
let vce = v(xcore.vcl) - v(xcore.xsn.b)
meas tran vce_max_dcn max vce from=2n to=28n
meas tran vce_min_dcn min vce from=2n to=28n
let vce = v(xcore.vk) - v(xcore.xsn.e2)
meas tran vce_max_dkn max vce from=2n to=28n
meas tran vce_min_dkn min vce from=2n to=28n
let vce = v(xcore.xbn.c3) - v(xcore.xbn.o1)
meas tran vce_max_q3n max vce from=2n to=28n
meas tran vce_min_q3n min vce from=2n to=28n
let vbc = v(xcore.hn) - v(xcore.xbn.c3)
meas tran vbc_max_q3n max vbc from=2n to=28n
let vce = v(xcore.xbn.c3d) - v(xcore.xbn.c3)
meas tran vce_max_d3n max vce from=2n to=28n
meas tran vce_min_d3n min vce from=2n to=28n
let vce = v(xcore.xbn.ou) - v(xcore.xbn.o1)
meas tran vce_max_dun max vce from=2n to=28n
meas tran vce_min_dun min vce from=2n to=28n
let vce = v(xcd.cf) - v(clkt_p)
meas tran vce_max_qtp_clk max vce from=2n to=28n
meas tran vce_min_qtp_clk min vce from=2n to=28n
let vbc = v(xcd.btp) - v(xcd.cf)
meas tran vbc_max_qtp_clk max vbc from=2n to=28n
let vce = v(xcd.cf) - v(clkt_n)
meas tran vce_max_qtn_clk max vce from=2n to=28n
meas tran vce_min_qtn_clk min vce from=2n to=28n
let vbc = v(xcd.btn) - v(xcd.cf)
meas tran vbc_max_qtn_clk max vbc from=2n to=28n
let vce = v(xcd.cf) - v(clkh_p)
meas tran vce_max_qhp_clk max vce from=2n to=28n
meas tran vce_min_qhp_clk min vce from=2n to=28n
let vbc = v(xcd.bhp) - v(xcd.cf)
meas tran vbc_max_qhp_clk max vbc from=2n to=28n
let vce = v(xcd.cf) - v(clkh_n)
meas tran vce_max_qhn_clk max vce from=2n to=28n
meas tran vce_min_qhn_clk min vce from=2n to=28n
let vbc = v(xcd.bhn) - v(xcd.cf)
meas tran vbc_max_qhn_clk max vbc from=2n to=28n

* supply current of core and clock driver
let icc = -1000*i(VCC)
meas tran icc_ma avg icc from=2n to=27.6n

* levels at the input's zero crossing (track 8.45 ns, hold 8.85 ns)
foreach n ap xcore.xsp.b xcore.hp op
  meas tran lvl find v($n) at=8.45n
  let lvl_track = lvl
  meas tran lvl find v($n) at=8.85n
  echo "level $n track $&lvl_track hold $&lvl"
end

* edge overlap at hold to track (rising CLKP near 20.115 ns) and track to hold (near 20.515 ns)
let ipull = @q.xcore.xsp.xqp.qnpn13g2[ic]
let imain = @q.xcore.xsp.xqta.qnpn13g2[ic]
meas tran t_pull_off when ipull=1e-4 fall=1 from=19.9n to=20.4n
meas tran t_main_on when imain=1e-4 rise=1 from=19.9n to=20.4n
meas tran t_main_off when imain=1e-4 fall=1 from=20.3n to=20.8n
meas tran t_pull_on when ipull=1e-4 rise=1 from=20.3n to=20.8n
let gap_hold_to_track_ps = (t_main_on - t_pull_off)*1e12
let gap_track_to_hold_ps = (t_pull_on - t_main_off)*1e12
print gap_hold_to_track_ps gap_track_to_hold_ps

* dip of H after the track edge, against its held value
meas tran h_held find v(xcore.hp) at=20.1n
meas tran h_low min v(xcore.hp) from=20.1n to=20.4n
let h_dip_mv = (h_held - h_low)*1000
print h_dip_mv

* held error: 32 held samples 300 ps after each sampling edge, least-squares fit to
* a*sin + b*cos + d of the input phase at the edge, so gain, offset and aperture delay drop out
let hdiff = v(xcore.hp) - v(xcore.hn)
let w = 2*pi*58.59375e6
let s_ss = 0
let s_sc = 0
let s_s = 0
let s_cc = 0
let s_c = 0
let s_ys = 0
let s_yc = 0
let s_y = 0
let nk = 0
let k = 2
while k < 34
  let te = 515e-12 + k*800e-12
  let th = te + 300e-12
  meas tran yk find hdiff at=$&th
  let sk = sin(w*te)
  let ck = cos(w*te)
  let s_ss = s_ss + sk*sk
  let s_sc = s_sc + sk*ck
  let s_s = s_s + sk
  let s_cc = s_cc + ck*ck
  let s_c = s_c + ck
  let s_ys = s_ys + yk*sk
  let s_yc = s_yc + yk*ck
  let s_y = s_y + yk
  let nk = nk + 1
  let k = k + 1
end
let det = s_ss*(s_cc*nk - s_c*s_c) - s_sc*(s_sc*nk - s_c*s_s) + s_s*(s_sc*s_c - s_cc*s_s)
let fa = (s_ys*(s_cc*nk - s_c*s_c) - s_sc*(s_yc*nk - s_c*s_y) + s_s*(s_yc*s_c - s_cc*s_y))/det
let fb = (s_ss*(s_yc*nk - s_y*s_c) - s_ys*(s_sc*nk - s_c*s_s) + s_s*(s_sc*s_y - s_yc*s_s))/det
let fd = (s_ss*(s_cc*s_y - s_c*s_yc) - s_sc*(s_sc*s_y - s_yc*s_s) + s_ys*(s_sc*s_c - s_cc*s_s))/det
let emax = 0
let k = 2
while k < 34
  let te = 515e-12 + k*800e-12
  let th = te + 300e-12
  meas tran yk find hdiff at=$&th
  let ek = abs(yk - fa*sin(w*te) - fb*cos(w*te) - fd)
  let ekm = (yk - fa*sin(w*te) - fb*cos(w*te) - fd)*1000
  echo "residual $&k $&ekm mV"
  if ek > emax
    let emax = ek
  end
  let k = k + 1
end
let held_gain = sqrt(fa*fa + fb*fb)/0.3
let aperture_ps = atan(fb/fa)/w*1e12
let held_offset_mv = fd*1000
let held_error_pct = 100*emax/(0.6*held_gain)
print held_gain aperture_ps held_offset_mv held_error_pct
.endc
.end
