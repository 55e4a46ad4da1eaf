Cirtrak gain trim ends: held gain at codes 0 and 255
.include blocks.inc
.param gain_code=0 ofs_code=512 ripple=0 fripple=100e6
.param gain_step=0 ofs_step=0 code_time=1
.include testbench.inc

* differential DC input and early clock, as in trim.sp
VINP inp_emf 0 dc {vdd-0.6}
BINN inn_emf 0 v = 2*({vdd}-0.6) - v(inp_emf)
VCKP ckp_emf 0 dc {vdd-0.3+0.4} pulse({vdd-0.3+0.4} {vdd-0.3-0.4} 0.2n 30p 30p 370p 800p)
VCKN ckn_emf 0 dc {vdd-0.3-0.4} pulse({vdd-0.3-0.4} {vdd-0.3+0.4} 0.2n 30p 30p 370p 800p)

.save v(outp) v(outn)
.options method=gear reltol=1e-4
.control
set num_threads=1
option noopiter itl2=20 gminfactor=3

* input levels, +-50 mV per side
let level = @vcc[dc] - 0.6 + 0.05
set vhi = "$&level"
let level = @vcc[dc] - 0.6 - 0.05
set vlo = "$&level"
echo "kind code gain" > trim.txt

.include trim_held.inc
.endc
.end
