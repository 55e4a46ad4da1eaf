* Sampler half: diode up-shift, switched emitter follower, two-stage current steering, clamp
* MOS junctions: as = ad = W*0.3u, ps = pd = 2*(W+0.3u), W the total width

.subckt sampler A CLKTP CLKTN CLKHP CLKHN H VCL VG VK VCC GND NB

* local PMOS gate line
XMNL pl NB GND GND sg13_hv_nmos w=40u l=2u ng=4 as=12p ad=12p ps=80.6u pd=80.6u  $ 100 uA
XMPL pl pl VCC VCC sg13_hv_pmos w=5u l=0.5u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u  $ master, short for low drain capacitance
* B swings 0.7 V through the Miller capacitance of XMP1, so pl gets a bypass or the D1 current
* drifts through the hold phase and B never settles.
XCpl pl VCC cap_cmim w=30u l=30u  $ 1.35 pF

* up-shift diode D1
XMP1 b pl VCC VCC sg13_hv_pmos w=50u l=0.5u ng=10 as=15p ad=15p ps=100.6u pd=100.6u  $ 1 mA, lifts B at the track edge in about 50 ps
XD1 b b A GND npn13G2 Nx=1  $ 1 mA

* switch follower Q2, glitch resistor, hold capacitor
XQ2a c2 b e2 GND npn13G2 Nx=1  $ 1 mA a unit
XQ2b c2 b e2 GND npn13G2 Nx=1
XRg e2 H GND rsil w=2u l=4.5u  $ 20 ohm
* hold capacitor as the four 50 fF units that the layout draws in its common-centroid array
XCh1 H GND cap_cmim w=5.72u l=5.72u  $ 50 fF
XCh2 H GND cap_cmim w=5.72u l=5.72u
XCh3 H GND cap_cmim w=5.72u l=5.72u
XCh4 H GND cap_cmim w=5.72u l=5.72u

* Q2 collector path
* Q2 in track and the stage-1 dump in hold both draw through XRc, so c2 stays put in both phases.
XRc VCC c2 GND rppd w=2u l=2u  $ 0.6 V at 2 mA
* Q2 recharges Ch hard at the start of track, so c2 gets a bypass or Q2 and the dump saturate.
XCc2 c2 VCC cap_cmim w=26u l=26u  $ 1 pF
XDda c2 c2 x GND npn13G2 Nx=1  $ 1 mA a unit
XDdb c2 c2 x GND npn13G2 Nx=1
XMKx x NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u  $ 50 uA keep-alive for the off dump

* stage-1 pair
XQTa e2 CLKTP et GND npn13G2 Nx=1  $ 1 mA a unit
XQTb e2 CLKTP et GND npn13G2 Nx=1
XQDa x CLKTN et GND npn13G2 Nx=1
XQDb x CLKTN et GND npn13G2 Nx=1
XMT1 et NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u  $ 2 mA tail in eight 250 uA instances, short to keep the tail node light
XMT2 et NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMT3 et NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMT4 et NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMT5 et NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMT6 et NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMT7 et NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMT8 et NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u

* stage-2 pair with guard on the pull-down
* B moves 0.9 V between phases, so an hv NMOS guard takes that swing and the pull-down HBT
* sees a nearly fixed collector. The release side gets the same guard.
XMG b VG y GND sg13_hv_nmos w=30u l=0.5u ng=6 as=9p ad=9p ps=60.6u pd=60.6u  $ guard, 2.25 mA, narrow to keep B light
XMKy y NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u  $ 50 uA keep-alive
* The pull-down sets how fast B falls at the hold edge. Until B is down, Q2 still charges Ch
* with no tail under it, and the charge it adds follows the input's slope, so the held third
* harmonic at 1.76 GHz falls as this current rises (about 4.5 dB from 1.5 to 2.25 mA).
XQPa y CLKHN eh GND npn13G2 Nx=1  $ pull-down, 1.1 mA a unit
XQPb y CLKHN eh GND npn13G2 Nx=1
XQRa z CLKHP eh GND npn13G2 Nx=1  $ release, 1.1 mA a unit
XQRb z CLKHP eh GND npn13G2 Nx=1
XMH1 eh NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u  $ 2.25 mA tail in nine 250 uA instances, short to keep the tail node light
XMH2 eh NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMH3 eh NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMH4 eh NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMH5 eh NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMH6 eh NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMH7 eh NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMH8 eh NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMH9 eh NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u

* release collector guard
* The release current is drawn from VCL, so VCL sits low in track and the clamp diode stays off
* at the lowest B. In hold the clamp current sets VCL instead.
XMGR VCL VG z GND sg13_hv_nmos w=80u l=0.5u ng=8 as=24p ad=24p ps=160.6u pd=160.6u  $ guard, 1 mA
XMKz z NB GND GND sg13_hv_nmos w=80u l=2u ng=8 as=24p ad=24p ps=160.6u pd=160.6u  $ 200 uA keep-alive

* clamp and catch
XDC VCL VCL b GND npn13G2 Nx=1  $ 0.5 mA in hold
* The catch diode sits on e2 so that it also stops the stage-1 transistor from saturating
* when e2 is pulled down before B has risen.
XDK VK VK e2 GND npn13G2 Nx=1  $ catch, off in normal operation
.ends sampler
