* 1.25 GHz clock, 0.8 Vppd at the pins, 30 ps edges, first hold edge at 1 ns
* The dc values park the clock in track for operating points.
VCKP ckp_emf 0 dc {vdd-0.3+0.4} pulse({vdd-0.3+0.4} {vdd-0.3-0.4} 1n 30p 30p 370p 800p)
VCKN ckn_emf 0 dc {vdd-0.3-0.4} pulse({vdd-0.3-0.4} {vdd-0.3+0.4} 1n 30p 30p 370p 800p)
