* Cirtrak testbench: supplies, bias, source impedances, codes and loads
* The deck defines the EMFs inp_emf, inn_emf, ckp_emf, ckn_emf and the parameters
* gain_code, ofs_code, ripple (Vpp on VCC), fripple, and gain_step and ofs_step, by which
* the codes change at code_time in a transient. With powerup=1 a transient starts with VCC
* at 0 V and ramps it up in 100 ns.
.param powerup=0

* supplies
VCC vcc vramp dc {vdd} sin({vdd} {ripple/2} {fripple})
VRAMP vramp 0 dc 0 pwl(0 {-vdd*powerup} 100n 0)
VDDD vddd 0 dc {vddd}

* bench bias current into IBIAS
IBIAS vcc ibias dc 100u

* 50 ohm source impedances
RINP inp_emf inp 50
RINN inn_emf inn 50
RCKP ckp_emf clkp 50
RCKN ckn_emf clkn 50

* trim codes at 0 or VDDD
* The codes are numbers on two bench nodes, so a control loop sets a whole code with one
* alter. A new code needs a fresh operating point, since the DAC switches all change state.
VGCODE gbase 0 dc {gain_code}
VOCODE obase 0 dc {ofs_code}
* A step moves each bit once, over 100 ps, from the base code's value to the stepped code's.
* Ramping the code number instead runs through every code between and costs minutes.
.func bit(code, weight) = floor((code + 0.25)/weight) - 2*floor((code + 0.25)/(2*weight))
VSTEP ramp 0 dc 0 pwl(0 0 {code_time} 0 {code_time+100p} 1)
BGAIN7 gain7 0 v = {vddd}*(bit(v(gbase), 128) + (bit(v(gbase) + {gain_step}, 128) - bit(v(gbase), 128))*v(ramp))
BGAIN6 gain6 0 v = {vddd}*(bit(v(gbase), 64) + (bit(v(gbase) + {gain_step}, 64) - bit(v(gbase), 64))*v(ramp))
BGAIN5 gain5 0 v = {vddd}*(bit(v(gbase), 32) + (bit(v(gbase) + {gain_step}, 32) - bit(v(gbase), 32))*v(ramp))
BGAIN4 gain4 0 v = {vddd}*(bit(v(gbase), 16) + (bit(v(gbase) + {gain_step}, 16) - bit(v(gbase), 16))*v(ramp))
BGAIN3 gain3 0 v = {vddd}*(bit(v(gbase), 8) + (bit(v(gbase) + {gain_step}, 8) - bit(v(gbase), 8))*v(ramp))
BGAIN2 gain2 0 v = {vddd}*(bit(v(gbase), 4) + (bit(v(gbase) + {gain_step}, 4) - bit(v(gbase), 4))*v(ramp))
BGAIN1 gain1 0 v = {vddd}*(bit(v(gbase), 2) + (bit(v(gbase) + {gain_step}, 2) - bit(v(gbase), 2))*v(ramp))
BGAIN0 gain0 0 v = {vddd}*(bit(v(gbase), 1) + (bit(v(gbase) + {gain_step}, 1) - bit(v(gbase), 1))*v(ramp))
BOFS9 ofs9 0 v = {vddd}*(bit(v(obase), 512) + (bit(v(obase) + {ofs_step}, 512) - bit(v(obase), 512))*v(ramp))
BOFS8 ofs8 0 v = {vddd}*(bit(v(obase), 256) + (bit(v(obase) + {ofs_step}, 256) - bit(v(obase), 256))*v(ramp))
BOFS7 ofs7 0 v = {vddd}*(bit(v(obase), 128) + (bit(v(obase) + {ofs_step}, 128) - bit(v(obase), 128))*v(ramp))
BOFS6 ofs6 0 v = {vddd}*(bit(v(obase), 64) + (bit(v(obase) + {ofs_step}, 64) - bit(v(obase), 64))*v(ramp))
BOFS5 ofs5 0 v = {vddd}*(bit(v(obase), 32) + (bit(v(obase) + {ofs_step}, 32) - bit(v(obase), 32))*v(ramp))
BOFS4 ofs4 0 v = {vddd}*(bit(v(obase), 16) + (bit(v(obase) + {ofs_step}, 16) - bit(v(obase), 16))*v(ramp))
BOFS3 ofs3 0 v = {vddd}*(bit(v(obase), 8) + (bit(v(obase) + {ofs_step}, 8) - bit(v(obase), 8))*v(ramp))
BOFS2 ofs2 0 v = {vddd}*(bit(v(obase), 4) + (bit(v(obase) + {ofs_step}, 4) - bit(v(obase), 4))*v(ramp))
BOFS1 ofs1 0 v = {vddd}*(bit(v(obase), 2) + (bit(v(obase) + {ofs_step}, 2) - bit(v(obase), 2))*v(ramp))
BOFS0 ofs0 0 v = {vddd}*(bit(v(obase), 1) + (bit(v(obase) + {ofs_step}, 1) - bit(v(obase), 1))*v(ramp))

* device under test
XDUT inp inn clkp clkn outp outn
+ gain7 gain6 gain5 gain4 gain3 gain2 gain1 gain0
+ ofs9 ofs8 ofs7 ofs6 ofs5 ofs4 ofs3 ofs2 ofs1 ofs0
+ ibias vcc vddd 0 cirtrak

* next-stage load, 200 fF per side
XCLOADP outp 0 cap_cmim w=11.55u l=11.55u
XCLOADN outn 0 cap_cmim w=11.55u l=11.55u
