* Bias lines from the bench current
* MOS diffusion, first cut: as=ad=W*0.3u and ps=pd=2*(W+0.3u) for W the total width
.subckt bias IBIAS NB PB IREFG IREFO VCC GND

* NMOS master stack
* The bench current runs through two stacked diodes. The upper one sets the gate of every NMOS
* cascode here, so each cascoded mirror sees the master's own Vds and the references hold their
* value across VCC.
XMN0 NB NB GND GND sg13_hv_nmos w=40u l=2u ng=8 as=12p ad=12p ps=80.6u pd=80.6u  $ 100 uA unit density
XMK0 IBIAS IBIAS NB GND sg13_hv_nmos w=40u l=2u ng=8 as=12p ad=12p ps=80.6u pd=80.6u  $ cascode gate line
XCN NB GND cap_cmim w=20u l=20u  $ 0.6 pF decoupling

* PMOS master, wide-swing cascode
XMN1 XN1 NB GND GND sg13_hv_nmos w=40u l=2u ng=8 as=12p ad=12p ps=80.6u pd=80.6u  $ 100 uA
XMK1 PB IBIAS XN1 GND sg13_hv_nmos w=40u l=2u ng=8 as=12p ad=12p ps=80.6u pd=80.6u  $ cascode
XMP0 XP0 PB VCC VCC sg13_hv_pmos w=80u l=2u ng=8 as=24p ad=24p ps=160.6u pd=160.6u  $ 100 uA unit density
XMQ0 PB PC XP0 VCC sg13_hv_pmos w=80u l=2u ng=8 as=24p ad=24p ps=160.6u pd=160.6u  $ cascode
XCP VCC PB cap_cmim w=20u l=20u  $ 0.6 pF, holds Vsg across VCC ripple

* PMOS cascode gate line
XMN2 XN2 NB GND GND sg13_hv_nmos w=40u l=2u ng=8 as=12p ad=12p ps=80.6u pd=80.6u  $ 100 uA
XMK2 PC IBIAS XN2 GND sg13_hv_nmos w=40u l=2u ng=8 as=12p ad=12p ps=80.6u pd=80.6u  $ cascode
XMPC PC PC VCC VCC sg13_hv_pmos w=10u l=2u ng=2 as=3p ad=3p ps=20.6u pd=20.6u  $ 8x density, about 0.55 V across the mirror below
XCC VCC PC cap_cmim w=10u l=10u  $ 0.15 pF

* DAC references
XMPG XPG PB VCC VCC sg13_hv_pmos w=80u l=2u ng=8 as=24p ad=24p ps=160.6u pd=160.6u  $ 100 uA
XMQG IREFG PC XPG VCC sg13_hv_pmos w=80u l=2u ng=8 as=24p ad=24p ps=160.6u pd=160.6u  $ cascode
XMPO XPO PB VCC VCC sg13_hv_pmos w=80u l=2u ng=8 as=24p ad=24p ps=160.6u pd=160.6u  $ 100 uA
XMQO IREFO PC XPO VCC sg13_hv_pmos w=80u l=2u ng=8 as=24p ad=24p ps=160.6u pd=160.6u  $ cascode

* wire load
Cw_PC PC GND 2f
Cw_XN1 XN1 GND 2f
Cw_XN2 XN2 GND 2f
Cw_XP0 XP0 GND 2f
Cw_XPG XPG GND 2f
Cw_XPO XPO GND 2f
.ends bias
