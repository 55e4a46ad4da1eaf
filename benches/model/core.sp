Cirtrak model bench: the core's track bandwidth, held ratio, droop and feedthrough in the drawn front end
* The model bench adds the models and cells. The core's input is read at the front end's inner
* nets ap and an.

VCC vcc 0 dc {vdd}
IBIAS vcc ibias dc 100u
XBIAS ibias nb pb irefg irefo vcc 0 bias

* clock: hold from 0.2 ns, track from 0.6 ns, then one long hold from 1.0 ns
* The edges fall where the trim bench's held runs have theirs, so the held ratio is read at the
* same point, 1.3 ns. The hold after it is parked so that droop can be read. With park = 10 ns
* (the sine runs) the first hold is parked instead, to read feedthrough without a second
* acquisition. A behavioural source that picked one of two clocks instead read a lower
* bandwidth (3.66 against 3.77 GHz) and held ratio, so the clock stays a plain source whose
* edges are moved by alterparam.
.param park = 0
.param clock_high = {vdd-0.3+0.4}
.param clock_low = {vdd-0.3-0.4}
VCKP ckp 0 dc {clock_high} pwl(0 {clock_high} 0.2n {clock_high} 0.23n {clock_low}
+ {0.6n+park} {clock_low} {0.63n+park} {clock_high} {1.0n+park} {clock_high}
+ {1.03n+park} {clock_low})
VCKN ckn 0 dc {clock_low} pwl(0 {clock_low} 0.2n {clock_low} 0.23n {clock_high}
+ {0.6n+park} {clock_high} {0.63n+park} {clock_low} {1.0n+park} {clock_low}
+ {1.03n+park} {clock_high})
RCKP ckp clkp 50
RCKN ckn clkn 50

* input about VCC - 0.6 V through 50 ohm, as in the trim bench
* sel 0: DC levels only; 1: a full-scale 600 MHz sine; 2: the same sine frozen 100 ps into the
* parked hold, so that both sine runs hold the same sample.
VDIF vdif 0 dc 0 ac 1
VSEL sel 0 dc 0
.param t_freeze = 0.315n
BINP inp_emf 0 v = {vdd-0.6} + v(vdif)/2 + (v(sel) > 0.5 ? 0.15*sin(2*pi*600e6*(v(sel) > 1.5 ? min(time, {t_freeze}) : time)) : 0)
BINN inn_emf 0 v = {vdd-0.6} - v(vdif)/2 - (v(sel) > 0.5 ? 0.15*sin(2*pi*600e6*(v(sel) > 1.5 ? min(time, {t_freeze}) : time)) : 0)
RINP inp_emf inp 50
RINN inn_emf inn 50

XFRONT inp inn clkp clkn op on vcc 0 nb th_front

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
Cw_OP op 0 10f
Cw_ON on 0 10f
Cw_IG ig 0 10f
Cw_IGD igd 0 10f
Cw_IOP iop 0 10f
Cw_ION ion 0 10f
XCLOADP outp 0 cap_cmim w=11.55u l=11.55u
XCLOADN outn 0 cap_cmim w=11.55u l=11.55u

.save v(xfront.ap) v(xfront.an) v(op) v(on) v(outp) v(outn)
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
let gain = vdb(op, on) - vdb(xfront.ap, xfront.an)
let level = gain[0] - 3
meas ac f3db when gain=level fall=1
echo "core_f3db_hz = $&f3db"
destroy $curplot

* held ratio at the trim bench's levels, +-50 mV per side at the pins, at gain codes 0 and 255,
* and droop over the parked hold at code 255
let level = 0.1
foreach code 0 255
  let bits = @vddd[dc]*$code/255
  alter vgain dc = $&bits
  if $code = 0
    set stop = 1.4n
  else
    set stop = 2.0n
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
    let va = v(xfront.ap) - v(xfront.an)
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
  tran 2p 1.4n 0 10p
  strcmp same "$curplot" "$before"
  if $same = 0
    echo "Error: no transient in sine run $run"
    quit 1
  end
  let va = v(xfront.ap) - v(xfront.an)
  let vo = v(op) - v(on)
  let vout = v(outp) - v(outn)
  wrdata sine_$run va vo vout
  destroy $curplot
end
.endc
.end
