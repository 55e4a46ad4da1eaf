* Gilbert gain cell with offset pair and output followers

.subckt gain_cell OP ON OUTP OUTN IG IGD IOP ION VCC GND NB
* MOS junctions: as = ad = W x 0.3u, ps = pd = 2 (W + 0.3u)

* V-to-I pair, four units a side
XQ4P1 CP OP EP GND npn13G2 Nx=1  $ 0.25 mA a unit
XQ4P2 CP OP EP GND npn13G2 Nx=1  $ 0.25 mA a unit
XQ4P3 CP OP EP GND npn13G2 Nx=1  $ 0.25 mA a unit
XQ4P4 CP OP EP GND npn13G2 Nx=1  $ 0.25 mA a unit
XQ4N1 CN ON EN GND npn13G2 Nx=1  $ 0.25 mA a unit
XQ4N2 CN ON EN GND npn13G2 Nx=1  $ 0.25 mA a unit
XQ4N3 CN ON EN GND npn13G2 Nx=1  $ 0.25 mA a unit
XQ4N4 CN ON EN GND npn13G2 Nx=1  $ 0.25 mA a unit
XRE EP EN GND rppd w=2u l=6.37u  $ R_E, 860 ohm, centres the trim range on unity for the whole chain
XMT1P EP NB GND GND sg13_hv_nmos w=400u l=2u ng=40 as=120p ad=120p ps=800.6u pd=800.6u  $ 1 mA
XMT1N EN NB GND GND sg13_hv_nmos w=400u l=2u ng=40 as=120p ad=120p ps=800.6u pd=800.6u  $ 1 mA

* diode loads, sixteen units a side
* The common resistor lowers the output pair's emitters by 0.18 V, which
* keeps its Vce above 0.55 V at the hot corner with the collector at its low peak.
* Twice the output pair's unit count keeps I*rE equal in both halves of
* the quad at nominal tail, so their emitter resistances cancel in the loop.
XRCM VCC D GND rppd w=8u l=2.5u  $ 0.18 V common drop
XQDP1 D D CP GND npn13G2 Nx=1  $ 62 uA a unit
XQDP2 D D CP GND npn13G2 Nx=1  $ 62 uA a unit
XQDP3 D D CP GND npn13G2 Nx=1  $ 62 uA a unit
XQDP4 D D CP GND npn13G2 Nx=1  $ 62 uA a unit
XQDP5 D D CP GND npn13G2 Nx=1  $ 62 uA a unit
XQDP6 D D CP GND npn13G2 Nx=1  $ 62 uA a unit
XQDP7 D D CP GND npn13G2 Nx=1  $ 62 uA a unit
XQDP8 D D CP GND npn13G2 Nx=1  $ 62 uA a unit
XQDP9 D D CP GND npn13G2 Nx=1  $ 62 uA a unit
XQDP10 D D CP GND npn13G2 Nx=1  $ 62 uA a unit
XQDP11 D D CP GND npn13G2 Nx=1  $ 62 uA a unit
XQDP12 D D CP GND npn13G2 Nx=1  $ 62 uA a unit
XQDP13 D D CP GND npn13G2 Nx=1  $ 62 uA a unit
XQDP14 D D CP GND npn13G2 Nx=1  $ 62 uA a unit
XQDP15 D D CP GND npn13G2 Nx=1  $ 62 uA a unit
XQDP16 D D CP GND npn13G2 Nx=1  $ 62 uA a unit
XQDN1 D D CN GND npn13G2 Nx=1  $ 62 uA a unit
XQDN2 D D CN GND npn13G2 Nx=1  $ 62 uA a unit
XQDN3 D D CN GND npn13G2 Nx=1  $ 62 uA a unit
XQDN4 D D CN GND npn13G2 Nx=1  $ 62 uA a unit
XQDN5 D D CN GND npn13G2 Nx=1  $ 62 uA a unit
XQDN6 D D CN GND npn13G2 Nx=1  $ 62 uA a unit
XQDN7 D D CN GND npn13G2 Nx=1  $ 62 uA a unit
XQDN8 D D CN GND npn13G2 Nx=1  $ 62 uA a unit
XQDN9 D D CN GND npn13G2 Nx=1  $ 62 uA a unit
XQDN10 D D CN GND npn13G2 Nx=1  $ 62 uA a unit
XQDN11 D D CN GND npn13G2 Nx=1  $ 62 uA a unit
XQDN12 D D CN GND npn13G2 Nx=1  $ 62 uA a unit
XQDN13 D D CN GND npn13G2 Nx=1  $ 62 uA a unit
XQDN14 D D CN GND npn13G2 Nx=1  $ 62 uA a unit
XQDN15 D D CN GND npn13G2 Nx=1  $ 62 uA a unit
XQDN16 D D CN GND npn13G2 Nx=1  $ 62 uA a unit

* output pair, tail from the gain DAC
XQ5P1 RP CP IG GND npn13G2 Nx=1  $ matched to the diode loads
XQ5P2 RP CP IG GND npn13G2 Nx=1  $ matched to the diode loads
XQ5P3 RP CP IG GND npn13G2 Nx=1  $ matched to the diode loads
XQ5P4 RP CP IG GND npn13G2 Nx=1  $ matched to the diode loads
XQ5P5 RP CP IG GND npn13G2 Nx=1  $ matched to the diode loads
XQ5P6 RP CP IG GND npn13G2 Nx=1  $ matched to the diode loads
XQ5P7 RP CP IG GND npn13G2 Nx=1  $ matched to the diode loads
XQ5P8 RP CP IG GND npn13G2 Nx=1  $ matched to the diode loads
XQ5N1 RN CN IG GND npn13G2 Nx=1  $ matched to the diode loads
XQ5N2 RN CN IG GND npn13G2 Nx=1  $ matched to the diode loads
XQ5N3 RN CN IG GND npn13G2 Nx=1  $ matched to the diode loads
XQ5N4 RN CN IG GND npn13G2 Nx=1  $ matched to the diode loads
XQ5N5 RN CN IG GND npn13G2 Nx=1  $ matched to the diode loads
XQ5N6 RN CN IG GND npn13G2 Nx=1  $ matched to the diode loads
XQ5N7 RN CN IG GND npn13G2 Nx=1  $ matched to the diode loads
XQ5N8 RN CN IG GND npn13G2 Nx=1  $ matched to the diode loads

* collector loads
XRLP VCC RP GND rppd w=2u l=7.9u  $ R_L, sets the gain against R_E
XRLN VCC RN GND rppd w=2u l=7.9u  $ R_L

* dump return
* The gain DAC's complement splits equally into both loads, so the load
* current and the output common mode stay put across the gain code.
XQ6P1 RP VB IGD GND npn13G2 Nx=1  $ up to 0.25 mA a side
XQ6P2 RP VB IGD GND npn13G2 Nx=1  $ up to 0.25 mA a side
XQ6N1 RN VB IGD GND npn13G2 Nx=1  $ up to 0.25 mA a side
XQ6N2 RN VB IGD GND npn13G2 Nx=1  $ up to 0.25 mA a side
XMKD IGD NB GND GND sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ 10 uA keep-alive

* offset pair
XQ8P RN VB IOP GND npn13G2 Nx=1  $ IOUTP lowers OUTN
XQ8N RP VB ION GND npn13G2 Nx=1  $ IOUTN lowers OUTP
* Keep both offset transistors conducting at the code ends, or the idle
* one's emitter falls and its Vce runs past the limit.
XMKP IOP NB GND GND sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ 10 uA keep-alive
XMKN ION NB GND GND sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ 10 uA keep-alive

* common-base bias
XQB D D VB GND npn13G2 Nx=1  $ level with the output pair bases
XMB VB NB GND GND sg13_hv_nmos w=40u l=2u ng=8 as=12p ad=12p ps=80.6u pd=80.6u  $ 100 uA

* output followers
XQ7P1 KP RP OUTP GND npn13G2 Nx=1  $ 0.75 mA a unit
XQ7P2 KP RP OUTP GND npn13G2 Nx=1  $ 0.75 mA a unit
XRCP VCC KP GND rppd w=4u l=4.86u  $ 0.5 V collector drop
XMOP OUTP NB GND GND sg13_hv_nmos w=600u l=2u ng=60 as=180p ad=180p ps=1200.6u pd=1200.6u  $ 1.5 mA
XQ7N1 KN RN OUTN GND npn13G2 Nx=1  $ 0.75 mA a unit
XQ7N2 KN RN OUTN GND npn13G2 Nx=1  $ 0.75 mA a unit
XRCN VCC KN GND rppd w=4u l=4.86u  $ 0.5 V collector drop
XMON OUTN NB GND GND sg13_hv_nmos w=600u l=2u ng=60 as=180p ad=180p ps=1200.6u pd=1200.6u  $ 1.5 mA

* wire load
Cw_EP EP GND 2f
Cw_EN EN GND 2f
Cw_D D GND 2f
Cw_CP CP GND 2f
Cw_CN CN GND 2f
Cw_RP RP GND 2f
Cw_RN RN GND 2f
Cw_VB VB GND 2f
Cw_KP KP GND 2f
Cw_KN KN GND 2f

.ends gain_cell
