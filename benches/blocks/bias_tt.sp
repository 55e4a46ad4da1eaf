Bias block bench
.include ../../blocks/bias.sp

VCC vcc 0 {vdd}
IREF vcc ibias 100u
XB ibias nb pb irefg irefo vcc 0 bias

* DAC reference diodes
VMG irefg dg 0
XDG dg dg 0 0 sg13_hv_nmos w=40u l=2u ng=8 as=12p ad=12p ps=80.6u pd=80.6u
VMO irefo do 0
XDO do do 0 0 sg13_hv_nmos w=40u l=2u ng=8 as=12p ad=12p ps=80.6u pd=80.6u

* NB load: one 100 uA sink at 1 V
VSK sk 0 1
XSK sk nb 0 0 sg13_hv_nmos w=40u l=2u ng=8 as=12p ad=12p ps=80.6u pd=80.6u

.options method=gear reltol=1e-4
.control
op
let nb_v = v(nb)
let pb_vsg = v(vcc)-v(pb)
let pc_vsg = v(vcc)-v(xb.pc)
let ibias_v = v(ibias)
let sink_ua = -1e6*i(vsk)
let irefg_ua = 1e6*i(vmg)
let irefo_ua = 1e6*i(vmo)
let irefg_v = v(irefg)
let mirror_vds_v = v(xb.xn1)
let pmos_vsd_v = v(vcc)-v(xb.xpg)
let pmos_master_vsd_v = v(vcc)-v(xb.xp0)
let supply_ua = -1e6*i(vcc)
print nb_v pb_vsg pc_vsg ibias_v sink_ua irefg_ua irefo_ua irefg_v mirror_vds_v pmos_vsd_v pmos_master_vsd_v supply_ua

dc vcc 3.0 3.6 0.3
let ig = 1e6*i(vmg)
let irefg_ua_3v0 = ig[0]
let irefg_ua_3v3 = ig[1]
let irefg_ua_3v6 = ig[2]
let irefg_pct_per_v = 100*(ig[2]-ig[0])/(0.6*ig[1])
print irefg_ua_3v0 irefg_ua_3v3 irefg_ua_3v6 irefg_pct_per_v
.endc
.end
