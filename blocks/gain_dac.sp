* Gain DAC, 4 coarse and 4 fine bits through a 2:1 mirror, constant sum

.subckt gain_dac GAIN7 GAIN6 GAIN5 GAIN4 GAIN3 GAIN2 GAIN1 GAIN0 IOUT IDUMP IREF VCC VDDD GND
* MOS junctions: as = ad = W x 0.3u, ps = pd = 2 (W + 0.3u)

* code receivers
XMR1P7 B7 GAIN7 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR1N7 B7 GAIN7 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR2P7 T7 B7 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR2N7 T7 B7 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR1P6 B6 GAIN6 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR1N6 B6 GAIN6 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR2P6 T6 B6 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR2N6 T6 B6 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR1P5 B5 GAIN5 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR1N5 B5 GAIN5 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR2P5 T5 B5 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR2N5 T5 B5 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR1P4 B4 GAIN4 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR1N4 B4 GAIN4 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR2P4 T4 B4 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR2N4 T4 B4 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR1P3 B3 GAIN3 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR1N3 B3 GAIN3 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR2P3 T3 B3 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR2N3 T3 B3 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR1P2 B2 GAIN2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR1N2 B2 GAIN2 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR2P2 T2 B2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR2N2 T2 B2 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR1P1 B1 GAIN1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR1N1 B1 GAIN1 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR2P1 T1 B1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR2N1 T1 B1 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR1P0 B0 GAIN0 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR1N0 B0 GAIN0 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR2P0 T0 B0 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR2N0 T0 B0 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* reference and cascode bias
XMH IREF IREF NG GND sg13_hv_nmos w=40u l=0.5u ng=4 as=12p ad=12p ps=80.6u pd=80.6u  $ cascode gate one hv Vgs over the master
XMM NG NG GND GND sg13_lv_nmos w=10.94u l=4u as=3.282p ad=3.282p ps=22.48u pd=22.48u  $ 100 uA, narrowed for 32 uA units at the array's lower Vds

* output cascodes
XMCA IOUT IREF CA GND sg13_hv_nmos w=100u l=0.5u as=30p ad=30p ps=200.6u pd=200.6u  $ keeps the lv arrays under 1.2 V
XMCB IDUMP IREF CB GND sg13_hv_nmos w=100u l=0.5u as=30p ad=30p ps=200.6u pd=200.6u

* fixed part, 0.8 of nominal
XMF1 CA NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ 32 uA coarse unit
XMF2 CA NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMF3 CA NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMF4 CA NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMF5 CA NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMF6 CA NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMF7 CA NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMF8 CA NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMF9 CA NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMF10 CA NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMF11 CA NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMF12 CA NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMF13 CA NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMF14 CA NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMF15 CA NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMF16 CA NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMF17 CA NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMF18 CA NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMF19 CA NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMF20 CA NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMF21 CA NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMF22 CA NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMF23 CA NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMF24 CA NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMF25 CA NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* coarse array, one line a unit
XMU7_1 SU7_1 NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMSA7_1 CA T7 SU7_1 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSB7_1 CB B7 SU7_1 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMU7_2 SU7_2 NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMSA7_2 CA T7 SU7_2 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSB7_2 CB B7 SU7_2 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMU7_3 SU7_3 NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMSA7_3 CA T7 SU7_3 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSB7_3 CB B7 SU7_3 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMU7_4 SU7_4 NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMSA7_4 CA T7 SU7_4 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSB7_4 CB B7 SU7_4 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMU7_5 SU7_5 NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMSA7_5 CA T7 SU7_5 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSB7_5 CB B7 SU7_5 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMU7_6 SU7_6 NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMSA7_6 CA T7 SU7_6 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSB7_6 CB B7 SU7_6 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMU7_7 SU7_7 NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMSA7_7 CA T7 SU7_7 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSB7_7 CB B7 SU7_7 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMU7_8 SU7_8 NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMSA7_8 CA T7 SU7_8 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSB7_8 CB B7 SU7_8 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMU6_1 SU6_1 NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMSA6_1 CA T6 SU6_1 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSB6_1 CB B6 SU6_1 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMU6_2 SU6_2 NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMSA6_2 CA T6 SU6_2 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSB6_2 CB B6 SU6_2 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMU6_3 SU6_3 NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMSA6_3 CA T6 SU6_3 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSB6_3 CB B6 SU6_3 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMU6_4 SU6_4 NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMSA6_4 CA T6 SU6_4 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSB6_4 CB B6 SU6_4 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMU5_1 SU5_1 NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMSA5_1 CA T5 SU5_1 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSB5_1 CB B5 SU5_1 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMU5_2 SU5_2 NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMSA5_2 CA T5 SU5_2 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSB5_2 CB B5 SU5_2 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMU4_1 SU4_1 NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ 32 uA coarse unit
XMSA4_1 CA T4 SU4_1 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSB4_1 CB B4 SU4_1 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* fine reference, one coarse unit into 10 fine diodes
XMRU RU NG GND GND sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ 32 uA coarse unit
XMRC RP IREF RU GND sg13_hv_nmos w=6.25u l=0.5u as=1.875p ad=1.875p ps=13.1u pd=13.1u  $ holds the unit's drain near the array's
XMRPD RP RP VCC VCC sg13_hv_pmos w=40u l=16u as=12p ad=12p ps=80.6u pd=80.6u  $ 1:1, long against CLM
XMRPO NF RP VCC VCC sg13_hv_pmos w=40u l=16u as=12p ad=12p ps=80.6u pd=80.6u
XMRD1 NF NF GND GND sg13_lv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ fine cell geometry
XMRD2 NF NF GND GND sg13_lv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMRD3 NF NF GND GND sg13_lv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMRD4 NF NF GND GND sg13_lv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMRD5 NF NF GND GND sg13_lv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMRD6 NF NF GND GND sg13_lv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMRD7 NF NF GND GND sg13_lv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMRD8 NF NF GND GND sg13_lv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMRD9 NF NF GND GND sg13_lv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMRD10 NF NF GND GND sg13_lv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* fine array, one line a cell
XMV3_1 SV3_1 NF GND GND sg13_lv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSA3_1 FSA T3 SV3_1 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSB3_1 FSB B3 SV3_1 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMV3_2 SV3_2 NF GND GND sg13_lv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSA3_2 FSA T3 SV3_2 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSB3_2 FSB B3 SV3_2 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMV3_3 SV3_3 NF GND GND sg13_lv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSA3_3 FSA T3 SV3_3 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSB3_3 FSB B3 SV3_3 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMV3_4 SV3_4 NF GND GND sg13_lv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSA3_4 FSA T3 SV3_4 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSB3_4 FSB B3 SV3_4 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMV3_5 SV3_5 NF GND GND sg13_lv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSA3_5 FSA T3 SV3_5 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSB3_5 FSB B3 SV3_5 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMV3_6 SV3_6 NF GND GND sg13_lv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSA3_6 FSA T3 SV3_6 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSB3_6 FSB B3 SV3_6 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMV3_7 SV3_7 NF GND GND sg13_lv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSA3_7 FSA T3 SV3_7 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSB3_7 FSB B3 SV3_7 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMV3_8 SV3_8 NF GND GND sg13_lv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSA3_8 FSA T3 SV3_8 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSB3_8 FSB B3 SV3_8 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMV2_1 SV2_1 NF GND GND sg13_lv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSA2_1 FSA T2 SV2_1 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSB2_1 FSB B2 SV2_1 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMV2_2 SV2_2 NF GND GND sg13_lv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSA2_2 FSA T2 SV2_2 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSB2_2 FSB B2 SV2_2 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMV2_3 SV2_3 NF GND GND sg13_lv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSA2_3 FSA T2 SV2_3 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSB2_3 FSB B2 SV2_3 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMV2_4 SV2_4 NF GND GND sg13_lv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSA2_4 FSA T2 SV2_4 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSB2_4 FSB B2 SV2_4 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMV1_1 SV1_1 NF GND GND sg13_lv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSA1_1 FSA T1 SV1_1 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSB1_1 FSB B1 SV1_1 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMV1_2 SV1_2 NF GND GND sg13_lv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSA1_2 FSA T1 SV1_2 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSB1_2 FSB B1 SV1_2 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMV0_1 SV0_1 NF GND GND sg13_lv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ 3.2 uA fine cell
XMSA0_1 FSA T0 SV0_1 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSB0_1 FSB B0 SV0_1 GND sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* 2:1 mirrors, one a side
XMFCA FPA IREF FSA GND sg13_hv_nmos w=40u l=0.5u as=12p ad=12p ps=80.6u pd=80.6u  $ keeps the fine switches under 1.2 V
XMFPDA FPA FPA VCC VCC sg13_hv_pmos w=40u l=16u as=12p ad=12p ps=80.6u pd=80.6u  $ 1:1 turn-around
XMFPOA FNA FPA VCC VCC sg13_hv_pmos w=40u l=16u as=12p ad=12p ps=80.6u pd=80.6u
XMFDA1 FNA FNA GND GND sg13_lv_nmos w=10u l=10u as=3p ad=3p ps=20.6u pd=20.6u  $ diode, two units
XMFDA2 FNA FNA GND GND sg13_lv_nmos w=10u l=10u as=3p ad=3p ps=20.6u pd=20.6u
XMFOA CA FNA GND GND sg13_lv_nmos w=10u l=10u as=3p ad=3p ps=20.6u pd=20.6u  $ output, one unit
XMFCB FPB IREF FSB GND sg13_hv_nmos w=40u l=0.5u as=12p ad=12p ps=80.6u pd=80.6u  $ keeps the fine switches under 1.2 V
XMFPDB FPB FPB VCC VCC sg13_hv_pmos w=40u l=16u as=12p ad=12p ps=80.6u pd=80.6u  $ 1:1 turn-around
XMFPOB FNB FPB VCC VCC sg13_hv_pmos w=40u l=16u as=12p ad=12p ps=80.6u pd=80.6u
XMFDB1 FNB FNB GND GND sg13_lv_nmos w=10u l=10u as=3p ad=3p ps=20.6u pd=20.6u  $ diode, two units
XMFDB2 FNB FNB GND GND sg13_lv_nmos w=10u l=10u as=3p ad=3p ps=20.6u pd=20.6u
XMFOB CB FNB GND GND sg13_lv_nmos w=10u l=10u as=3p ad=3p ps=20.6u pd=20.6u  $ output, one unit

* wire load
Cw_NG NG GND 2f
Cw_CA CA GND 2f
Cw_CB CB GND 2f
Cw_RU RU GND 2f
Cw_RP RP GND 2f
Cw_NF NF GND 2f
Cw_FSA FSA GND 2f
Cw_FSB FSB GND 2f
Cw_FPA FPA GND 2f
Cw_FPB FPB GND 2f
Cw_FNA FNA GND 2f
Cw_FNB FNB GND 2f
Cw_B7 B7 GND 2f
Cw_T7 T7 GND 2f
Cw_B6 B6 GND 2f
Cw_T6 T6 GND 2f
Cw_B5 B5 GND 2f
Cw_T5 T5 GND 2f
Cw_B4 B4 GND 2f
Cw_T4 T4 GND 2f
Cw_B3 B3 GND 2f
Cw_T3 T3 GND 2f
Cw_B2 B2 GND 2f
Cw_T2 T2 GND 2f
Cw_B1 B1 GND 2f
Cw_T1 T1 GND 2f
Cw_B0 B0 GND 2f
Cw_T0 T0 GND 2f

.ends gain_dac
