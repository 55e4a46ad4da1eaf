* Cells for the probe generator's tests: a drawn core holding a hold buffer

.subckt hold_buffer H O VCC GND
XQ3a C3 H O GND npn13G2 Nx=1
XR1 VCC C3 GND rppd w=1u l=2u
.ends hold_buffer

.subckt gain_cell IN OUT VCC GND
XQ7P1 K IN OUT GND npn13G2 Nx=1
XRC VCC K GND rppd w=1u l=2u
.ends gain_cell

.subckt core IN HELD VCC GND
XQ1 VCC IN HELD GND npn13G2 Nx=1
XB HELD MID VCC GND hold_buffer
XR2 MID GND GND rppd w=1u l=2u
.ends core

.subckt cirtrak INP OUTP VCC GND
XC INP X VCC GND core
XG X OUTP VCC GND gain_cell
.ends cirtrak
