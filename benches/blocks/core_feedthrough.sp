th_core hold-mode feedthrough at 600 MHz, clocked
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

* input, an emitter-follower stand-in at VIN - Vbe, 0.6 Vppd at 600 MHz
VAP sap 0 SIN({vdd-1.48} 0.15 600meg 0 0 0)
VAN san 0 SIN({vdd-1.48} 0.15 600meg 0 0 180)
RAP sap ap 25
RAN san an 25

XCORE ap an clkt_p clkt_n clkh_p clkh_n op on vcc 0 nb th_core
XLP op 0 cap_cmim w=8.15u l=8.15u
XLN on 0 cap_cmim w=8.15u l=8.15u

.save v(op) v(on) v(xcore.hp) v(xcore.hn) v(ap) v(an)
.tran 1p 16n 0 2p

.control
run

* in each hold phase, change of H between 150 ps and 350 ps after the sampling edge, against the
* change of A over the same interval; a parked clock would drain H and read a false pass
let hd = v(xcore.hp) - v(xcore.hn)
let ad = v(ap) - v(an)
let s_h = 0
let s_a = 0
let k = 2
while k < 19
  let t1 = 515e-12 + k*800e-12 + 150e-12
  let t2 = t1 + 200e-12
  meas tran h1 find hd at=$&t1
  meas tran h2 find hd at=$&t2
  meas tran a1 find ad at=$&t1
  meas tran a2 find ad at=$&t2
  let s_h = s_h + (h2 - h1)^2
  let s_a = s_a + (a2 - a1)^2
  let k = k + 1
end
let ft_db = 10*log10(s_h/s_a)
print ft_db
.endc
.end
