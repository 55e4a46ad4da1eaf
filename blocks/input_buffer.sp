* Input emitter followers
* MOS diffusion, first cut: as=ad=W*0.3u and ps=pd=2*(W+0.3u) for W the total width
.subckt input_buffer INP INN AP AN VCC GND NB

* collector drops
* In track D1 takes half of the sink, so the drop is sized on Q1's 1 mA: the lowest input of
* the common-mode range, cold, puts the emitter 1.8 V below VCC. In hold the 2 mA forward-biases
* Q1's base-collector junction by up to 0.56 V at the top of the range, where its base current
* moves by under 10 % (single unit, model card, -20 to 85 C).
XRCP VCC CP GND rppd w=4u l=5.15u  $ 350 ohm, 0.35 V in track, 0.7 V in hold
XRCN VCC CN GND rppd w=4u l=5.15u  $ 350 ohm, 0.35 V in track, 0.7 V in hold

* Q1 pair
XQ1P1 CP INP AP GND npn13G2 Nx=1  $ 1 mA per unit in hold
XQ1P2 CP INP AP GND npn13G2 Nx=1  $ 1 mA per unit in hold
XQ1N1 CN INN AN GND npn13G2 Nx=1  $ 1 mA per unit in hold
XQ1N2 CN INN AN GND npn13G2 Nx=1  $ 1 mA per unit in hold

* sinks
* Short sinks halve the drain capacitance on A. Q1 charges that capacitance at the full input
* slope, and at 1.76 GHz the current bends A enough to raise the held third harmonic by 3 to 4 dB.
XMSP1 AP NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u  $ 2 mA in eight 265 uA instances, 16 fF of drain each against 28 fF at l=1u
XMSP2 AP NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMSP3 AP NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMSP4 AP NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMSP5 AP NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMSP6 AP NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMSP7 AP NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMSP8 AP NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMSN1 AN NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u  $ 2 mA in eight 265 uA instances, 16 fF of drain each against 28 fF at l=1u
XMSN2 AN NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMSN3 AN NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMSN4 AN NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMSN5 AN NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMSN6 AN NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMSN7 AN NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u
XMSN8 AN NB GND GND sg13_hv_nmos w=23u l=0.5u ng=2 as=6.9p ad=6.9p ps=46.6u pd=46.6u

.ends input_buffer
