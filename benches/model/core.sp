Cirtrak model bench: the extracted core alone, track bandwidth, held ratio, droop and feedthrough
* The model bench adds the models and cells, and the input buffer's level a_common_v and gain
* buffer_gain from the front-end run.

VCC vcc 0 dc {vdd}
IBIAS vcc ibias dc 100u
XBIAS ibias nb pb irefg irefo vcc 0 bias

* clock: track until 1 ns, hold, track from 1.4 ns, then one long hold from 1.8 ns
* The second hold edge falls where the trim bench's held runs have theirs, so the held ratio
* is read at the same point, 2.1 ns. The hold after it is parked so that droop can be read.
* With park = 10 ns (the sine runs) the first hold is parked instead, to read feedthrough over
* a whole period without a second acquisition. A behavioural source that picked one of two
* clocks instead read a lower bandwidth (3.66 against 3.77 GHz) and held ratio, so the clock
* stays a plain source whose edges are moved by alterparam.
.param park = 0
.param clock_high = {vdd-0.3+0.4}
.param clock_low = {vdd-0.3-0.4}
VCKP ckp 0 dc {clock_high} pwl(0 {clock_high} 1n {clock_high} 1.03n {clock_low}
+ {1.4n+park} {clock_low} {1.43n+park} {clock_high} {1.8n+park} {clock_high}
+ {1.83n+park} {clock_low})
VCKN ckn 0 dc {clock_low} pwl(0 {clock_low} 1n {clock_low} 1.03n {clock_high}
+ {1.4n+park} {clock_high} {1.43n+park} {clock_low} {1.8n+park} {clock_low}
+ {1.83n+park} {clock_high})
RCKP ckp clkp 50
RCKN ckn clkn 50
XCLK clkp clkn clktp clktn clkhp clkhn vcc 0 nb clock_driver

* input at the input buffer's output level, through its output resistance
* sel 0: DC levels only; 1: a full-scale 600 MHz sine; 2: the same sine frozen 100 ps into the
* parked hold, so that both sine runs hold the same sample.
VDIF vdif 0 dc 0 ac 1
VSEL sel 0 dc 0
.param t_freeze = 1.115n
.param sine_amp = {0.15*buffer_gain}
BAP sap 0 v = {a_common_v} + v(vdif)/2 + (v(sel) > 0.5 ? {sine_amp}*sin(2*pi*600e6*(v(sel) > 1.5 ? min(time, {t_freeze}) : time)) : 0)
BAN san 0 v = {a_common_v} - v(vdif)/2 - (v(sel) > 0.5 ? {sine_amp}*sin(2*pi*600e6*(v(sel) > 1.5 ? min(time, {t_freeze}) : time)) : 0)
RAP sap ap 25
RAN san an 25

XCORE ap an clktp clktn clkhp clkhn op on vcc 0 nb th_core

* load: the gain cell and its DACs, and the next stage
* The DACs' own output capacitance takes part in the gain cell's settling after the hold edge,
* so they are here in place of bench currents.
* The gain code is 0 or 255, every pin on one source.
VDDD vddd 0 dc {vddd}
VGAIN gbits 0 dc 0
XGAIN op on outp outn ig igd iop ion vcc 0 nb gain_cell
XGDAC gbits gbits gbits gbits gbits gbits gbits gbits ig igd irefg vcc vddd 0 gain_dac
XODAC vddd 0 0 0 0 0 0 0 0 0 iop ion irefo vcc vddd 0 offset_dac

* wire load between blocks, as in the top cell
Cw_NB nb 0 10f
Cw_PB pb 0 10f
Cw_IREFG irefg 0 10f
Cw_IREFO irefo 0 10f
Cw_AP ap 0 10f
Cw_AN an 0 10f
Cw_CLKTP clktp 0 10f
Cw_CLKTN clktn 0 10f
Cw_CLKHP clkhp 0 10f
Cw_CLKHN clkhn 0 10f
Cw_OP op 0 10f
Cw_ON on 0 10f
Cw_IG ig 0 10f
Cw_IGD igd 0 10f
Cw_IOP iop 0 10f
Cw_ION ion 0 10f
XCLOADP outp 0 cap_cmim w=11.55u l=11.55u
XCLOADN outn 0 cap_cmim w=11.55u l=11.55u

.save v(ap) v(an) v(op) v(on) v(outp) v(outn)
.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noopiter itl2=20 gminfactor=3

* track bandwidth, referred to 100 MHz
set before = "$curplot"
ac dec 40 100meg 30g
strcmp same "$curplot" "$before"
if $same = 0
  echo "Error: no AC analysis"
  quit 1
end
let gain = vdb(op, on) - vdb(ap, an)
let level = gain[0] - 3
meas ac f3db when gain=level fall=1
echo "core_f3db_hz = $&f3db"
destroy $curplot

* held ratio at the trim bench's levels, +-50 mV per side at the pins, at gain codes 0 and 255,
* and droop over the parked hold at code 255
let level = 0.1*buffer_gain
foreach code 0 255
  let bits = @vddd[dc]*$code/255
  alter vgain dc = $&bits
  if $code = 0
    set stop = 2.2n
  else
    set stop = 2.8n
  end
  foreach sign 1 -1
    let value = $sign*level
    alter vdif dc = $&value
    set before = "$curplot"
    tran 2p $stop 0 10p
    strcmp same "$curplot" "$before"
    if $same = 0
      echo "Error: no transient at code $code, level $sign"
      quit 1
    end
    let va = v(ap) - v(an)
    let vo = v(op) - v(on)
    let vout = v(outp) - v(outn)
    wrdata level_{$code}_{$sign} va vo vout
    destroy $curplot
  end
end

* feedthrough, live and frozen sine, at gain code 0, over the parked first hold
* A reset after alterparam puts every altered source and option back as the deck has them.
alterparam park = 10n
reset
option noopiter itl2=20 gminfactor=3
foreach run 1 2
  alter vsel dc = $run
  set before = "$curplot"
  tran 2p 2.2n 0 10p
  strcmp same "$curplot" "$before"
  if $same = 0
    echo "Error: no transient in sine run $run"
    quit 1
  end
  let va = v(ap) - v(an)
  let vo = v(op) - v(on)
  let vout = v(outp) - v(outn)
  wrdata sine_$run va vo vout
  destroy $curplot
end
.endc
.end
