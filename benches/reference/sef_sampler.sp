* Plain switched emitter follower for the comparison bench, bench circuitry and never part of the IP
* MOS junctions: as = ad = W*0.3u, ps = pd = 2*(W+0.3u), W the total width
* hold_buffer comes from the deck, which swaps sef_core in for th_core (scripts/compare.py)

.subckt sef_half A CLKTP CLKTN PULLP PULLN H VCC GND NB

* local PMOS gate line
XMNL pl NB GND GND sg13_hv_nmos w=40u l=2u ng=4 as=12p ad=12p ps=80.6u pd=80.6u  $ 100 uA
XMPL pl pl VCC VCC sg13_hv_pmos w=5u l=0.5u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
XCpl pl VCC cap_cmim w=30u l=30u

* up-shift diode and series resistor
* D1 only lifts the base so that H sits where Cirtrak holds it and the hold buffer keeps its
* own levels. The hold current is drawn through D1 as well, so D1 gets 2 mA, twice Cirtrak's,
* and stays on in hold.
XMP1 u pl VCC VCC sg13_hv_pmos w=100u l=0.5u ng=20 as=30p ad=30p ps=200.6u pd=200.6u  $ 2 mA
XD1 u u A GND npn13G2 Nx=1
XRb u b GND rppd w=1u l=3.7u  $ 1 kohm, 1.5 V at the 1.5 mA hold current

* switch follower Q2, glitch resistor, hold capacitor
XQ2a VCC b e2 GND npn13G2 Nx=1  $ 1 mA a unit
XQ2b VCC b e2 GND npn13G2 Nx=1
XRg e2 H GND rsil w=2u l=4.5u  $ 20 ohm
XCh1 H GND cap_cmim w=5.72u l=5.72u  $ 50 fF
XCh2 H GND cap_cmim w=5.72u l=5.72u
XCh3 H GND cap_cmim w=5.72u l=5.72u
XCh4 H GND cap_cmim w=5.72u l=5.72u

* emitter current switch
XQTa e2 CLKTP et GND npn13G2 Nx=1  $ 1 mA a unit
XQTb e2 CLKTP et GND npn13G2 Nx=1
XQDa VCC CLKTN et GND npn13G2 Nx=1
XQDb VCC CLKTN et GND npn13G2 Nx=1
XMT1 et NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u  $ 2 mA in eight 250 uA instances
XMT2 et NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMT3 et NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMT4 et NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMT5 et NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMT6 et NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMT7 et NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMT8 et NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u

* hold current into the series resistor
XQP b PULLN eh GND npn13G2 Nx=1  $ pull-down, 1.5 mA
XQR VCC PULLP eh GND npn13G2 Nx=1  $ release
XMH1 eh NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u  $ 250 uA each
XMH2 eh NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMH3 eh NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMH4 eh NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMH5 eh NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMH6 eh NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
.ends sef_half

.subckt sef_core AP AN CLKTP CLKTN CLKHP CLKHN OP ON VCC GND NB
XSP AP CLKTP CLKTN pullp pulln HP VCC GND NB sef_half
XSN AN CLKTP CLKTN pullp pulln HN VCC GND NB sef_half
XBP HP OP VCC GND NB hold_buffer
XBN HN ON VCC GND NB hold_buffer

* pull-down lines 0.2 V below the stage-2 clock
* In hold the base sits more than a Vbe below the input, and straight from CLKHN the
* pull-down saturated by 0.7 V at ff_hot, where the transient stopped with a timestep too small.
XRpn CLKHN pulln GND rppd w=1u l=7.5u  $ 2 kohm, 0.2 V at 100 uA
XRpp CLKHP pullp GND rppd w=1u l=7.5u
XCpn CLKHN pulln cap_cmim w=16.3u l=16.3u  $ speed-up, 400 fF
XCpp CLKHP pullp cap_cmim w=16.3u l=16.3u
XMpn pulln NB GND GND sg13_hv_nmos w=40u l=2u ng=4 as=12p ad=12p ps=80.6u pd=80.6u  $ 100 uA
XMpp pullp NB GND GND sg13_hv_nmos w=40u l=2u ng=4 as=12p ad=12p ps=80.6u pd=80.6u
.ends sef_core
