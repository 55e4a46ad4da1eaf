* Cells for the probe generator's tests

.subckt hold_buffer H O VCC GND
XQ3a C3 H O GND npn13G2 Nx=1
XQ9 VCC C3 M GND npn13G2 Nx=1
XR1 VCC C3 GND rppd w=1u l=2u
.ends hold_buffer

.subckt gain_cell IN OUT VCC GND
XQ7P1 K IN OUT GND npn13G2 Nx=1
XQ70 VCC IN K GND npn13G2 Nx=1
XRC VCC K GND rppd w=1u l=2u
.ends gain_cell

.subckt cirtrak INP OUTP VCC GND
XB INP MID VCC GND hold_buffer
XG MID OUTP VCC GND gain_cell
.ends cirtrak
