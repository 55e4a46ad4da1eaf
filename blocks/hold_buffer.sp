* Hold buffer: follower Q3 on a collector cascode, then the LU2 up-shift fed from a current
* MOS junctions: as = ad = W*0.3u, ps = pd = 2*(W+0.3u), W the total width

.subckt hold_buffer H O VCC GND NB

* follower Q3 and its collector cascode
* Q3 carries the sink current less the constant LU2 feed. Cascode QC holds c3 within a few tens
* of mV while Q3 charges o1 at a step, so Q3 keeps Vbc below zero and Vce under 1.5 V (a
* resistor and diode load swung 0.35 V there).
XQ3a c3 H o1 GND npn13G2 Nx=1  $ 0.5 mA a unit, keeps the internal rc drop near 60 mV
XQ3b c3 H o1 GND npn13G2 Nx=1
XQCa VCC q c3 GND npn13G2 Nx=1  $ 0.5 mA a unit, c3 tracks Vbe
XQCb VCC q c3 GND npn13G2 Nx=1
XRQ VCC q GND rppd w=1u l=3.6u  $ 1 kohm, about 0.29 V at 300 uA
XMNQ q NB GND GND sg13_hv_nmos w=40u l=2u ng=4 as=12p ad=12p ps=80.6u pd=80.6u  $ 100 uA

* cascode bootstrap
* The input common mode spans 0.3 V and the signal 0.3 V more, too much for a fixed c3 to keep
* Q3 under 1.5 V Vce at the bottom and out of saturation at the top. A second feed of the base
* line comes from o1 through two diodes, so q and c3 follow o1 by about a third. The diodes'
* Vbe cancels Q3's and Q1's, which keeps that feed near 200 uA over temperature.
XDB1 q q qd1 GND npn13G2 Nx=1  $ 200 uA
XDB2 qd1 qd1 qd2 GND npn13G2 Nx=1
XRB qd2 o1 GND rppd w=1u l=6.3u  $ 1.7 kohm, sets the feed with RQ

* LU2 up-shift
XRU O ou GND rppd w=2u l=2u  $ 0.3 V at 1 mA
XDUa ou ou o1 GND npn13G2 Nx=1  $ 0.5 mA a unit
XDUb ou ou o1 GND npn13G2 Nx=1

* LU2 feed
* O moves with the signal, and the feed's Cgd kicks its gate line at every step. The gate is
* driven by follower QF, so the kick is gone within some 30 ps. Diode DX lifts the master's
* drain by one Vbe so that QF returns the gate to the master's own Vsg.
XMF O pg VCC VCC sg13_hv_pmos w=66u l=0.5u ng=6 as=19.8p ad=19.8p ps=132.6u pd=132.6u  $ 1 mA, short for a small Cgs and drain load
XMM pm pmg VCC VCC sg13_hv_pmos w=8u l=0.5u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  $ master, 100 uA
XDX pm pm pmg GND npn13G2 Nx=1  $ 100 uA
XMNM pmg NB GND GND sg13_hv_nmos w=40u l=2u ng=4 as=12p ad=12p ps=80.6u pd=80.6u  $ 100 uA
XQF VCC pm pg GND npn13G2 Nx=1  $ gate follower
XMNF pg NB GND GND sg13_hv_nmos w=100u l=2u ng=10 as=30p ad=30p ps=200.6u pd=200.6u  $ 250 uA, 100 ohm at the gate

* sink, Q3 plus LU2
* Eight separate instances, so that each one's gate resistance and gate capacitance give a
* few ps and a step on o1 leaves no tail in the sink current. Written as one device, the
* gate recovers over 0.3 ns.
XMS1 o1 NB GND GND sg13_hv_nmos w=54u l=1u ng=6 as=16.2p ad=16.2p ps=108.6u pd=108.6u  $ 250 uA
XMS2 o1 NB GND GND sg13_hv_nmos w=54u l=1u ng=6 as=16.2p ad=16.2p ps=108.6u pd=108.6u
XMS3 o1 NB GND GND sg13_hv_nmos w=54u l=1u ng=6 as=16.2p ad=16.2p ps=108.6u pd=108.6u
XMS4 o1 NB GND GND sg13_hv_nmos w=54u l=1u ng=6 as=16.2p ad=16.2p ps=108.6u pd=108.6u
XMS5 o1 NB GND GND sg13_hv_nmos w=54u l=1u ng=6 as=16.2p ad=16.2p ps=108.6u pd=108.6u
XMS6 o1 NB GND GND sg13_hv_nmos w=54u l=1u ng=6 as=16.2p ad=16.2p ps=108.6u pd=108.6u
XMS7 o1 NB GND GND sg13_hv_nmos w=54u l=1u ng=6 as=16.2p ad=16.2p ps=108.6u pd=108.6u
XMS8 o1 NB GND GND sg13_hv_nmos w=54u l=1u ng=6 as=16.2p ad=16.2p ps=108.6u pd=108.6u

.ends hold_buffer
