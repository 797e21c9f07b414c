* Delay line

.subckt delay_line ck ckb d0 d1 d2 d3 d4 d5 ckd ckdb vdd vss

* code complements
Npi0 dn0 d0 vdd vdd pmos_lvt l=20n nfin=1 $ static load
Nni0 dn0 d0 vss vss nmos_lvt l=20n nfin=1 $ static load
Npi1 dn1 d1 vdd vdd pmos_lvt l=20n nfin=1 $ static load
Nni1 dn1 d1 vss vss nmos_lvt l=20n nfin=1 $ static load
Npi2 dn2 d2 vdd vdd pmos_lvt l=20n nfin=1 $ static load
Nni2 dn2 d2 vss vss nmos_lvt l=20n nfin=1 $ static load
Npi3 dn3 d3 vdd vdd pmos_lvt l=20n nfin=1 $ static load
Nni3 dn3 d3 vss vss nmos_lvt l=20n nfin=1 $ static load
Npi4 dn4 d4 vdd vdd pmos_lvt l=20n nfin=1 $ static load
Nni4 dn4 d4 vss vss nmos_lvt l=20n nfin=1 $ static load
Npi5 dn5 d5 vdd vdd pmos_lvt l=20n nfin=1 $ static load
Nni5 dn5 d5 vss vss nmos_lvt l=20n nfin=1 $ static load

* phase a input buffer
Np0a s0a ck vdd vdd pmos_slvt l=20n nfin=2 $ light load on the receiver
Nn0a s0a ck vss vss nmos_slvt l=20n nfin=2 $ light load on the receiver

* Each load capacitor is made smaller by the wire load of its own node, so every
* cell adds exactly its share of unit loads at any wire_scale and the code stays binary.
* phase a stage 1
Np1a s1a s0a vdd vdd pmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Nn1a s1a s0a vss vss nmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Ngn51a s1a d5 x51a vss nmos_slvt l=20n nfin=4 $ one fin a unit, same RC in every cell
Ngp51a s1a dn5 x51a vdd pmos_slvt l=20n nfin=4 $ one fin a unit, same RC in every cell
C51a x51a vss {(1.92e-15-0.15e-15*wire_scale)*cap_scale} $ bit 5, 4 units
Ngn41a s1a d4 x41a vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp41a s1a dn4 x41a vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C41a x41a vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 4, 1 unit
Ngn31a s1a d3 x31a vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp31a s1a dn3 x31a vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C31a x31a vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 3, 1 unit
Ngn11a s1a d1 x11a vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp11a s1a dn1 x11a vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C11a x11a vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 1, 1 unit

* phase a stage 2
Np2a s2a s1a vdd vdd pmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Nn2a s2a s1a vss vss nmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Ngn52a s2a d5 x52a vss nmos_slvt l=20n nfin=4 $ one fin a unit, same RC in every cell
Ngp52a s2a dn5 x52a vdd pmos_slvt l=20n nfin=4 $ one fin a unit, same RC in every cell
C52a x52a vss {(1.92e-15-0.15e-15*wire_scale)*cap_scale} $ bit 5, 4 units
Ngn42a s2a d4 x42a vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp42a s2a dn4 x42a vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C42a x42a vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 4, 1 unit
Ngn32a s2a d3 x32a vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp32a s2a dn3 x32a vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C32a x32a vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 3, 1 unit
Ngn12a s2a d1 x12a vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp12a s2a dn1 x12a vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C12a x12a vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 1, 1 unit

* phase a stage 3
Np3a s3a s2a vdd vdd pmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Nn3a s3a s2a vss vss nmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Ngn53a s3a d5 x53a vss nmos_slvt l=20n nfin=3 $ one fin a unit, same RC in every cell
Ngp53a s3a dn5 x53a vdd pmos_slvt l=20n nfin=3 $ one fin a unit, same RC in every cell
C53a x53a vss {(1.44e-15-0.15e-15*wire_scale)*cap_scale} $ bit 5, 3 units
Ngn43a s3a d4 x43a vss nmos_slvt l=20n nfin=2 $ one fin a unit, same RC in every cell
Ngp43a s3a dn4 x43a vdd pmos_slvt l=20n nfin=2 $ one fin a unit, same RC in every cell
C43a x43a vss {(0.96e-15-0.15e-15*wire_scale)*cap_scale} $ bit 4, 2 units
Ngn33a s3a d3 x33a vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp33a s3a dn3 x33a vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C33a x33a vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 3, 1 unit
Ngn03a s3a d0 x03a vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp03a s3a dn0 x03a vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C03a x03a vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 0, 1 unit

* phase a stage 4
Np4a s4a s3a vdd vdd pmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Nn4a s4a s3a vss vss nmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Ngn54a s4a d5 x54a vss nmos_slvt l=20n nfin=3 $ one fin a unit, same RC in every cell
Ngp54a s4a dn5 x54a vdd pmos_slvt l=20n nfin=3 $ one fin a unit, same RC in every cell
C54a x54a vss {(1.44e-15-0.15e-15*wire_scale)*cap_scale} $ bit 5, 3 units
Ngn44a s4a d4 x44a vss nmos_slvt l=20n nfin=2 $ one fin a unit, same RC in every cell
Ngp44a s4a dn4 x44a vdd pmos_slvt l=20n nfin=2 $ one fin a unit, same RC in every cell
C44a x44a vss {(0.96e-15-0.15e-15*wire_scale)*cap_scale} $ bit 4, 2 units
Ngn34a s4a d3 x34a vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp34a s4a dn3 x34a vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C34a x34a vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 3, 1 unit

* phase a stage 5
Np5a s5a s4a vdd vdd pmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Nn5a s5a s4a vss vss nmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Ngn55a s5a d5 x55a vss nmos_slvt l=20n nfin=3 $ one fin a unit, same RC in every cell
Ngp55a s5a dn5 x55a vdd pmos_slvt l=20n nfin=3 $ one fin a unit, same RC in every cell
C55a x55a vss {(1.44e-15-0.15e-15*wire_scale)*cap_scale} $ bit 5, 3 units
Ngn45a s5a d4 x45a vss nmos_slvt l=20n nfin=2 $ one fin a unit, same RC in every cell
Ngp45a s5a dn4 x45a vdd pmos_slvt l=20n nfin=2 $ one fin a unit, same RC in every cell
C45a x45a vss {(0.96e-15-0.15e-15*wire_scale)*cap_scale} $ bit 4, 2 units
Ngn35a s5a d3 x35a vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp35a s5a dn3 x35a vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C35a x35a vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 3, 1 unit

* phase a stage 6
Np6a s6a s5a vdd vdd pmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Nn6a s6a s5a vss vss nmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Ngn56a s6a d5 x56a vss nmos_slvt l=20n nfin=3 $ one fin a unit, same RC in every cell
Ngp56a s6a dn5 x56a vdd pmos_slvt l=20n nfin=3 $ one fin a unit, same RC in every cell
C56a x56a vss {(1.44e-15-0.15e-15*wire_scale)*cap_scale} $ bit 5, 3 units
Ngn46a s6a d4 x46a vss nmos_slvt l=20n nfin=2 $ one fin a unit, same RC in every cell
Ngp46a s6a dn4 x46a vdd pmos_slvt l=20n nfin=2 $ one fin a unit, same RC in every cell
C46a x46a vss {(0.96e-15-0.15e-15*wire_scale)*cap_scale} $ bit 4, 2 units
Ngn36a s6a d3 x36a vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp36a s6a dn3 x36a vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C36a x36a vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 3, 1 unit

* phase a stage 7
Np7a s7a s6a vdd vdd pmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Nn7a s7a s6a vss vss nmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Ngn57a s7a d5 x57a vss nmos_slvt l=20n nfin=3 $ one fin a unit, same RC in every cell
Ngp57a s7a dn5 x57a vdd pmos_slvt l=20n nfin=3 $ one fin a unit, same RC in every cell
C57a x57a vss {(1.44e-15-0.15e-15*wire_scale)*cap_scale} $ bit 5, 3 units
Ngn47a s7a d4 x47a vss nmos_slvt l=20n nfin=2 $ one fin a unit, same RC in every cell
Ngp47a s7a dn4 x47a vdd pmos_slvt l=20n nfin=2 $ one fin a unit, same RC in every cell
C47a x47a vss {(0.96e-15-0.15e-15*wire_scale)*cap_scale} $ bit 4, 2 units
Ngn27a s7a d2 x27a vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp27a s7a dn2 x27a vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C27a x27a vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 2, 1 unit

* phase a stage 8
Np8a s8a s7a vdd vdd pmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Nn8a s8a s7a vss vss nmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Ngn58a s8a d5 x58a vss nmos_slvt l=20n nfin=3 $ one fin a unit, same RC in every cell
Ngp58a s8a dn5 x58a vdd pmos_slvt l=20n nfin=3 $ one fin a unit, same RC in every cell
C58a x58a vss {(1.44e-15-0.15e-15*wire_scale)*cap_scale} $ bit 5, 3 units
Ngn48a s8a d4 x48a vss nmos_slvt l=20n nfin=2 $ one fin a unit, same RC in every cell
Ngp48a s8a dn4 x48a vdd pmos_slvt l=20n nfin=2 $ one fin a unit, same RC in every cell
C48a x48a vss {(0.96e-15-0.15e-15*wire_scale)*cap_scale} $ bit 4, 2 units
Ngn28a s8a d2 x28a vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp28a s8a dn2 x28a vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C28a x28a vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 2, 1 unit

* phase a stage 9
Np9a s9a s8a vdd vdd pmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Nn9a s9a s8a vss vss nmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Ngn59a s9a d5 x59a vss nmos_slvt l=20n nfin=3 $ one fin a unit, same RC in every cell
Ngp59a s9a dn5 x59a vdd pmos_slvt l=20n nfin=3 $ one fin a unit, same RC in every cell
C59a x59a vss {(1.44e-15-0.15e-15*wire_scale)*cap_scale} $ bit 5, 3 units
Ngn49a s9a d4 x49a vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp49a s9a dn4 x49a vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C49a x49a vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 4, 1 unit
Ngn39a s9a d3 x39a vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp39a s9a dn3 x39a vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C39a x39a vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 3, 1 unit
Ngn29a s9a d2 x29a vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp29a s9a dn2 x29a vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C29a x29a vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 2, 1 unit

* phase a stage 10
Np10a s10a s9a vdd vdd pmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Nn10a s10a s9a vss vss nmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Ngn510a s10a d5 x510a vss nmos_slvt l=20n nfin=3 $ one fin a unit, same RC in every cell
Ngp510a s10a dn5 x510a vdd pmos_slvt l=20n nfin=3 $ one fin a unit, same RC in every cell
C510a x510a vss {(1.44e-15-0.15e-15*wire_scale)*cap_scale} $ bit 5, 3 units
Ngn410a s10a d4 x410a vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp410a s10a dn4 x410a vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C410a x410a vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 4, 1 unit
Ngn310a s10a d3 x310a vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp310a s10a dn3 x310a vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C310a x310a vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 3, 1 unit
Ngn210a s10a d2 x210a vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp210a s10a dn2 x210a vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C210a x210a vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 2, 1 unit

* phase a output
Npoa ckd s10a vdd vdd pmos_slvt l=20n nfin=4 $ fan-out 6 into the clock buffer
Nnoa ckd s10a vss vss nmos_slvt l=20n nfin=4 $ fan-out 6 into the clock buffer

* phase b input buffer
Np0b s0b ckb vdd vdd pmos_slvt l=20n nfin=2 $ light load on the receiver
Nn0b s0b ckb vss vss nmos_slvt l=20n nfin=2 $ light load on the receiver

* phase b stage 1
Np1b s1b s0b vdd vdd pmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Nn1b s1b s0b vss vss nmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Ngn51b s1b d5 x51b vss nmos_slvt l=20n nfin=4 $ one fin a unit, same RC in every cell
Ngp51b s1b dn5 x51b vdd pmos_slvt l=20n nfin=4 $ one fin a unit, same RC in every cell
C51b x51b vss {(1.92e-15-0.15e-15*wire_scale)*cap_scale} $ bit 5, 4 units
Ngn41b s1b d4 x41b vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp41b s1b dn4 x41b vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C41b x41b vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 4, 1 unit
Ngn31b s1b d3 x31b vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp31b s1b dn3 x31b vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C31b x31b vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 3, 1 unit
Ngn11b s1b d1 x11b vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp11b s1b dn1 x11b vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C11b x11b vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 1, 1 unit

* phase b stage 2
Np2b s2b s1b vdd vdd pmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Nn2b s2b s1b vss vss nmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Ngn52b s2b d5 x52b vss nmos_slvt l=20n nfin=4 $ one fin a unit, same RC in every cell
Ngp52b s2b dn5 x52b vdd pmos_slvt l=20n nfin=4 $ one fin a unit, same RC in every cell
C52b x52b vss {(1.92e-15-0.15e-15*wire_scale)*cap_scale} $ bit 5, 4 units
Ngn42b s2b d4 x42b vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp42b s2b dn4 x42b vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C42b x42b vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 4, 1 unit
Ngn32b s2b d3 x32b vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp32b s2b dn3 x32b vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C32b x32b vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 3, 1 unit
Ngn12b s2b d1 x12b vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp12b s2b dn1 x12b vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C12b x12b vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 1, 1 unit

* phase b stage 3
Np3b s3b s2b vdd vdd pmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Nn3b s3b s2b vss vss nmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Ngn53b s3b d5 x53b vss nmos_slvt l=20n nfin=3 $ one fin a unit, same RC in every cell
Ngp53b s3b dn5 x53b vdd pmos_slvt l=20n nfin=3 $ one fin a unit, same RC in every cell
C53b x53b vss {(1.44e-15-0.15e-15*wire_scale)*cap_scale} $ bit 5, 3 units
Ngn43b s3b d4 x43b vss nmos_slvt l=20n nfin=2 $ one fin a unit, same RC in every cell
Ngp43b s3b dn4 x43b vdd pmos_slvt l=20n nfin=2 $ one fin a unit, same RC in every cell
C43b x43b vss {(0.96e-15-0.15e-15*wire_scale)*cap_scale} $ bit 4, 2 units
Ngn33b s3b d3 x33b vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp33b s3b dn3 x33b vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C33b x33b vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 3, 1 unit
Ngn03b s3b d0 x03b vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp03b s3b dn0 x03b vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C03b x03b vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 0, 1 unit

* phase b stage 4
Np4b s4b s3b vdd vdd pmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Nn4b s4b s3b vss vss nmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Ngn54b s4b d5 x54b vss nmos_slvt l=20n nfin=3 $ one fin a unit, same RC in every cell
Ngp54b s4b dn5 x54b vdd pmos_slvt l=20n nfin=3 $ one fin a unit, same RC in every cell
C54b x54b vss {(1.44e-15-0.15e-15*wire_scale)*cap_scale} $ bit 5, 3 units
Ngn44b s4b d4 x44b vss nmos_slvt l=20n nfin=2 $ one fin a unit, same RC in every cell
Ngp44b s4b dn4 x44b vdd pmos_slvt l=20n nfin=2 $ one fin a unit, same RC in every cell
C44b x44b vss {(0.96e-15-0.15e-15*wire_scale)*cap_scale} $ bit 4, 2 units
Ngn34b s4b d3 x34b vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp34b s4b dn3 x34b vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C34b x34b vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 3, 1 unit

* phase b stage 5
Np5b s5b s4b vdd vdd pmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Nn5b s5b s4b vss vss nmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Ngn55b s5b d5 x55b vss nmos_slvt l=20n nfin=3 $ one fin a unit, same RC in every cell
Ngp55b s5b dn5 x55b vdd pmos_slvt l=20n nfin=3 $ one fin a unit, same RC in every cell
C55b x55b vss {(1.44e-15-0.15e-15*wire_scale)*cap_scale} $ bit 5, 3 units
Ngn45b s5b d4 x45b vss nmos_slvt l=20n nfin=2 $ one fin a unit, same RC in every cell
Ngp45b s5b dn4 x45b vdd pmos_slvt l=20n nfin=2 $ one fin a unit, same RC in every cell
C45b x45b vss {(0.96e-15-0.15e-15*wire_scale)*cap_scale} $ bit 4, 2 units
Ngn35b s5b d3 x35b vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp35b s5b dn3 x35b vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C35b x35b vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 3, 1 unit

* phase b stage 6
Np6b s6b s5b vdd vdd pmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Nn6b s6b s5b vss vss nmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Ngn56b s6b d5 x56b vss nmos_slvt l=20n nfin=3 $ one fin a unit, same RC in every cell
Ngp56b s6b dn5 x56b vdd pmos_slvt l=20n nfin=3 $ one fin a unit, same RC in every cell
C56b x56b vss {(1.44e-15-0.15e-15*wire_scale)*cap_scale} $ bit 5, 3 units
Ngn46b s6b d4 x46b vss nmos_slvt l=20n nfin=2 $ one fin a unit, same RC in every cell
Ngp46b s6b dn4 x46b vdd pmos_slvt l=20n nfin=2 $ one fin a unit, same RC in every cell
C46b x46b vss {(0.96e-15-0.15e-15*wire_scale)*cap_scale} $ bit 4, 2 units
Ngn36b s6b d3 x36b vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp36b s6b dn3 x36b vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C36b x36b vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 3, 1 unit

* phase b stage 7
Np7b s7b s6b vdd vdd pmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Nn7b s7b s6b vss vss nmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Ngn57b s7b d5 x57b vss nmos_slvt l=20n nfin=3 $ one fin a unit, same RC in every cell
Ngp57b s7b dn5 x57b vdd pmos_slvt l=20n nfin=3 $ one fin a unit, same RC in every cell
C57b x57b vss {(1.44e-15-0.15e-15*wire_scale)*cap_scale} $ bit 5, 3 units
Ngn47b s7b d4 x47b vss nmos_slvt l=20n nfin=2 $ one fin a unit, same RC in every cell
Ngp47b s7b dn4 x47b vdd pmos_slvt l=20n nfin=2 $ one fin a unit, same RC in every cell
C47b x47b vss {(0.96e-15-0.15e-15*wire_scale)*cap_scale} $ bit 4, 2 units
Ngn27b s7b d2 x27b vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp27b s7b dn2 x27b vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C27b x27b vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 2, 1 unit

* phase b stage 8
Np8b s8b s7b vdd vdd pmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Nn8b s8b s7b vss vss nmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Ngn58b s8b d5 x58b vss nmos_slvt l=20n nfin=3 $ one fin a unit, same RC in every cell
Ngp58b s8b dn5 x58b vdd pmos_slvt l=20n nfin=3 $ one fin a unit, same RC in every cell
C58b x58b vss {(1.44e-15-0.15e-15*wire_scale)*cap_scale} $ bit 5, 3 units
Ngn48b s8b d4 x48b vss nmos_slvt l=20n nfin=2 $ one fin a unit, same RC in every cell
Ngp48b s8b dn4 x48b vdd pmos_slvt l=20n nfin=2 $ one fin a unit, same RC in every cell
C48b x48b vss {(0.96e-15-0.15e-15*wire_scale)*cap_scale} $ bit 4, 2 units
Ngn28b s8b d2 x28b vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp28b s8b dn2 x28b vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C28b x28b vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 2, 1 unit

* phase b stage 9
Np9b s9b s8b vdd vdd pmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Nn9b s9b s8b vss vss nmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Ngn59b s9b d5 x59b vss nmos_slvt l=20n nfin=3 $ one fin a unit, same RC in every cell
Ngp59b s9b dn5 x59b vdd pmos_slvt l=20n nfin=3 $ one fin a unit, same RC in every cell
C59b x59b vss {(1.44e-15-0.15e-15*wire_scale)*cap_scale} $ bit 5, 3 units
Ngn49b s9b d4 x49b vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp49b s9b dn4 x49b vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C49b x49b vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 4, 1 unit
Ngn39b s9b d3 x39b vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp39b s9b dn3 x39b vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C39b x39b vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 3, 1 unit
Ngn29b s9b d2 x29b vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp29b s9b dn2 x29b vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C29b x29b vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 2, 1 unit

* phase b stage 10
Np10b s10b s9b vdd vdd pmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Nn10b s10b s9b vss vss nmos_slvt l=20n nfin=4 $ about 1.6 ps a unit load at tt
Ngn510b s10b d5 x510b vss nmos_slvt l=20n nfin=3 $ one fin a unit, same RC in every cell
Ngp510b s10b dn5 x510b vdd pmos_slvt l=20n nfin=3 $ one fin a unit, same RC in every cell
C510b x510b vss {(1.44e-15-0.15e-15*wire_scale)*cap_scale} $ bit 5, 3 units
Ngn410b s10b d4 x410b vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp410b s10b dn4 x410b vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C410b x410b vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 4, 1 unit
Ngn310b s10b d3 x310b vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp310b s10b dn3 x310b vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C310b x310b vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 3, 1 unit
Ngn210b s10b d2 x210b vss nmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
Ngp210b s10b dn2 x210b vdd pmos_slvt l=20n nfin=1 $ one fin a unit, same RC in every cell
C210b x210b vss {(0.48e-15-0.15e-15*wire_scale)*cap_scale} $ bit 2, 1 unit

* phase b output
Npob ckdb s10b vdd vdd pmos_slvt l=20n nfin=4 $ fan-out 6 into the clock buffer
Nnob ckdb s10b vss vss nmos_slvt l=20n nfin=4 $ fan-out 6 into the clock buffer

* phase lock between the two chains
* A weak latch on every other stage pulls the two complementary chains together, so
* rise and fall delays average out and the duty cycle holds at long codes at ss.
Npx2a s2b s2a vdd vdd pmos_slvt l=20n nfin=1 $ evens out rise and fall
Nnx2a s2b s2a vss vss nmos_slvt l=20n nfin=1 $ evens out rise and fall
Npx2b s2a s2b vdd vdd pmos_slvt l=20n nfin=1 $ evens out rise and fall
Nnx2b s2a s2b vss vss nmos_slvt l=20n nfin=1 $ evens out rise and fall
Npx4a s4b s4a vdd vdd pmos_slvt l=20n nfin=1 $ evens out rise and fall
Nnx4a s4b s4a vss vss nmos_slvt l=20n nfin=1 $ evens out rise and fall
Npx4b s4a s4b vdd vdd pmos_slvt l=20n nfin=1 $ evens out rise and fall
Nnx4b s4a s4b vss vss nmos_slvt l=20n nfin=1 $ evens out rise and fall
Npx6a s6b s6a vdd vdd pmos_slvt l=20n nfin=1 $ evens out rise and fall
Nnx6a s6b s6a vss vss nmos_slvt l=20n nfin=1 $ evens out rise and fall
Npx6b s6a s6b vdd vdd pmos_slvt l=20n nfin=1 $ evens out rise and fall
Nnx6b s6a s6b vss vss nmos_slvt l=20n nfin=1 $ evens out rise and fall
Npx8a s8b s8a vdd vdd pmos_slvt l=20n nfin=1 $ evens out rise and fall
Nnx8a s8b s8a vss vss nmos_slvt l=20n nfin=1 $ evens out rise and fall
Npx8b s8a s8b vdd vdd pmos_slvt l=20n nfin=1 $ evens out rise and fall
Nnx8b s8a s8b vss vss nmos_slvt l=20n nfin=1 $ evens out rise and fall
Npx10a s10b s10a vdd vdd pmos_slvt l=20n nfin=1 $ evens out rise and fall
Nnx10a s10b s10a vss vss nmos_slvt l=20n nfin=1 $ evens out rise and fall
Npx10b s10a s10b vdd vdd pmos_slvt l=20n nfin=1 $ evens out rise and fall
Nnx10b s10a s10b vss vss nmos_slvt l=20n nfin=1 $ evens out rise and fall

* wire loads
Cw_dn0 dn0 vss {0.15e-15*cap_scale*wire_scale}
Cw_dn1 dn1 vss {0.15e-15*cap_scale*wire_scale}
Cw_dn2 dn2 vss {0.15e-15*cap_scale*wire_scale}
Cw_dn3 dn3 vss {0.15e-15*cap_scale*wire_scale}
Cw_dn4 dn4 vss {0.15e-15*cap_scale*wire_scale}
Cw_dn5 dn5 vss {0.15e-15*cap_scale*wire_scale}
Cw_s0a s0a vss {0.15e-15*cap_scale*wire_scale}
Cw_s1a s1a vss {0.15e-15*cap_scale*wire_scale}
Cw_x51a x51a vss {0.15e-15*cap_scale*wire_scale}
Cw_x41a x41a vss {0.15e-15*cap_scale*wire_scale}
Cw_x31a x31a vss {0.15e-15*cap_scale*wire_scale}
Cw_x11a x11a vss {0.15e-15*cap_scale*wire_scale}
Cw_s2a s2a vss {0.15e-15*cap_scale*wire_scale}
Cw_x52a x52a vss {0.15e-15*cap_scale*wire_scale}
Cw_x42a x42a vss {0.15e-15*cap_scale*wire_scale}
Cw_x32a x32a vss {0.15e-15*cap_scale*wire_scale}
Cw_x12a x12a vss {0.15e-15*cap_scale*wire_scale}
Cw_s3a s3a vss {0.15e-15*cap_scale*wire_scale}
Cw_x53a x53a vss {0.15e-15*cap_scale*wire_scale}
Cw_x43a x43a vss {0.15e-15*cap_scale*wire_scale}
Cw_x33a x33a vss {0.15e-15*cap_scale*wire_scale}
Cw_x03a x03a vss {0.15e-15*cap_scale*wire_scale}
Cw_s4a s4a vss {0.15e-15*cap_scale*wire_scale}
Cw_x54a x54a vss {0.15e-15*cap_scale*wire_scale}
Cw_x44a x44a vss {0.15e-15*cap_scale*wire_scale}
Cw_x34a x34a vss {0.15e-15*cap_scale*wire_scale}
Cw_s5a s5a vss {0.15e-15*cap_scale*wire_scale}
Cw_x55a x55a vss {0.15e-15*cap_scale*wire_scale}
Cw_x45a x45a vss {0.15e-15*cap_scale*wire_scale}
Cw_x35a x35a vss {0.15e-15*cap_scale*wire_scale}
Cw_s6a s6a vss {0.15e-15*cap_scale*wire_scale}
Cw_x56a x56a vss {0.15e-15*cap_scale*wire_scale}
Cw_x46a x46a vss {0.15e-15*cap_scale*wire_scale}
Cw_x36a x36a vss {0.15e-15*cap_scale*wire_scale}
Cw_s7a s7a vss {0.15e-15*cap_scale*wire_scale}
Cw_x57a x57a vss {0.15e-15*cap_scale*wire_scale}
Cw_x47a x47a vss {0.15e-15*cap_scale*wire_scale}
Cw_x27a x27a vss {0.15e-15*cap_scale*wire_scale}
Cw_s8a s8a vss {0.15e-15*cap_scale*wire_scale}
Cw_x58a x58a vss {0.15e-15*cap_scale*wire_scale}
Cw_x48a x48a vss {0.15e-15*cap_scale*wire_scale}
Cw_x28a x28a vss {0.15e-15*cap_scale*wire_scale}
Cw_s9a s9a vss {0.15e-15*cap_scale*wire_scale}
Cw_x59a x59a vss {0.15e-15*cap_scale*wire_scale}
Cw_x49a x49a vss {0.15e-15*cap_scale*wire_scale}
Cw_x39a x39a vss {0.15e-15*cap_scale*wire_scale}
Cw_x29a x29a vss {0.15e-15*cap_scale*wire_scale}
Cw_s10a s10a vss {0.15e-15*cap_scale*wire_scale}
Cw_x510a x510a vss {0.15e-15*cap_scale*wire_scale}
Cw_x410a x410a vss {0.15e-15*cap_scale*wire_scale}
Cw_x310a x310a vss {0.15e-15*cap_scale*wire_scale}
Cw_x210a x210a vss {0.15e-15*cap_scale*wire_scale}
Cw_s0b s0b vss {0.15e-15*cap_scale*wire_scale}
Cw_s1b s1b vss {0.15e-15*cap_scale*wire_scale}
Cw_x51b x51b vss {0.15e-15*cap_scale*wire_scale}
Cw_x41b x41b vss {0.15e-15*cap_scale*wire_scale}
Cw_x31b x31b vss {0.15e-15*cap_scale*wire_scale}
Cw_x11b x11b vss {0.15e-15*cap_scale*wire_scale}
Cw_s2b s2b vss {0.15e-15*cap_scale*wire_scale}
Cw_x52b x52b vss {0.15e-15*cap_scale*wire_scale}
Cw_x42b x42b vss {0.15e-15*cap_scale*wire_scale}
Cw_x32b x32b vss {0.15e-15*cap_scale*wire_scale}
Cw_x12b x12b vss {0.15e-15*cap_scale*wire_scale}
Cw_s3b s3b vss {0.15e-15*cap_scale*wire_scale}
Cw_x53b x53b vss {0.15e-15*cap_scale*wire_scale}
Cw_x43b x43b vss {0.15e-15*cap_scale*wire_scale}
Cw_x33b x33b vss {0.15e-15*cap_scale*wire_scale}
Cw_x03b x03b vss {0.15e-15*cap_scale*wire_scale}
Cw_s4b s4b vss {0.15e-15*cap_scale*wire_scale}
Cw_x54b x54b vss {0.15e-15*cap_scale*wire_scale}
Cw_x44b x44b vss {0.15e-15*cap_scale*wire_scale}
Cw_x34b x34b vss {0.15e-15*cap_scale*wire_scale}
Cw_s5b s5b vss {0.15e-15*cap_scale*wire_scale}
Cw_x55b x55b vss {0.15e-15*cap_scale*wire_scale}
Cw_x45b x45b vss {0.15e-15*cap_scale*wire_scale}
Cw_x35b x35b vss {0.15e-15*cap_scale*wire_scale}
Cw_s6b s6b vss {0.15e-15*cap_scale*wire_scale}
Cw_x56b x56b vss {0.15e-15*cap_scale*wire_scale}
Cw_x46b x46b vss {0.15e-15*cap_scale*wire_scale}
Cw_x36b x36b vss {0.15e-15*cap_scale*wire_scale}
Cw_s7b s7b vss {0.15e-15*cap_scale*wire_scale}
Cw_x57b x57b vss {0.15e-15*cap_scale*wire_scale}
Cw_x47b x47b vss {0.15e-15*cap_scale*wire_scale}
Cw_x27b x27b vss {0.15e-15*cap_scale*wire_scale}
Cw_s8b s8b vss {0.15e-15*cap_scale*wire_scale}
Cw_x58b x58b vss {0.15e-15*cap_scale*wire_scale}
Cw_x48b x48b vss {0.15e-15*cap_scale*wire_scale}
Cw_x28b x28b vss {0.15e-15*cap_scale*wire_scale}
Cw_s9b s9b vss {0.15e-15*cap_scale*wire_scale}
Cw_x59b x59b vss {0.15e-15*cap_scale*wire_scale}
Cw_x49b x49b vss {0.15e-15*cap_scale*wire_scale}
Cw_x39b x39b vss {0.15e-15*cap_scale*wire_scale}
Cw_x29b x29b vss {0.15e-15*cap_scale*wire_scale}
Cw_s10b s10b vss {0.15e-15*cap_scale*wire_scale}
Cw_x510b x510b vss {0.15e-15*cap_scale*wire_scale}
Cw_x410b x410b vss {0.15e-15*cap_scale*wire_scale}
Cw_x310b x310b vss {0.15e-15*cap_scale*wire_scale}
Cw_x210b x210b vss {0.15e-15*cap_scale*wire_scale}
Cw_ckd ckd vss {1e-15*cap_scale*wire_scale}
Cw_ckdb ckdb vss {1e-15*cap_scale*wire_scale}

.ends delay_line
