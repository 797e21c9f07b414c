* Termination

.subckt termination pad t0 t1 t2 t3 t4 vdd vss

* The legs are placed ahead of the decode, the order that the benches were solved in. With the
* decode first, the operating point of the slicer bench's input network found a false level of
* the reference DAC.
Xlegs pad gb g0 g1 g2 g3 g4 vdd vss termination_core
Xcodes t0 t1 t2 t3 t4 gb g0 g1 g2 g3 g4 vdd vss termination_codes
.ends termination

.subckt termination_codes t0 t1 t2 t3 t4 gb g0 g1 g2 g3 g4 vdd vss

* drive the leg switch gates
* A leg's switch is on when its gate is low, so each code bit drives its gate through an inverter.
Ng0_p g0 t0 vdd vdd pmos_lvt l=20n nfin=1 $ static, 16-fin switch gate
Ng0_n g0 t0 vss vss nmos_lvt l=20n nfin=1 $ static, 16-fin switch gate
Ng1_p g1 t1 vdd vdd pmos_lvt l=20n nfin=1 $ static, 32-fin switch gate
Ng1_n g1 t1 vss vss nmos_lvt l=20n nfin=1 $ static, 32-fin switch gate
Ng2_p g2 t2 vdd vdd pmos_lvt l=20n nfin=1 $ static, 64-fin switch gate
Ng2_n g2 t2 vss vss nmos_lvt l=20n nfin=1 $ static, 64-fin switch gate
Ng3_p g3 t3 vdd vdd pmos_lvt l=20n nfin=2 $ static, 128-fin switch gate
Ng3_n g3 t3 vss vss nmos_lvt l=20n nfin=2 $ static, 128-fin switch gate
Ng4_p g4 t4 vdd vdd pmos_lvt l=20n nfin=2 $ static, 256-fin switch gate
Ng4_n g4 t4 vss vss nmos_lvt l=20n nfin=2 $ static, 256-fin switch gate

* turn the base leg on with any code bit
* Code 0 disables the termination, so the base gate is the NOR of the five bits.
Ngb_p1 gb_s1 t0 vdd vdd pmos_lvt l=20n nfin=2 $ static, five in series only ever turn the base off
Ngb_p2 gb_s2 t1 gb_s1 vdd pmos_lvt l=20n nfin=2 $ static, five in series only ever turn the base off
Ngb_p3 gb_s3 t2 gb_s2 vdd pmos_lvt l=20n nfin=2 $ static, five in series only ever turn the base off
Ngb_p4 gb_s4 t3 gb_s3 vdd pmos_lvt l=20n nfin=2 $ static, five in series only ever turn the base off
Ngb_p5 gb t4 gb_s4 vdd pmos_lvt l=20n nfin=2 $ static, five in series only ever turn the base off
Ngb_n0 gb t0 vss vss nmos_lvt l=20n nfin=2 $ static, any one pulls the 560-fin base gate on
Ngb_n1 gb t1 vss vss nmos_lvt l=20n nfin=2 $ static, any one pulls the 560-fin base gate on
Ngb_n2 gb t2 vss vss nmos_lvt l=20n nfin=2 $ static, any one pulls the 560-fin base gate on
Ngb_n3 gb t3 vss vss nmos_lvt l=20n nfin=2 $ static, any one pulls the 560-fin base gate on
Ngb_n4 gb t4 vss vss nmos_lvt l=20n nfin=2 $ static, any one pulls the 560-fin base gate on

* load the wires
Cw_gb_s1 gb_s1 vss {0.15e-15*cap_scale*wire_scale}
Cw_gb_s2 gb_s2 vss {0.15e-15*cap_scale*wire_scale}
Cw_gb_s3 gb_s3 vss {0.15e-15*cap_scale*wire_scale}
Cw_gb_s4 gb_s4 vss {0.15e-15*cap_scale*wire_scale}
.ends termination_codes

.subckt termination_core pad gb g0 g1 g2 g3 g4 vdd vss

* connect the legs to the supply
* A unit leg is 16 fins and 1570 ohm, about 2000 ohm in all at tt, so a code step is 2% of 40 ohm.
* The switch takes a fifth of each leg: larger switches would hang more drain capacitance on the
* pad through the legs that are off, smaller ones would spread further over the corners.
* The base leg is 35 units, so 40 ohm falls at code 15 at tt, which leaves room at ss and ff for
* the spread of resistor and switch (1.22 and 0.83 of tt).
Nswb rb gb vdd vdd pmos_slvt l=20n nfin=560 $ 35 units, slvt for the lowest on-resistance a fin
Rb rb pad {1570/35*res_scale} $ 35 units
Nsw0 r0 g0 vdd vdd pmos_slvt l=20n nfin=16 $ one unit, a fifth of the leg at tt
R0 r0 pad {1570*res_scale} $ one unit, four fifths of the leg at tt
Nsw1 r1 g1 vdd vdd pmos_slvt l=20n nfin=32 $ two units
R1 r1 pad {785*res_scale} $ two units
Nsw2 r2 g2 vdd vdd pmos_slvt l=20n nfin=64 $ four units
R2 r2 pad {392.5*res_scale} $ four units
Nsw3 r3 g3 vdd vdd pmos_slvt l=20n nfin=128 $ eight units
R3 r3 pad {196.25*res_scale} $ eight units
Nsw4 r4 g4 vdd vdd pmos_slvt l=20n nfin=256 $ sixteen units
R4 r4 pad {98.125*res_scale} $ sixteen units

* load the wires
Cw_g0 g0 vss {0.15e-15*cap_scale*wire_scale}
Cw_g1 g1 vss {0.15e-15*cap_scale*wire_scale}
Cw_g2 g2 vss {0.15e-15*cap_scale*wire_scale}
Cw_g3 g3 vss {0.15e-15*cap_scale*wire_scale}
Cw_g4 g4 vss {0.15e-15*cap_scale*wire_scale}
Cw_gb gb vss {0.15e-15*cap_scale*wire_scale}
Cw_rb rb vss {0.15e-15*cap_scale*wire_scale}
Cw_r0 r0 vss {0.15e-15*cap_scale*wire_scale}
Cw_r1 r1 vss {0.15e-15*cap_scale*wire_scale}
Cw_r2 r2 vss {0.15e-15*cap_scale*wire_scale}
Cw_r3 r3 vss {0.15e-15*cap_scale*wire_scale}
Cw_r4 r4 vss {0.15e-15*cap_scale*wire_scale}
Cw_pad pad vss {1e-15*cap_scale*wire_scale}

.ends termination_core
