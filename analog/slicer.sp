* StrongARM slicer

.subckt slicer in thr clk cal tsign t0 t1 t2 t3 t4 q qb vdd vss
+ dv_calinvn=0 dv_calinvp=0 dv_swinp=0 dv_swthrp=0 dv_calp=0 dv_dump=0 dv_tail=0 dv_ina=0
+ dv_inb=0 dv_xa=0 dv_xb=0 dv_pa=0 dv_pb=0 dv_rxa=0 dv_rxb=0 dv_roa=0 dv_rob=0 dv_iana=0
+ dv_iapa=0 dv_ibnb=0 dv_ibpb=0 dv_qup=0 dv_qdn=0 dv_qbup=0 dv_qbdn=0 dv_kqn=0 dv_kqp=0
+ dv_kqbn=0 dv_kqbp=0 dv_tsinvn=0 dv_tsinvp=0 dv_ena0n=0 dv_ena0p=0 dv_ena0d=0 dv_ena1n=0
+ dv_ena1p=0 dv_ena1d=0 dv_ena2n=0 dv_ena2p=0 dv_ena2d=0 dv_ena3n=0 dv_ena3p=0 dv_ena3d=0
+ dv_ena4n=0 dv_ena4p=0 dv_ena4d=0 dv_enb0n=0 dv_enb0p=0 dv_enb0d=0 dv_enb1n=0 dv_enb1p=0
+ dv_enb1d=0 dv_enb2n=0 dv_enb2p=0 dv_enb2d=0 dv_enb3n=0 dv_enb3p=0 dv_enb3d=0 dv_enb4n=0
+ dv_enb4p=0 dv_enb4d=0 dv_ta0=0 dv_ta1=0 dv_ta2=0 dv_ta3=0 dv_ta4=0 dv_tb0=0 dv_tb1=0
+ dv_tb2=0 dv_tb3=0 dv_tb4=0

* The dv_ parameters above must keep their order, because the seeded mismatch draws follow it.

* comparator
* The core is placed ahead of the decode. With the decode first, the ref_dac bench's code
* sweep stopped on the time step at tt, although the circuit is the same.
Xcore in thr clk cal calb ena0 ena1 ena2 ena3 ena4 enb0 enb1 enb2 enb3 enb4 q qb vdd vss slicer_core
+ dv_swinp={dv_swinp} dv_swthrp={dv_swthrp} dv_calp={dv_calp} dv_dump={dv_dump} dv_tail={dv_tail}
+ dv_ina={dv_ina} dv_inb={dv_inb} dv_xa={dv_xa} dv_xb={dv_xb} dv_pa={dv_pa} dv_pb={dv_pb}
+ dv_rxa={dv_rxa} dv_rxb={dv_rxb} dv_roa={dv_roa} dv_rob={dv_rob} dv_iana={dv_iana}
+ dv_iapa={dv_iapa} dv_ibnb={dv_ibnb} dv_ibpb={dv_ibpb} dv_qup={dv_qup} dv_qdn={dv_qdn}
+ dv_qbup={dv_qbup} dv_qbdn={dv_qbdn} dv_kqn={dv_kqn} dv_kqp={dv_kqp} dv_kqbn={dv_kqbn}
+ dv_kqbp={dv_kqbp} dv_ta0={dv_ta0} dv_ta1={dv_ta1} dv_ta2={dv_ta2} dv_ta3={dv_ta3} dv_ta4={dv_ta4}
+ dv_tb0={dv_tb0} dv_tb1={dv_tb1} dv_tb2={dv_tb2} dv_tb3={dv_tb3} dv_tb4={dv_tb4}

* cal and trim decode
Xcodes cal tsign t0 t1 t2 t3 t4 calb ena0 ena1 ena2 ena3 ena4 enb0 enb1 enb2 enb3 enb4 vdd vss slicer_codes
+ dv_calinvn={dv_calinvn} dv_calinvp={dv_calinvp} dv_tsinvn={dv_tsinvn} dv_tsinvp={dv_tsinvp}
+ dv_ena0n={dv_ena0n} dv_ena0p={dv_ena0p} dv_ena0d={dv_ena0d} dv_ena1n={dv_ena1n}
+ dv_ena1p={dv_ena1p} dv_ena1d={dv_ena1d} dv_ena2n={dv_ena2n} dv_ena2p={dv_ena2p}
+ dv_ena2d={dv_ena2d} dv_ena3n={dv_ena3n} dv_ena3p={dv_ena3p} dv_ena3d={dv_ena3d}
+ dv_ena4n={dv_ena4n} dv_ena4p={dv_ena4p} dv_ena4d={dv_ena4d} dv_enb0n={dv_enb0n}
+ dv_enb0p={dv_enb0p} dv_enb0d={dv_enb0d} dv_enb1n={dv_enb1n} dv_enb1p={dv_enb1p}
+ dv_enb1d={dv_enb1d} dv_enb2n={dv_enb2n} dv_enb2p={dv_enb2p} dv_enb2d={dv_enb2d}
+ dv_enb3n={dv_enb3n} dv_enb3p={dv_enb3p} dv_enb3d={dv_enb3d} dv_enb4n={dv_enb4n}
+ dv_enb4p={dv_enb4p} dv_enb4d={dv_enb4d}

.ends slicer

.subckt slicer_codes cal tsign t0 t1 t2 t3 t4 calb ena0 ena1 ena2 ena3 ena4 enb0 enb1 enb2 enb3 enb4 vdd vss
+ dv_calinvn=0 dv_calinvp=0 dv_tsinvn=0 dv_tsinvp=0 dv_ena0n=0 dv_ena0p=0 dv_ena0d=0 dv_ena1n=0
+ dv_ena1p=0 dv_ena1d=0 dv_ena2n=0 dv_ena2p=0 dv_ena2d=0 dv_ena3n=0 dv_ena3p=0 dv_ena3d=0
+ dv_ena4n=0 dv_ena4p=0 dv_ena4d=0 dv_enb0n=0 dv_enb0p=0 dv_enb0d=0 dv_enb1n=0 dv_enb1p=0
+ dv_enb1d=0 dv_enb2n=0 dv_enb2p=0 dv_enb2d=0 dv_enb3n=0 dv_enb3p=0 dv_enb3d=0 dv_enb4n=0
+ dv_enb4p=0 dv_enb4d=0

* cal inverter
Ncalinvn calb cal vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_calinvn} $ static level
Ncalinvp calb cal vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_calinvp} $ static level

* trim decode
Ntsinvn tsb tsign vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_tsinvn} $ static level
Ntsinvp tsb tsign vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_tsinvp} $ static level

* steer t0..t4 to side a, every enable node always driven
Nena0n ena0 tsign t0 vss nmos_lvt l=20n nfin=1 delvtrand={dv_ena0n} $ static level
Nena0p ena0 tsb t0 vdd pmos_lvt l=20n nfin=1 delvtrand={dv_ena0p} $ static level
Nena0d ena0 tsb vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_ena0d} $ static level
Nena1n ena1 tsign t1 vss nmos_lvt l=20n nfin=1 delvtrand={dv_ena1n} $ static level
Nena1p ena1 tsb t1 vdd pmos_lvt l=20n nfin=1 delvtrand={dv_ena1p} $ static level
Nena1d ena1 tsb vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_ena1d} $ static level
Nena2n ena2 tsign t2 vss nmos_lvt l=20n nfin=1 delvtrand={dv_ena2n} $ static level
Nena2p ena2 tsb t2 vdd pmos_lvt l=20n nfin=1 delvtrand={dv_ena2p} $ static level
Nena2d ena2 tsb vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_ena2d} $ static level
Nena3n ena3 tsign t3 vss nmos_lvt l=20n nfin=1 delvtrand={dv_ena3n} $ static level
Nena3p ena3 tsb t3 vdd pmos_lvt l=20n nfin=1 delvtrand={dv_ena3p} $ static level
Nena3d ena3 tsb vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_ena3d} $ static level
Nena4n ena4 tsign t4 vss nmos_lvt l=20n nfin=1 delvtrand={dv_ena4n} $ static level
Nena4p ena4 tsb t4 vdd pmos_lvt l=20n nfin=1 delvtrand={dv_ena4p} $ static level
Nena4d ena4 tsb vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_ena4d} $ static level

* steer t0..t4 to side b, every enable node always driven
Nenb0n enb0 tsb t0 vss nmos_lvt l=20n nfin=1 delvtrand={dv_enb0n} $ static level
Nenb0p enb0 tsign t0 vdd pmos_lvt l=20n nfin=1 delvtrand={dv_enb0p} $ static level
Nenb0d enb0 tsign vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_enb0d} $ static level
Nenb1n enb1 tsb t1 vss nmos_lvt l=20n nfin=1 delvtrand={dv_enb1n} $ static level
Nenb1p enb1 tsign t1 vdd pmos_lvt l=20n nfin=1 delvtrand={dv_enb1p} $ static level
Nenb1d enb1 tsign vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_enb1d} $ static level
Nenb2n enb2 tsb t2 vss nmos_lvt l=20n nfin=1 delvtrand={dv_enb2n} $ static level
Nenb2p enb2 tsign t2 vdd pmos_lvt l=20n nfin=1 delvtrand={dv_enb2p} $ static level
Nenb2d enb2 tsign vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_enb2d} $ static level
Nenb3n enb3 tsb t3 vss nmos_lvt l=20n nfin=1 delvtrand={dv_enb3n} $ static level
Nenb3p enb3 tsign t3 vdd pmos_lvt l=20n nfin=1 delvtrand={dv_enb3p} $ static level
Nenb3d enb3 tsign vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_enb3d} $ static level
Nenb4n enb4 tsb t4 vss nmos_lvt l=20n nfin=1 delvtrand={dv_enb4n} $ static level
Nenb4p enb4 tsign t4 vdd pmos_lvt l=20n nfin=1 delvtrand={dv_enb4p} $ static level
Nenb4d enb4 tsign vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_enb4d} $ static level

* wire loads
Cw_calb calb vss {0.15e-15*cap_scale*wire_scale}
Cw_tsb tsb vss {0.15e-15*cap_scale*wire_scale}
Cw_ena0 ena0 vss {0.15e-15*cap_scale*wire_scale}
Cw_ena1 ena1 vss {0.15e-15*cap_scale*wire_scale}
Cw_ena2 ena2 vss {0.15e-15*cap_scale*wire_scale}
Cw_ena3 ena3 vss {0.15e-15*cap_scale*wire_scale}
Cw_ena4 ena4 vss {0.15e-15*cap_scale*wire_scale}
Cw_enb0 enb0 vss {0.15e-15*cap_scale*wire_scale}
Cw_enb1 enb1 vss {0.15e-15*cap_scale*wire_scale}
Cw_enb2 enb2 vss {0.15e-15*cap_scale*wire_scale}
Cw_enb3 enb3 vss {0.15e-15*cap_scale*wire_scale}
Cw_enb4 enb4 vss {0.15e-15*cap_scale*wire_scale}

.ends slicer_codes

.subckt slicer_core in thr clk cal calb ena0 ena1 ena2 ena3 ena4 enb0 enb1 enb2 enb3 enb4 q qb vdd vss
+ dv_swinp=0 dv_swthrp=0 dv_calp=0 dv_dump=0 dv_tail=0 dv_ina=0 dv_inb=0 dv_xa=0 dv_xb=0 dv_pa=0
+ dv_pb=0 dv_rxa=0 dv_rxb=0 dv_roa=0 dv_rob=0 dv_iana=0 dv_iapa=0 dv_ibnb=0 dv_ibpb=0 dv_qup=0
+ dv_qdn=0 dv_qbup=0 dv_qbdn=0 dv_kqn=0 dv_kqp=0 dv_kqbn=0 dv_kqbp=0 dv_ta0=0 dv_ta1=0 dv_ta2=0
+ dv_ta3=0 dv_ta4=0 dv_tb0=0 dv_tb1=0 dv_tb2=0 dv_tb3=0 dv_tb4=0

* input series switches, PMOS only because the input sits at 0.45 to 0.7 V
Nswinp in cal gi vdd pmos_lvt l=20n nfin=12 delvtrand={dv_swinp} $ RC of a few ps, low Ron spread keeps kickback matched
Nswthrp thr vss gt vdd pmos_lvt l=20n nfin=12 delvtrand={dv_swthrp} $ always on, matches the in switch

* cal switch, thr onto the in-side gate
* Rcal stands in for the series resistor ahead of rx_in, so the gate sees the
* same kickback source impedance in cal as in normal operation.
Rcal thr thrc {330*res_scale}
Ncalp thrc calb gi vdd pmos_lvt l=20n nfin=12 delvtrand={dv_calp} $ same as the in switch, so kickback matches in cal mode
Ndump thr vdd gt vdd pmos_lvt l=20n nfin=12 delvtrand={dv_dump} $ off copy of the cal switch, balances gate load

* StrongARM core
Ntail tail clk vss vss nmos_lvt l=20n nfin=16 delvtrand={dv_tail} $ integration current for 60 ps at ss
Nina xa gi tail vss nmos_lvt l=20n nfin=20 delvtrand={dv_ina} $ gm and offset sigma
Ninb xb gt tail vss nmos_lvt l=20n nfin=20 delvtrand={dv_inb} $ gm and offset sigma
Nxa oa ob xa vss nmos_lvt l=20n nfin=8 delvtrand={dv_xa} $ regeneration
Nxb ob oa xb vss nmos_lvt l=20n nfin=8 delvtrand={dv_xb} $ regeneration
Npa oa ob vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dv_pa} $ regeneration, restores the high side
Npb ob oa vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dv_pb} $ regeneration, restores the high side
Nrxa xa clk vdd vdd pmos_lvt l=20n nfin=8 delvtrand={dv_rxa} $ precharges the trim bank too
Nrxb xb clk vdd vdd pmos_lvt l=20n nfin=8 delvtrand={dv_rxb} $ precharges the trim bank too
Nroa oa clk vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dv_roa} $ precharge in 60 ps
Nrob ob clk vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dv_rob} $ precharge in 60 ps

* output inverters
Niana ai oa vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_iana} $ light load on oa
Niapa ai oa vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dv_iapa} $ light load on oa
Nibnb bi ob vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_ibnb} $ light load on ob
Nibpb bi ob vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dv_ibpb} $ light load on ob

* SR latch, holds through precharge
Nqup q oa vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dv_qup} $ sets q, beats the keeper
Nqdn q bi vss vss nmos_lvt l=20n nfin=3 delvtrand={dv_qdn} $ resets q, beats the keeper
Nqbup qb ob vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dv_qbup} $ sets qb, beats the keeper
Nqbdn qb ai vss vss nmos_lvt l=20n nfin=3 delvtrand={dv_qbdn} $ resets qb, beats the keeper
Nkqn q qb vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_kqn} $ weak keeper
Nkqp q qb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_kqp} $ weak keeper
Nkqbn qb q vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_kqbn} $ weak keeper
Nkqbp qb q vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_kqbp} $ weak keeper

* trim capacitors on the integrating nodes
* tsign=1 loads xa and moves the trip point up (q needs a higher in).
Cta0 xa ca0 {0.24e-15*cap_scale}
Cta1 xa ca1 {0.48e-15*cap_scale}
Cta2 xa ca2 {0.96e-15*cap_scale}
Cta3 xa ca3 {1.92e-15*cap_scale}
Cta4 xa ca4 {3.84e-15*cap_scale}
Nta0 ca0 ena0 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_ta0} $ scales with its capacitor so weights stay binary
Nta1 ca1 ena1 vss vss nmos_lvt l=20n nfin=2 delvtrand={dv_ta1} $ scales with its capacitor so weights stay binary
Nta2 ca2 ena2 vss vss nmos_lvt l=20n nfin=4 delvtrand={dv_ta2} $ scales with its capacitor so weights stay binary
Nta3 ca3 ena3 vss vss nmos_lvt l=20n nfin=8 delvtrand={dv_ta3} $ scales with its capacitor so weights stay binary
Nta4 ca4 ena4 vss vss nmos_lvt l=20n nfin=16 delvtrand={dv_ta4} $ scales with its capacitor so weights stay binary
Ctb0 xb cb0 {0.24e-15*cap_scale}
Ctb1 xb cb1 {0.48e-15*cap_scale}
Ctb2 xb cb2 {0.96e-15*cap_scale}
Ctb3 xb cb3 {1.92e-15*cap_scale}
Ctb4 xb cb4 {3.84e-15*cap_scale}
Ntb0 cb0 enb0 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_tb0} $ scales with its capacitor so weights stay binary
Ntb1 cb1 enb1 vss vss nmos_lvt l=20n nfin=2 delvtrand={dv_tb1} $ scales with its capacitor so weights stay binary
Ntb2 cb2 enb2 vss vss nmos_lvt l=20n nfin=4 delvtrand={dv_tb2} $ scales with its capacitor so weights stay binary
Ntb3 cb3 enb3 vss vss nmos_lvt l=20n nfin=8 delvtrand={dv_tb3} $ scales with its capacitor so weights stay binary
Ntb4 cb4 enb4 vss vss nmos_lvt l=20n nfin=16 delvtrand={dv_tb4} $ scales with its capacitor so weights stay binary

* pad each bit node to 2^k unit-cell wire loads, so bit weights stay binary
Cpa1 ca1 vss {1*0.15e-15*cap_scale*wire_scale}
Cpa2 ca2 vss {3*0.15e-15*cap_scale*wire_scale}
Cpa3 ca3 vss {7*0.15e-15*cap_scale*wire_scale}
Cpa4 ca4 vss {15*0.15e-15*cap_scale*wire_scale}
Cpb1 cb1 vss {1*0.15e-15*cap_scale*wire_scale}
Cpb2 cb2 vss {3*0.15e-15*cap_scale*wire_scale}
Cpb3 cb3 vss {7*0.15e-15*cap_scale*wire_scale}
Cpb4 cb4 vss {15*0.15e-15*cap_scale*wire_scale}

* wire loads
Cw_thrc thrc vss {0.15e-15*cap_scale*wire_scale}
Cw_gi gi vss {0.15e-15*cap_scale*wire_scale}
Cw_gt gt vss {0.15e-15*cap_scale*wire_scale}
Cw_tail tail vss {0.15e-15*cap_scale*wire_scale}
Cw_xa xa vss {0.15e-15*cap_scale*wire_scale}
Cw_xb xb vss {0.15e-15*cap_scale*wire_scale}
Cw_oa oa vss {0.15e-15*cap_scale*wire_scale}
Cw_ob ob vss {0.15e-15*cap_scale*wire_scale}
Cw_ai ai vss {0.15e-15*cap_scale*wire_scale}
Cw_bi bi vss {0.15e-15*cap_scale*wire_scale}
Cw_ca0 ca0 vss {0.15e-15*cap_scale*wire_scale}
Cw_ca1 ca1 vss {0.15e-15*cap_scale*wire_scale}
Cw_ca2 ca2 vss {0.15e-15*cap_scale*wire_scale}
Cw_ca3 ca3 vss {0.15e-15*cap_scale*wire_scale}
Cw_ca4 ca4 vss {0.15e-15*cap_scale*wire_scale}
Cw_cb0 cb0 vss {0.15e-15*cap_scale*wire_scale}
Cw_cb1 cb1 vss {0.15e-15*cap_scale*wire_scale}
Cw_cb2 cb2 vss {0.15e-15*cap_scale*wire_scale}
Cw_cb3 cb3 vss {0.15e-15*cap_scale*wire_scale}
Cw_cb4 cb4 vss {0.15e-15*cap_scale*wire_scale}
Cw_q q vss {1e-15*cap_scale*wire_scale}
Cw_qb qb vss {1e-15*cap_scale*wire_scale}

.ends slicer_core
