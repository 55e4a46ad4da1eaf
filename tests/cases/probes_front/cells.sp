* Cells for the probe generator's tests: a drawn front end holding a buffer and a core

.subckt hold_buffer H O VCC GND
XQ3a C3 H O GND npn13G2 Nx=1
XR1 VCC C3 GND rppd w=1u l=2u
.ends hold_buffer

.subckt gain_cell IN OUT VCC GND
XQ7P1 K IN OUT GND npn13G2 Nx=1
XRC VCC K GND rppd w=1u l=2u
.ends gain_cell

.subckt buffer IN A VCC GND
XQ1 CP IN A GND npn13G2 Nx=1
XRC VCC CP GND rppd w=1u l=2u
.ends buffer

.subckt core A HELD VCC GND
XQ2 VCC A HELD GND npn13G2 Nx=1
XB HELD MID VCC GND hold_buffer
XR2 MID GND GND rppd w=1u l=2u
.ends core

.subckt front IN OUT VCC GND
XIN IN A VCC GND buffer
XCORE A OUT VCC GND core
.ends front

.subckt cirtrak INP OUTP VCC GND
XF INP X VCC GND front
XG X OUTP VCC GND gain_cell
.ends cirtrak
