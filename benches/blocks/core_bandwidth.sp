th_core track bandwidth, clock parked in track
.include ../../blocks/th_core.sp
.include ../../blocks/clock_driver.sp
.options method=gear reltol=1e-4

* supply and bias master
VCC vcc 0 {vdd}
VB vb 0 {vdd}
Ibias vb nb 100u
XMB nb nb 0 0 sg13_hv_nmos w=40u l=2u ng=4 as=12p ad=12p ps=80.6u pd=80.6u

* clock parked in track
VCP cps 0 {vdd+0.1}
VCN cns 0 {vdd-0.7}
RCP cps clkp 50
RCN cns clkn 50
XCD clkp clkn clkt_p clkt_n clkh_p clkh_n vcc 0 nb clock_driver

* differential input at VIN - Vbe
VAP sap 0 {vdd-1.48} ac 0.5
VAN san 0 {vdd-1.48} ac 0.5 180
RAP sap ap 25
RAN san an 25

XCORE ap an clkt_p clkt_n clkh_p clkh_n op on vcc 0 nb th_core
XLP op 0 cap_cmim w=8.15u l=8.15u
XLN on 0 cap_cmim w=8.15u l=8.15u

.save v(op) v(on) v(xcore.hp) v(xcore.hn) v(ap) v(an)
.ac dec 40 10meg 30g

.control
run
let gain_o = vdb(op, on) - vdb(ap, an)
let gain_h = vdb(xcore.hp, xcore.hn) - vdb(ap, an)
meas ac g0_db find gain_o at=10meg
let gain_o_rel = gain_o - g0_db
let gain_h_rel = gain_h - gain_h[0]
meas ac f3db_o when gain_o_rel=-3 fall=1
meas ac f3db_h when gain_h_rel=-3 fall=1
meas ac peak_o_db max gain_o_rel
let f3db_o_ghz = f3db_o/1e9
let f3db_h_ghz = f3db_h/1e9
print g0_db f3db_o_ghz f3db_h_ghz peak_o_db
.endc
.end
