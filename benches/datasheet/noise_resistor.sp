Cirtrak resistor noise check: rppd, rsil and an ideal resistor, .noise against 4kTR
* Each resistor is fed by a 1 uA DC current source that is also the noise input, so the
* output noise at its node is the resistor's own and its value is v(node)/1 uA.
IPP 0 npp dc 1u ac 1
XRPP npp 0 0 rppd w=1u l=10u
ISIL 0 nsil dc 1u ac 1
XRSIL nsil 0 0 rsil w=1u l=10u
IID 0 nid dc 1u ac 1
RID nid 0 2k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let r_rppd = v(npp)/1u
let r_rsil = v(nsil)/1u
let r_ideal = v(nid)/1u
echo "r_rppd_ohm = $&r_rppd"
echo "r_rsil_ohm = $&r_rsil"
echo "r_ideal_ohm = $&r_ideal"

* noise density at 10 MHz, well above any flicker corner
noise v(npp) ipp lin 1 10e6 10e6
let density = onoise_spectrum
echo "rppd_density = $&density"
noise v(nsil) isil lin 1 10e6 10e6
let density = onoise_spectrum
echo "rsil_density = $&density"
noise v(nid) iid lin 1 10e6 10e6
let density = onoise_spectrum
echo "ideal_density = $&density"
.endc
.end
