* Drawn front end: both input buffers, the clock driver and the track-and-hold core
.include input_buffer.sp
.include clock_driver.sp
.include th_core.sp

.subckt th_front INP INN CLKP CLKN OP ON VCC GND NB
XIN INP INN AP AN VCC GND NB input_buffer
XCLK CLKP CLKN CLKTP CLKTN CLKHP CLKHN VCC GND NB clock_driver
XCORE AP AN CLKTP CLKTN CLKHP CLKHN OP ON VCC GND NB th_core
.ends th_front
