* two mirrored nets with one coupling that differs, for the wiring script
.subckt th_front INP INN OP ON VCC GND NB
X0 xcore_hp GND cap_cmim l=5.72u w=5.72u
Cw0 xcore_hp GND 10.0f
Cw1 xcore_hn GND 9.9f
Cw2 xcore_hp op 0.30f
Cw3 xcore_hn ON 0.25f
Cw4 xcore_xsp_b GND 2e-14
Cw5 xcore_xsn_b GND 2e-14
Cw6 clktp GND 5f
.ends
