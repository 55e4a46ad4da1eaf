* Hold buffer: follower Q3 with a Vbe-tracking load, then the LU2 up-shift
* MOS junctions: as = ad = W*0.3u, ps = pd = 2*(W+0.3u), W the total width

.subckt hold_buffer H O VCC GND NB

* follower Q3
XQ3a c3 H o1 GND npn13G2 Nx=1  $ 0.75 mA a unit
XQ3b c3 H o1 GND npn13G2 Nx=1
XR3 VCC c3d GND rppd w=2u l=2u  $ 0.45 V at 1.5 mA
XD3a c3d c3d c3 GND npn13G2 Nx=1  $ collector tracks Vbe
XD3b c3d c3d c3 GND npn13G2 Nx=1
XCc3 c3 VCC cap_cmim w=20u l=20u  $ holds c3 while H recovers at the start of track

* LU2 up-shift
* A resistor from VCC feeds LU2 instead of a PMOS source. A PMOS of this current put enough drain
* capacitance on O to halve the bandwidth. The current then moves about 12 % with the signal,
* which costs some gain but stays linear.
XRtop VCC O GND rppd w=2u l=9.07u  $ 1 mA at 1.2 V
XRU O ou GND rppd w=2u l=2u  $ 0.3 V at 1 mA
XDUa ou ou o1 GND npn13G2 Nx=1  $ 0.5 mA a unit
XDUb ou ou o1 GND npn13G2 Nx=1
XMS o1 NB GND GND sg13_hv_nmos w=1000u l=2u ng=50 as=300p ad=300p ps=2000.6u pd=2000.6u  $ 2.5 mA, Q3 plus LU2
.ends hold_buffer
