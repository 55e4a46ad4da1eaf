* Clock driver: CML termination and VCC-referenced level shift to the two steering stages
* MOS junctions: as = ad = W*0.3u, ps = pd = 2*(W+0.3u), W the total width

.subckt clock_driver CLKP CLKN CLKTP CLKTN CLKHP CLKHN VCC GND NB

* termination to VCC - 0.3 V
* The four drop sinks below draw 0.1 mA out of each pin, half of it through the terminations,
* so xrvt carries 0.2 mA in all.
XRtp CLKP vt GND rppd w=5u l=0.7u  $ 50 ohm
XRtn CLKN vt GND rppd w=5u l=0.7u
XRvt VCC vt GND rppd w=1u l=5.6u  $ 0.3 V at 0.2 mA
XMvt vt NB GND GND sg13_hv_nmos w=40u l=2u ng=4 as=12p ad=12p ps=80.6u pd=80.6u  $ 100 uA
XCvt vt VCC cap_cmim w=25u l=25u  $ common-mode bypass

* level-shift drops ahead of the followers
* The drops sit at the follower bases, which carry about 75 fF once drawn, so the speed-up
* capacitors are 400 fF and pass most of the swing at once. With 200 fF the levels crept for about
* 2 ns after the clock started, and H dipped 300 mV at the first track edge.
* The drops are unequal on purpose. Stage 1 turns on only when CLKP - CLKN exceeds 0.2 V and
* stage 2 pulls down only when it is below -0.15 V, so stage 1 conducts inside the time stage 2
* is released, on both edges.
XRtp1 CLKP btp GND rppd w=1u l=38.6u  $ 0.5 V at 50 uA
XRtn1 CLKN btn GND rppd w=1u l=23.1u  $ 0.3 V
XRhp1 CLKP bhp GND rppd w=1u l=25u  $ 0.325 V
XRhn1 CLKN bhn GND rppd w=1u l=36.7u  $ 0.475 V
XCtp CLKP btp cap_cmim w=16.3u l=16.3u  $ speed-up, 400 fF against about 75 fF on the base node
XCtn CLKN btn cap_cmim w=16.3u l=16.3u
XChp CLKP bhp cap_cmim w=16.3u l=16.3u
XChn CLKN bhn cap_cmim w=16.3u l=16.3u
XMbtp btp NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u  $ 50 uA
XMbtn btn NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMbhp bhp NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMbhn bhn NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u

* line followers
* Their collectors share a node 0.6 V below VCC, or Vce passes 1.5 V at the low clock level.
XRcf VCC cf GND rppd w=4u l=2.65u  $ 0.6 V at 3 mA
XCcf cf VCC cap_cmim w=20u l=20u
XQtp cf btp CLKTP GND npn13G2 Nx=1  $ 0.75 mA
XQtn cf btn CLKTN GND npn13G2 Nx=1
XQhp cf bhp CLKHP GND npn13G2 Nx=1
XQhn cf bhn CLKHN GND npn13G2 Nx=1

* line sinks
* A resistor ahead of each sink keeps its drain capacitance off the clock line. The falling
* edges are set by the sink current alone, and the drawn lines carry 50 to 90 fF, so each sink
* draws 0.75 mA.
XRitp CLKTP stp GND rppd w=1u l=1.85u  $ 540 ohm, 0.4 V
XRitn CLKTN stn GND rppd w=1u l=1.85u
XRihp CLKHP shp GND rppd w=1u l=1.85u
XRihn CLKHN shn GND rppd w=1u l=1.85u
XMtp stp NB GND GND sg13_hv_nmos w=160u l=1u ng=16 as=48p ad=48p ps=320.6u pd=320.6u  $ 0.75 mA
XMtn stn NB GND GND sg13_hv_nmos w=160u l=1u ng=16 as=48p ad=48p ps=320.6u pd=320.6u
XMhp shp NB GND GND sg13_hv_nmos w=160u l=1u ng=16 as=48p ad=48p ps=320.6u pd=320.6u
XMhn shn NB GND GND sg13_hv_nmos w=160u l=1u ng=16 as=48p ad=48p ps=320.6u pd=320.6u

* slow fall on CLKTN
* At the track edge CLKTN falls through its sink alone, so this capacitor holds stage 1 off for
* about 50 ps more while B rises. CLKTN rises through its follower at the hold edge, so stage 1
* still turns off first there.
XCtnd CLKTN VCC cap_cmim w=14.1u l=14.1u  $ 300 fF, for the 0.75 mA sink

.ends clock_driver
