Cirtrak trim sweep: every gain and offset code by its own operating point, held corrections from clocked runs
.include blocks.inc
.param gain_code=128 ofs_code=512 ripple=0 fripple=100e6
.param gain_step=0 ofs_step=0 code_time=1
.include testbench.inc

* differential DC input: VINP is swept or altered, INN mirrors it about the common mode
VINP inp_emf 0 dc {vdd-0.6}
BINN inn_emf 0 v = 2*({vdd}-0.6) - v(inp_emf)

.include clock.inc

.save v(outp) v(outn) v(xdut.xfront.clktp) v(xdut.xfront.clktn) v(xdut.xfront.clkhp) v(xdut.xfront.clkhn)
.options method=gear reltol=1e-4
.control
set num_threads=1

* scripts/trim_sweep.py sets sweep_kind, sweep_first, sweep_last, sweep_codes and
* sweep_gain_code in .spiceinit, one run for each chunk of codes

* solver settings
* A code change never converges from the last code's solution, so every code point of a sweep
* falls back to gmin stepping from scratch. With up to 100 iterations a gmin step such a point
* took 364 iterations at tt against 731 with the trim bench's 20 (gain codes 0 to 15).
option noopiter itl2=100 gminfactor=3

let level = @vcc[dc] - 0.6
set vcm = "$&level"
let level = @vcc[dc] - 0.6 + 0.05
set vhi = "$&level"
let level = @vcc[dc] - 0.6 - 0.05
set vlo = "$&level"
set wr_singlescale
set wr_vecnames

* track gain, both input levels at each code
* The input is the inner sweep, so its second level is a small step from the first.
strcmp other "$sweep_kind" "gain"
if $other = 0
  set before = "$curplot"
  dc vinp $vlo $vhi 0.1 vgcode $sweep_first $sweep_last 1
  strcmp same "$curplot" "$before"
  if $same = 0
    echo "Error: no DC sweep of gain codes $sweep_first to $sweep_last"
    quit 1
  end
  let vout = v(outp) - v(outn)
  let clk_track = v(xdut.xfront.clktp) - v(xdut.xfront.clktn)
  let clk_hold = v(xdut.xfront.clkhp) - v(xdut.xfront.clkhn)
  wrdata sweep.txt vout clk_track clk_hold
end

* track offset at zero input and the chosen gain code
strcmp other "$sweep_kind" "offset"
if $other = 0
  alter vgcode dc = $sweep_gain_code
  alter vinp dc = $vcm
  set before = "$curplot"
  dc vocode $sweep_first $sweep_last 1
  strcmp same "$curplot" "$before"
  if $same = 0
    echo "Error: no DC sweep of offset codes $sweep_first to $sweep_last"
    quit 1
  end
  let vout = v(outp) - v(outn)
  let clk_track = v(xdut.xfront.clktp) - v(xdut.xfront.clktn)
  let clk_hold = v(xdut.xfront.clkhp) - v(xdut.xfront.clkhn)
  wrdata sweep.txt vout clk_track clk_hold
end

* held gain, clocked, read 300 ps into the second hold phase
* The first point of each run is its operating point in track. Each code has its own measure
* names, since a failed measure keeps an old value.
strcmp other "$sweep_kind" "held"
if $other = 0
  echo "kind code track held" > held.txt
  foreach code $sweep_codes
    alter vgcode dc = $code
    alter vinp dc = $vhi
    set before = "$curplot"
    tran 2p 2.2n 0 10p
    strcmp same "$curplot" "$before"
    if $same = 0
      echo "Error: no transient at gain code $code"
      quit 1
    end
    let vout = v(outp) - v(outn)
    let level = vout[0]
    set track_up = "$&level"
    meas tran up_$code find vout at=2.1n
    let level = up_$code
    set held_up = "$&level"
    alter vinp dc = $vlo
    set before = "$curplot"
    tran 2p 2.2n 0 10p
    strcmp same "$curplot" "$before"
    if $same = 0
      echo "Error: no transient at gain code $code"
      quit 1
    end
    let vout = v(outp) - v(outn)
    meas tran down_$code find vout at=2.1n
    let track = ($track_up - vout[0])/0.2
    let held = ($held_up - down_$code)/0.2
    echo "gain $code $&track $&held" >> held.txt
  end
end

* held offset, clocked, the mean of two hold phases read 300 ps in
strcmp other "$sweep_kind" "pedestal"
if $other = 0
  echo "kind code track held" > held.txt
  alter vgcode dc = $sweep_gain_code
  alter vinp dc = $vcm
  foreach code $sweep_codes
    alter vocode dc = $code
    set before = "$curplot"
    tran 2p 3.8n 0 10p
    strcmp same "$curplot" "$before"
    if $same = 0
      echo "Error: no transient at offset code $code"
      quit 1
    end
    let finish = time[length(time) - 1]
    if finish < 3.79e-9
      echo "Error: transient at offset code $code stopped early"
      quit 1
    end
    let vout = v(outp) - v(outn)
    meas tran first_$code find vout at=2.9n
    meas tran second_$code find vout at=3.7n
    let track = vout[0]
    let held = (first_$code + second_$code)/2
    echo "offset $code $&track $&held" >> held.txt
  end
end
.endc
.end
