Cirtrak gain trim: track gain at 14 codes, held gain at both ends
.include blocks.inc
.param gain_code=0 ofs_code=512 ripple=0 fripple=100e6
.param gain_step=0 ofs_step=0 code_time=1
.include testbench.inc

* differential DC input: VINP is swept or altered, INN mirrors it about the common mode
VINP inp_emf 0 dc {vdd-0.6}
BINN inn_emf 0 v = 2*({vdd}-0.6) - v(inp_emf)

* 1.25 GHz clock as in clock.inc, but with the first hold edge at 0.2 ns
* The track time before the first edge only repeats the operating point, so the held runs start
* clocking early. The held gains moved by at most 0.0004 dB from a 1 ns start (tt, 4 mismatch
* samples).
VCKP ckp_emf 0 dc {vdd-0.3+0.4} pulse({vdd-0.3+0.4} {vdd-0.3-0.4} 0.2n 30p 30p 370p 800p)
VCKN ckn_emf 0 dc {vdd-0.3-0.4} pulse({vdd-0.3-0.4} {vdd-0.3+0.4} 0.2n 30p 30p 370p 800p)

.save v(outp) v(outn)
.options method=gear reltol=1e-4
.control
set num_threads=1

* solver settings
* Every operating point here needs gmin stepping, so we skip the Newton pass that always fails
* first. With at most 20 iterations a gmin step (not 50) and gmin cut by 3 a step (not 10), a DC
* sweep of the input takes 490 iterations instead of 1040 at tt, 1460 instead of 1630 at
* ss_cold and 830 instead of 920 at ff_hot, and lands on the same solution.
option noopiter itl2=20 gminfactor=3

* input levels, +-50 mV per side
let level = @vcc[dc] - 0.6 + 0.05
set vhi = "$&level"
let level = @vcc[dc] - 0.6 - 0.05
set vlo = "$&level"
echo "kind code gain" > trim.txt

* track gain, clock parked in track
* scripts/trim.py fits the bit weights of each nibble to these codes and fills in the rest.
* A new code never converges from the last code's solution, so each code is a fresh operating
* point, and the second input level is a DC sweep step from the first. Codes 0 and 255 come
* from the held runs below.
foreach code 1 2 4 7 8 15 16 32 64 112 128 240
  alter vgcode dc = $code
  set before = "$curplot"
  dc vinp $vlo $vhi 0.1
  strcmp same "$curplot" "$before"
  if $same = 0
    echo "Error: no DC sweep at gain code $code"
    quit 1
  end
  let vout = v(outp) - v(outn)
  if length(vout) < 2
    echo "Error: DC sweep at gain code $code stopped early"
    quit 1
  end
  let gain = (vout[1] - vout[0])/0.2
  echo "track $code $&gain" >> trim.txt
end

.include trim_held.inc
.endc
.end
