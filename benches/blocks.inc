* Cirtrak netlist: every block and the top cell
.include ../blocks/bias.sp
.include ../blocks/input_buffer.sp
.include ../blocks/sampler.sp
.include ../blocks/hold_buffer.sp
.include ../blocks/th_core.sp
.include ../blocks/clock_driver.sp
.include ../blocks/gain_cell.sp
.include ../blocks/gain_dac.sp
.include ../blocks/offset_dac.sp
.include ../blocks/cirtrak.sp
