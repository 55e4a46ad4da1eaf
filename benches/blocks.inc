* Cirtrak netlist: every block and the top cell
.include ../blocks/bias.sp
.include ../blocks/sampler.sp
.include ../blocks/hold_buffer.sp
.include ../blocks/th_front.sp
.include ../blocks/gain_cell.sp
.include ../blocks/gain_dac.sp
.include ../blocks/offset_dac.sp
.include ../blocks/cirtrak.sp
