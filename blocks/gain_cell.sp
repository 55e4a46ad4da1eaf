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
* R_E places the trim range. Code 255 must still reach +1 dB at ss, 85 C and 3.6 V, where the
* chain's gain is lowest, and a smaller R_E widens RP's swing at the top codes against Q7's window.
XRE EP EN GND rppd w=2u l=6.2u  $ R_E, about 836 ohm
* Each tail is twenty instances: the kit's gate resistance is per instance, and one 400 um
* device's gate RC of about 0.15 ns lets an emitter step move its current for that long.
XMT1P1 EP NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u  $ 50 uA each, 1 mA a side, gate RC a few ps
XMT1P2 EP NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1P3 EP NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1P4 EP NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1P5 EP NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1P6 EP NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1P7 EP NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1P8 EP NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1P9 EP NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1P10 EP NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1P11 EP NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1P12 EP NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1P13 EP NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1P14 EP NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1P15 EP NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1P16 EP NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1P17 EP NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1P18 EP NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1P19 EP NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1P20 EP NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1N1 EN NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u  $ 50 uA each
XMT1N2 EN NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1N3 EN NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1N4 EN NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1N5 EN NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1N6 EN NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1N7 EN NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1N8 EN NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1N9 EN NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1N10 EN NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1N11 EN NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1N12 EN NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1N13 EN NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1N14 EN NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1N15 EN NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1N16 EN NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1N17 EN NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1N18 EN NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1N19 EN NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMT1N20 EN NB GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u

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
* Both followers share the collector node K, bypassed to VCC. The current that slews the
* output loads surges or stops on every edge, and a resistor drop alone followed it by 0.5 V.
* Each sink is sixteen l=1u instances, for a gate RC of a few ps.
XQ7P1 K RP OUTP GND npn13G2 Nx=1  $ 94 uA a unit, sixteen units keep Vbe low at the cold corner
XQ7P2 K RP OUTP GND npn13G2 Nx=1
XQ7P3 K RP OUTP GND npn13G2 Nx=1
XQ7P4 K RP OUTP GND npn13G2 Nx=1
XQ7P5 K RP OUTP GND npn13G2 Nx=1
XQ7P6 K RP OUTP GND npn13G2 Nx=1
XQ7P7 K RP OUTP GND npn13G2 Nx=1
XQ7P8 K RP OUTP GND npn13G2 Nx=1
XQ7P9 K RP OUTP GND npn13G2 Nx=1
XQ7P10 K RP OUTP GND npn13G2 Nx=1
XQ7P11 K RP OUTP GND npn13G2 Nx=1
XQ7P12 K RP OUTP GND npn13G2 Nx=1
XQ7P13 K RP OUTP GND npn13G2 Nx=1
XQ7P14 K RP OUTP GND npn13G2 Nx=1
XQ7P15 K RP OUTP GND npn13G2 Nx=1
XQ7P16 K RP OUTP GND npn13G2 Nx=1
* K must sit above RP's top and within 1.5 V less Q7's Vbe of RP's bottom. Part of the drop
* is rhigh, whose wider spread and negative TC lift K at the fast corners, where RP's top
* comes closer, and when hot, where Q7's lower Vbe leaves Vce to spare.
XRC1 VCC KR GND rppd w=8u l=1.75u  $ with XRC2, about 0.37 V at 3 mA, tt 27 C
XRC2 KR K GND rhigh w=26u l=0.96u  $ 56 ohm
XCK1 K VCC cap_cmim w=30u l=30u  $ 1.35 pF a unit, 10.8 pF holds K within a few mV
XCK2 K VCC cap_cmim w=30u l=30u
XCK3 K VCC cap_cmim w=30u l=30u
XCK4 K VCC cap_cmim w=30u l=30u
XCK5 K VCC cap_cmim w=30u l=30u
XCK6 K VCC cap_cmim w=30u l=30u
XCK7 K VCC cap_cmim w=30u l=30u
XCK8 K VCC cap_cmim w=30u l=30u
XMOP1 OUTP NB GND GND sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u  $ 94 uA each, 1.5 mA; l=1u halves the load on OUTP
XMOP2 OUTP NB GND GND sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMOP3 OUTP NB GND GND sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMOP4 OUTP NB GND GND sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMOP5 OUTP NB GND GND sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMOP6 OUTP NB GND GND sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMOP7 OUTP NB GND GND sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMOP8 OUTP NB GND GND sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMOP9 OUTP NB GND GND sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMOP10 OUTP NB GND GND sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMOP11 OUTP NB GND GND sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMOP12 OUTP NB GND GND sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMOP13 OUTP NB GND GND sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMOP14 OUTP NB GND GND sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMOP15 OUTP NB GND GND sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMOP16 OUTP NB GND GND sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XQ7N1 K RN OUTN GND npn13G2 Nx=1  $ 94 uA a unit
XQ7N2 K RN OUTN GND npn13G2 Nx=1
XQ7N3 K RN OUTN GND npn13G2 Nx=1
XQ7N4 K RN OUTN GND npn13G2 Nx=1
XQ7N5 K RN OUTN GND npn13G2 Nx=1
XQ7N6 K RN OUTN GND npn13G2 Nx=1
XQ7N7 K RN OUTN GND npn13G2 Nx=1
XQ7N8 K RN OUTN GND npn13G2 Nx=1
XQ7N9 K RN OUTN GND npn13G2 Nx=1
XQ7N10 K RN OUTN GND npn13G2 Nx=1
XQ7N11 K RN OUTN GND npn13G2 Nx=1
XQ7N12 K RN OUTN GND npn13G2 Nx=1
XQ7N13 K RN OUTN GND npn13G2 Nx=1
XQ7N14 K RN OUTN GND npn13G2 Nx=1
XQ7N15 K RN OUTN GND npn13G2 Nx=1
XQ7N16 K RN OUTN GND npn13G2 Nx=1
XMON1 OUTN NB GND GND sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u  $ 94 uA each
XMON2 OUTN NB GND GND sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMON3 OUTN NB GND GND sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMON4 OUTN NB GND GND sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMON5 OUTN NB GND GND sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMON6 OUTN NB GND GND sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMON7 OUTN NB GND GND sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMON8 OUTN NB GND GND sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMON9 OUTN NB GND GND sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMON10 OUTN NB GND GND sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMON11 OUTN NB GND GND sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMON12 OUTN NB GND GND sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMON13 OUTN NB GND GND sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMON14 OUTN NB GND GND sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMON15 OUTN NB GND GND sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMON16 OUTN NB GND GND sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u

* wire load
Cw_EP EP GND 2f
Cw_EN EN GND 2f
Cw_D D GND 2f
Cw_CP CP GND 2f
Cw_CN CN GND 2f
Cw_RP RP GND 2f
Cw_RN RN GND 2f
Cw_VB VB GND 2f
Cw_K K GND 2f
Cw_KR KR GND 2f

.ends gain_cell
