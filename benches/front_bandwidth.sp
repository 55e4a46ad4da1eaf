Cirtrak th_front track bandwidth: front end alone from 50 ohm sources, clock parked in track, gain-cell input pair as load
.include ../blocks/th_front.sp
.options method=gear reltol=1e-4

* supply and bias master
VCC vcc 0 dc {vdd}
IBIAS vcc nb 100u
XMB nb nb 0 0 sg13_hv_nmos w=40u l=2u ng=8 as=12p ad=12p ps=80.6u pd=80.6u

* clock pins parked in track, 0.8 Vppd about VCC - 0.3 V through 50 ohm
VCKP ckp 0 dc {vdd-0.3+0.4}
VCKN ckn 0 dc {vdd-0.3-0.4}
RCKP ckp clkp 50
RCKN ckn clkn 50

* differential input at the normal common mode through 50 ohm
VINP sinp 0 dc {vdd-0.6} ac 0.5
VINN sinn 0 dc {vdd-0.6} ac 0.5 180
RINP sinp inp 50
RINN sinn inn 50

XFRONT inp inn clkp clkn op on vcc 0 nb th_front

* load: the gain cell's V-to-I pair, four units a side, collectors at its diode-load level
VCL cl 0 dc {vdd-1.0}
XQLP1 cl op elp 0 npn13G2 Nx=1
XQLP2 cl op elp 0 npn13G2 Nx=1
XQLP3 cl op elp 0 npn13G2 Nx=1
XQLP4 cl op elp 0 npn13G2 Nx=1
XQLN1 cl on eln 0 npn13G2 Nx=1
XQLN2 cl on eln 0 npn13G2 Nx=1
XQLN3 cl on eln 0 npn13G2 Nx=1
XQLN4 cl on eln 0 npn13G2 Nx=1
XRLE elp eln 0 rppd w=2u l=4.96u
XMLP elp nb 0 0 sg13_hv_nmos w=400u l=2u ng=40 as=120p ad=120p ps=800.6u pd=800.6u
XMLN eln nb 0 0 sg13_hv_nmos w=400u l=2u ng=40 as=120p ad=120p ps=800.6u pd=800.6u

.save v(op) v(on) v(sinp) v(sinn)

.control
set num_threads=1
* The reference is taken at 100 MHz, since below about 10 MHz the HBT self-heating
* term makes the AC gain disagree with the DC slope.
ac dec 40 100meg 30g
let gain = vdb(op, on) - vdb(sinp, sinn)
let gain_ref = gain[0]
let level = gain_ref - 3
meas ac f3db when gain=level fall=1
let f3db_ghz = f3db/1e9
let peak_db = vecmax(gain) - gain_ref
echo "gain_100mhz_db = $&gain_ref"
echo "peak_db = $&peak_db"
echo "f3db_ghz = $&f3db_ghz"
.endc
.end
