* Offset DAC, 5 coarse and 5 fine bits through a 2:1 mirror, offset binary

.subckt offset_dac OFS9 OFS8 OFS7 OFS6 OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 IOUTP IOUTN IREF VCC VDDD GND
* MOS junctions: as = ad = W x 0.3u, ps = pd = 2 (W + 0.3u)

* code receivers
XMR1P9 B9 OFS9 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR1N9 B9 OFS9 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR2P9 T9 B9 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR2N9 T9 B9 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR1P8 B8 OFS8 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR1N8 B8 OFS8 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR2P8 T8 B8 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR2N8 T8 B8 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR1P7 B7 OFS7 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR1N7 B7 OFS7 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR2P7 T7 B7 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR2N7 T7 B7 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR1P6 B6 OFS6 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR1N6 B6 OFS6 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR2P6 T6 B6 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR2N6 T6 B6 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR1P5 B5 OFS5 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR1N5 B5 OFS5 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR2P5 T5 B5 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR2N5 T5 B5 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR1P4 B4 OFS4 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR1N4 B4 OFS4 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR2P4 T4 B4 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR2N4 T4 B4 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR1P3 B3 OFS3 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR1N3 B3 OFS3 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR2P3 T3 B3 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR2N3 T3 B3 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR1P2 B2 OFS2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR1N2 B2 OFS2 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR2P2 T2 B2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR2N2 T2 B2 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR1P1 B1 OFS1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR1N1 B1 OFS1 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR2P1 T1 B1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR2N1 T1 B1 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR1P0 B0 OFS0 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR1N0 B0 OFS0 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMR2P0 T0 B0 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR2N0 T0 B0 GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* reference and cascode bias
XMH IREF IREF NG GND sg13_hv_nmos w=40u l=0.5u ng=4 as=12p ad=12p ps=80.6u pd=80.6u  $ cascode gate one hv Vgs over the master
XMM NG NG GND GND sg13_lv_nmos w=12.5u l=4u ng=25 as=3.75p ad=3.75p ps=25.6u pd=25.6u  $ 100 uA, 25 units

* supply filters on both gate lines
* The reference current and the output cascodes' Cgd carry VCC ripple into IREF and NG. An RC
* well below 100 MHz between the masters and the gate lines keeps it out of the cells.
XRNG NG NGF GND rppd w=0.5u l=60u  $ unit gate line, pole near 2 MHz with XCNG
XCNG NGF GND cap_cmim w=36u l=36u  $ 2 pF
XRNC IREF NC GND rppd w=0.5u l=60u  $ cascode gate line
XCNC NC GND cap_cmim w=36u l=36u  $ 2 pF

* output cascodes
XMCA IOUTP NC CA GND sg13_hv_nmos w=10u l=0.5u as=3p ad=3p ps=20.6u pd=20.6u  $ keeps the lv arrays under 1.2 V
XMCB IOUTN NC CB GND sg13_hv_nmos w=10u l=0.5u as=3p ad=3p ps=20.6u pd=20.6u

* coarse array, one line a unit
XMU9_1 SU9_1 NGF GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA9_1 CA T9 SU9_1 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB9_1 CB B9 SU9_1 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMU9_2 SU9_2 NGF GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA9_2 CA T9 SU9_2 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB9_2 CB B9 SU9_2 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMU9_3 SU9_3 NGF GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA9_3 CA T9 SU9_3 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB9_3 CB B9 SU9_3 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMU9_4 SU9_4 NGF GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA9_4 CA T9 SU9_4 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB9_4 CB B9 SU9_4 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMU9_5 SU9_5 NGF GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA9_5 CA T9 SU9_5 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB9_5 CB B9 SU9_5 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMU9_6 SU9_6 NGF GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA9_6 CA T9 SU9_6 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB9_6 CB B9 SU9_6 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMU9_7 SU9_7 NGF GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA9_7 CA T9 SU9_7 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB9_7 CB B9 SU9_7 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMU9_8 SU9_8 NGF GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA9_8 CA T9 SU9_8 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB9_8 CB B9 SU9_8 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMU9_9 SU9_9 NGF GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA9_9 CA T9 SU9_9 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB9_9 CB B9 SU9_9 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMU9_10 SU9_10 NGF GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA9_10 CA T9 SU9_10 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB9_10 CB B9 SU9_10 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMU9_11 SU9_11 NGF GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA9_11 CA T9 SU9_11 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB9_11 CB B9 SU9_11 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMU9_12 SU9_12 NGF GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA9_12 CA T9 SU9_12 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB9_12 CB B9 SU9_12 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMU9_13 SU9_13 NGF GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA9_13 CA T9 SU9_13 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB9_13 CB B9 SU9_13 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMU9_14 SU9_14 NGF GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA9_14 CA T9 SU9_14 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB9_14 CB B9 SU9_14 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMU9_15 SU9_15 NGF GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA9_15 CA T9 SU9_15 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB9_15 CB B9 SU9_15 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMU9_16 SU9_16 NGF GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA9_16 CA T9 SU9_16 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB9_16 CB B9 SU9_16 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMU8_1 SU8_1 NGF GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA8_1 CA T8 SU8_1 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB8_1 CB B8 SU8_1 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMU8_2 SU8_2 NGF GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA8_2 CA T8 SU8_2 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB8_2 CB B8 SU8_2 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMU8_3 SU8_3 NGF GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA8_3 CA T8 SU8_3 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB8_3 CB B8 SU8_3 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMU8_4 SU8_4 NGF GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA8_4 CA T8 SU8_4 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB8_4 CB B8 SU8_4 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMU8_5 SU8_5 NGF GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA8_5 CA T8 SU8_5 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB8_5 CB B8 SU8_5 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMU8_6 SU8_6 NGF GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA8_6 CA T8 SU8_6 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB8_6 CB B8 SU8_6 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMU8_7 SU8_7 NGF GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA8_7 CA T8 SU8_7 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB8_7 CB B8 SU8_7 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMU8_8 SU8_8 NGF GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA8_8 CA T8 SU8_8 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB8_8 CB B8 SU8_8 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMU7_1 SU7_1 NGF GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA7_1 CA T7 SU7_1 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB7_1 CB B7 SU7_1 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMU7_2 SU7_2 NGF GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA7_2 CA T7 SU7_2 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB7_2 CB B7 SU7_2 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMU7_3 SU7_3 NGF GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA7_3 CA T7 SU7_3 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB7_3 CB B7 SU7_3 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMU7_4 SU7_4 NGF GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA7_4 CA T7 SU7_4 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB7_4 CB B7 SU7_4 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMU6_1 SU6_1 NGF GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA6_1 CA T6 SU6_1 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB6_1 CB B6 SU6_1 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMU6_2 SU6_2 NGF GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA6_2 CA T6 SU6_2 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB6_2 CB B6 SU6_2 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMU5_1 SU5_1 NGF GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ 4 uA coarse unit, 32 LSB
XMSA5_1 CA T5 SU5_1 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB5_1 CB B5 SU5_1 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* fine reference, one coarse unit into 16 fine diodes
XMRU RU NGF GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ 4 uA coarse unit, 32 LSB
XMRC RP NC RU GND sg13_hv_nmos w=0.625u l=0.5u as=0.1875p ad=0.1875p ps=1.85u pd=1.85u  $ holds the unit's drain near the array's
XMRPD RP RP VCC VCC sg13_hv_pmos w=4u l=16u as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ 1:1, long against CLM
XMRPO NF RP VCC VCC sg13_hv_pmos w=4u l=16u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMRD1 NF NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ fine cell geometry
XMRD2 NF NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMRD3 NF NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMRD4 NF NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMRD5 NF NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMRD6 NF NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMRD7 NF NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMRD8 NF NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMRD9 NF NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMRD10 NF NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMRD11 NF NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMRD12 NF NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMRD13 NF NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMRD14 NF NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMRD15 NF NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMRD16 NF NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* fine array, one line a cell
XMV4_1 SV4_1 NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA4_1 FSA T4 SV4_1 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB4_1 FSB B4 SV4_1 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMV4_2 SV4_2 NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA4_2 FSA T4 SV4_2 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB4_2 FSB B4 SV4_2 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMV4_3 SV4_3 NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA4_3 FSA T4 SV4_3 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB4_3 FSB B4 SV4_3 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMV4_4 SV4_4 NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA4_4 FSA T4 SV4_4 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB4_4 FSB B4 SV4_4 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMV4_5 SV4_5 NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA4_5 FSA T4 SV4_5 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB4_5 FSB B4 SV4_5 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMV4_6 SV4_6 NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA4_6 FSA T4 SV4_6 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB4_6 FSB B4 SV4_6 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMV4_7 SV4_7 NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA4_7 FSA T4 SV4_7 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB4_7 FSB B4 SV4_7 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMV4_8 SV4_8 NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA4_8 FSA T4 SV4_8 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB4_8 FSB B4 SV4_8 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMV4_9 SV4_9 NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA4_9 FSA T4 SV4_9 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB4_9 FSB B4 SV4_9 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMV4_10 SV4_10 NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA4_10 FSA T4 SV4_10 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB4_10 FSB B4 SV4_10 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMV4_11 SV4_11 NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA4_11 FSA T4 SV4_11 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB4_11 FSB B4 SV4_11 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMV4_12 SV4_12 NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA4_12 FSA T4 SV4_12 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB4_12 FSB B4 SV4_12 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMV4_13 SV4_13 NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA4_13 FSA T4 SV4_13 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB4_13 FSB B4 SV4_13 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMV4_14 SV4_14 NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA4_14 FSA T4 SV4_14 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB4_14 FSB B4 SV4_14 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMV4_15 SV4_15 NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA4_15 FSA T4 SV4_15 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB4_15 FSB B4 SV4_15 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMV4_16 SV4_16 NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA4_16 FSA T4 SV4_16 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB4_16 FSB B4 SV4_16 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMV3_1 SV3_1 NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA3_1 FSA T3 SV3_1 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB3_1 FSB B3 SV3_1 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMV3_2 SV3_2 NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA3_2 FSA T3 SV3_2 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB3_2 FSB B3 SV3_2 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMV3_3 SV3_3 NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA3_3 FSA T3 SV3_3 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB3_3 FSB B3 SV3_3 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMV3_4 SV3_4 NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA3_4 FSA T3 SV3_4 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB3_4 FSB B3 SV3_4 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMV3_5 SV3_5 NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA3_5 FSA T3 SV3_5 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB3_5 FSB B3 SV3_5 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMV3_6 SV3_6 NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA3_6 FSA T3 SV3_6 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB3_6 FSB B3 SV3_6 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMV3_7 SV3_7 NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA3_7 FSA T3 SV3_7 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB3_7 FSB B3 SV3_7 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMV3_8 SV3_8 NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA3_8 FSA T3 SV3_8 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB3_8 FSB B3 SV3_8 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMV2_1 SV2_1 NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA2_1 FSA T2 SV2_1 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB2_1 FSB B2 SV2_1 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMV2_2 SV2_2 NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA2_2 FSA T2 SV2_2 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB2_2 FSB B2 SV2_2 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMV2_3 SV2_3 NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA2_3 FSA T2 SV2_3 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB2_3 FSB B2 SV2_3 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMV2_4 SV2_4 NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA2_4 FSA T2 SV2_4 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB2_4 FSB B2 SV2_4 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMV1_1 SV1_1 NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA1_1 FSA T1 SV1_1 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB1_1 FSB B1 SV1_1 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMV1_2 SV1_2 NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSA1_2 FSA T1 SV1_2 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB1_2 FSB B1 SV1_2 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMV0_1 SV0_1 NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ fine cell, 2 LSB before the mirror
XMSA0_1 FSA T0 SV0_1 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSB0_1 FSB B0 SV0_1 GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* One fine cell always on the IOUTN side puts zero differential at code 512.
XMV_z SVZ NF GND GND sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ 1 LSB on IOUTN
XMSB_z FSB VDDD SVZ GND sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* 2:1 mirrors, one a side
XMFCA FPA NC FSA GND sg13_hv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ keeps the fine switches under 1.2 V
XMFPDA FPA FPA VCC VCC sg13_hv_pmos w=4u l=16u as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ 1:1 turn-around
XMFPOA FNA FPA VCC VCC sg13_hv_pmos w=4u l=16u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMFDA1 FNA FNA GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ diode, two units
XMFDA2 FNA FNA GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMFOA CA FNA GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ output, one unit
XMFCB FPB NC FSB GND sg13_hv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ keeps the fine switches under 1.2 V
XMFPDB FPB FPB VCC VCC sg13_hv_pmos w=4u l=16u as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ 1:1 turn-around
XMFPOB FNB FPB VCC VCC sg13_hv_pmos w=4u l=16u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMFDB1 FNB FNB GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ diode, two units
XMFDB2 FNB FNB GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMFOB CB FNB GND GND sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ output, one unit

* wire load
Cw_NG NG GND 2f
Cw_NGF NGF GND 2f
Cw_NC NC GND 2f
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
Cw_B9 B9 GND 2f
Cw_T9 T9 GND 2f
Cw_B8 B8 GND 2f
Cw_T8 T8 GND 2f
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

.ends offset_dac
