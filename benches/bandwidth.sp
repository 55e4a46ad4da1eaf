Cirtrak track-mode bandwidth: clock parked in track, differential AC input
.include blocks.inc
.param gain_code=128 ofs_code=512 ripple=0 fripple=100e6
.param gain_step=0 ofs_step=0 code_time=1
.include testbench.inc

VINP inp_emf 0 dc {vdd-0.6} ac 0.5
VINN inn_emf 0 dc {vdd-0.6} ac 0.5 180

* clock parked in track
* The reference is taken at 100 MHz, since below about 10 MHz the HBT self-heating
* term makes the AC gain disagree with the DC slope.
VCKP ckp_emf 0 dc {vdd-0.3+0.4}
VCKN ckn_emf 0 dc {vdd-0.3-0.4}

.control
set num_threads=1
ac dec 40 100e6 30e9
let gain = db(v(outp)-v(outn))
let gain_ref = gain[0]
let level = gain_ref - 3
meas ac f3db when gain=level fall=1
let f3db_ghz = f3db/1e9
echo "gain_100mhz_db = $&gain_ref"
echo "f3db_ghz = $&f3db_ghz"
.endc
.end
