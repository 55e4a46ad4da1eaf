* Input emitter followers
* MOS diffusion, first cut: as=ad=W*0.3u and ps=pd=2*(W+0.3u) for W the total width
.subckt input_buffer INP INN AP AN VCC GND NB

* collector drops
XRCP VCC CP GND rppd w=4u l=2.8u  $ 200 ohm, 0.4 V at 2 mA
XRCN VCC CN GND rppd w=4u l=2.8u  $ 200 ohm, 0.4 V at 2 mA

* Q1 pair
XQ1P1 CP INP AP GND npn13G2 Nx=1  $ 1 mA per unit in hold
XQ1P2 CP INP AP GND npn13G2 Nx=1  $ 1 mA per unit in hold
XQ1N1 CN INN AN GND npn13G2 Nx=1  $ 1 mA per unit in hold
XQ1N2 CN INN AN GND npn13G2 Nx=1  $ 1 mA per unit in hold

* sinks
XMSP AP NB GND GND sg13_hv_nmos w=800u l=2u ng=160 as=240p ad=240p ps=1600.6u pd=1600.6u  $ 2 mA, 20 units
XMSN AN NB GND GND sg13_hv_nmos w=800u l=2u ng=160 as=240p ad=240p ps=1600.6u pd=1600.6u  $ 2 mA, 20 units

* wire load
Cw_CP CP GND 2f
Cw_CN CN GND 2f
.ends input_buffer
