* Cirtrak top cell
.subckt cirtrak INP INN CLKP CLKN OUTP OUTN
+ GAIN7 GAIN6 GAIN5 GAIN4 GAIN3 GAIN2 GAIN1 GAIN0
+ OFS9 OFS8 OFS7 OFS6 OFS5 OFS4 OFS3 OFS2 OFS1 OFS0
+ IBIAS VCC VDDD GND

XBIAS IBIAS NB PB IREFG IREFO VCC GND bias
XFRONT INP INN CLKP CLKN OP ON VCC GND NB th_front
XGAIN OP ON OUTP OUTN IG IGD IOP ION VCC GND NB gain_cell
XGDAC GAIN7 GAIN6 GAIN5 GAIN4 GAIN3 GAIN2 GAIN1 GAIN0 IG IGD IREFG VCC VDDD GND gain_dac
XODAC OFS9 OFS8 OFS7 OFS6 OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 IOP ION IREFO VCC VDDD GND offset_dac

* wire load between blocks
Cw_NB NB GND 10f
Cw_PB PB GND 10f
Cw_IREFG IREFG GND 10f
Cw_IREFO IREFO GND 10f
Cw_OP OP GND 10f
Cw_ON ON GND 10f
Cw_IG IG GND 10f
Cw_IGD IGD GND 10f
Cw_IOP IOP GND 10f
Cw_ION ION GND 10f
.ends cirtrak
