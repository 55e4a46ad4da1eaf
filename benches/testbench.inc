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
VGSTEP gcode gbase dc 0 pwl(0 0 {code_time} 0 {code_time+100p} {gain_step})
VOSTEP ocode obase dc 0 pwl(0 0 {code_time} 0 {code_time+100p} {ofs_step})
BGAIN7 gain7 0 v = {vddd}*(floor((v(gcode)+0.25)/128) - 2*floor((v(gcode)+0.25)/256))
BGAIN6 gain6 0 v = {vddd}*(floor((v(gcode)+0.25)/64) - 2*floor((v(gcode)+0.25)/128))
BGAIN5 gain5 0 v = {vddd}*(floor((v(gcode)+0.25)/32) - 2*floor((v(gcode)+0.25)/64))
BGAIN4 gain4 0 v = {vddd}*(floor((v(gcode)+0.25)/16) - 2*floor((v(gcode)+0.25)/32))
BGAIN3 gain3 0 v = {vddd}*(floor((v(gcode)+0.25)/8) - 2*floor((v(gcode)+0.25)/16))
BGAIN2 gain2 0 v = {vddd}*(floor((v(gcode)+0.25)/4) - 2*floor((v(gcode)+0.25)/8))
BGAIN1 gain1 0 v = {vddd}*(floor((v(gcode)+0.25)/2) - 2*floor((v(gcode)+0.25)/4))
BGAIN0 gain0 0 v = {vddd}*(floor((v(gcode)+0.25)/1) - 2*floor((v(gcode)+0.25)/2))
BOFS9 ofs9 0 v = {vddd}*(floor((v(ocode)+0.25)/512) - 2*floor((v(ocode)+0.25)/1024))
BOFS8 ofs8 0 v = {vddd}*(floor((v(ocode)+0.25)/256) - 2*floor((v(ocode)+0.25)/512))
BOFS7 ofs7 0 v = {vddd}*(floor((v(ocode)+0.25)/128) - 2*floor((v(ocode)+0.25)/256))
BOFS6 ofs6 0 v = {vddd}*(floor((v(ocode)+0.25)/64) - 2*floor((v(ocode)+0.25)/128))
BOFS5 ofs5 0 v = {vddd}*(floor((v(ocode)+0.25)/32) - 2*floor((v(ocode)+0.25)/64))
BOFS4 ofs4 0 v = {vddd}*(floor((v(ocode)+0.25)/16) - 2*floor((v(ocode)+0.25)/32))
BOFS3 ofs3 0 v = {vddd}*(floor((v(ocode)+0.25)/8) - 2*floor((v(ocode)+0.25)/16))
BOFS2 ofs2 0 v = {vddd}*(floor((v(ocode)+0.25)/4) - 2*floor((v(ocode)+0.25)/8))
BOFS1 ofs1 0 v = {vddd}*(floor((v(ocode)+0.25)/2) - 2*floor((v(ocode)+0.25)/4))
BOFS0 ofs0 0 v = {vddd}*(floor((v(ocode)+0.25)/1) - 2*floor((v(ocode)+0.25)/2))

* device under test
XDUT inp inn clkp clkn outp outn
+ gain7 gain6 gain5 gain4 gain3 gain2 gain1 gain0
+ ofs9 ofs8 ofs7 ofs6 ofs5 ofs4 ofs3 ofs2 ofs1 ofs0
+ ibias vcc vddd 0 cirtrak

* next-stage load, 200 fF per side
XCLOADP outp 0 cap_cmim w=11.55u l=11.55u
XCLOADN outn 0 cap_cmim w=11.55u l=11.55u
