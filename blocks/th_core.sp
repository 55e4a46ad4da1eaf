* Track-and-hold core: two sampler halves, two hold buffers and their shared references
* MOS junctions: as = ad = W*0.3u, ps = pd = 2*(W+0.3u), W the total width
.include sampler.sp
.include hold_buffer.sp

.subckt th_core AP AN CLKTP CLKTN CLKHP CLKHN OP ON VCC GND NB

XSP AP CLKTP CLKTN CLKHP CLKHN HP vcl vg vk VCC GND NB sampler
XSN AN CLKTP CLKTN CLKHP CLKHN HN vcl vg vk VCC GND NB sampler
XBP HP OP VCC GND NB hold_buffer
XBN HN ON VCC GND NB hold_buffer

* clamp reference
* Both clamp diodes share vcl, so a differential feedthrough current cancels there. vcl has
* no bypass capacitor: it must reach its hold level within the edge, or B slides down
* through the hold phase and drags H with it through Q2's junction.
XRcl VCC vcl GND rppd w=3.5u l=1.95u  $ 0.4 V at 2.5 mA in hold, 0.72 V at 4.5 mA in track

* guard gate and catch references
XRg VCC vg GND rppd w=1u l=5.6u  $ 0.15 V at 100 uA
XRk vg vk GND rppd w=1u l=36.7u  $ 0.95 V at 100 uA
XMk vk NB GND GND sg13_hv_nmos w=40u l=2u ng=4 as=12p ad=12p ps=80.6u pd=80.6u  $ 100 uA
XCg vg VCC cap_cmim w=25u l=25u  $ guard gates couple the B swing into vg
XCk vk VCC cap_cmim w=10u l=10u
.ends th_core
