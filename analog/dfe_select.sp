* DFE select
.subckt dfe_select eh ehb el elb oh ohb ol olb ck ckb force_hi force_lo even odd vdd vss

* decode force inputs
Nfh force_hib force_hi vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Npfh force_hib force_hi vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nfl force_lob force_lo vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Npfl force_lob force_lo vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum

* select even slicer, data inputs next to the output
Nme1 mux_e eh mux_e_n1 vss nmos_lvt l=20n nfin=2 $ slicer to latch in a few ps
Nme2 mux_e_n1 sel_e vss vss nmos_lvt l=20n nfin=2 $ matches data device in stack
Nme3 mux_e el mux_e_n2 vss nmos_lvt l=20n nfin=2 $ slicer to latch in a few ps
Nme4 mux_e_n2 selb_e vss vss nmos_lvt l=20n nfin=2 $ matches data device in stack
Npme1 mux_e_p eh vdd vdd pmos_lvt l=20n nfin=2 $ two-high pull-up, same speed as pull-down
Npme2 mux_e_p sel_e vdd vdd pmos_lvt l=20n nfin=2 $ two-high pull-up, same speed as pull-down
Npme3 mux_e el mux_e_p vdd pmos_lvt l=20n nfin=2 $ two-high pull-up, same speed as pull-down
Npme4 mux_e selb_e mux_e_p vdd pmos_lvt l=20n nfin=2 $ two-high pull-up, same speed as pull-down

* load even complement rails
* These inverters give each slicer equal load on q and qb so that its SR latch stays symmetric.
Nre1 dummy_ehb ehb vss vss nmos_lvt l=20n nfin=2 $ same gate load as the mux data input
Npre1 dummy_ehb ehb vdd vdd pmos_lvt l=20n nfin=2 $ same gate load as the mux data input
Nre2 dummy_elb elb vss vss nmos_lvt l=20n nfin=2 $ same gate load as the mux data input
Npre2 dummy_elb elb vdd vdd pmos_lvt l=20n nfin=2 $ same gate load as the mux data input

* hold even decision while ck high
* The latch is transparent while ck is low and closes on the next rising edge of ck. The slicer still holds
* its decision then, so the mux has most of a cycle to settle and the output is valid for about 2 UI.
Nte lat_e ckb mux_e vss nmos_lvt l=20n nfin=2 $ pass gate
Npte lat_e ck mux_e vdd pmos_lvt l=20n nfin=2 $ pass gate
Nbe even lat_e vss vss nmos_lvt l=20n nfin=3 $ 1 fF wire, deserialiser input, select gate
Npbe even lat_e vdd vdd pmos_lvt l=20n nfin=3 $ 1 fF wire, deserialiser input, select gate
Npke1 keep_e_p even vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Npke2 lat_e ckb keep_e_p vdd pmos_lvt l=20n nfin=1 $ keeper off while transparent
Nke2 lat_e ck keep_e_n vss nmos_lvt l=20n nfin=1 $ keeper off while transparent
Nke1 keep_e_n even vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum

* steer odd mux from the even decision
* The select is taken after the output buffer. Its delay is the hold margin of the odd latch, which closes
* on the edge that opens this one.
Nso1 selb_o even sel_o_n vss nmos_lvt l=20n nfin=2 $ settles well inside half a cycle
Nso2 sel_o_n force_lob vss vss nmos_lvt l=20n nfin=2 $ static code, in the stack
Nso3 selb_o force_hi vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Npso1 sel_o_p force_hi vdd vdd pmos_lvt l=20n nfin=3 $ two-high pull-up
Npso2 selb_o even sel_o_p vdd pmos_lvt l=20n nfin=3 $ two-high pull-up
Npso3 selb_o force_lob sel_o_p vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nsio sel_o selb_o vss vss nmos_lvt l=20n nfin=2 $ 4 fins of mux gate
Npsio sel_o selb_o vdd vdd pmos_lvt l=20n nfin=2 $ 4 fins of mux gate

* select odd slicer, data inputs next to the output
Nmo1 mux_o oh mux_o_n1 vss nmos_lvt l=20n nfin=2 $ slicer to latch in a few ps
Nmo2 mux_o_n1 sel_o vss vss nmos_lvt l=20n nfin=2 $ matches data device in stack
Nmo3 mux_o ol mux_o_n2 vss nmos_lvt l=20n nfin=2 $ slicer to latch in a few ps
Nmo4 mux_o_n2 selb_o vss vss nmos_lvt l=20n nfin=2 $ matches data device in stack
Npmo1 mux_o_p oh vdd vdd pmos_lvt l=20n nfin=2 $ two-high pull-up, same speed as pull-down
Npmo2 mux_o_p sel_o vdd vdd pmos_lvt l=20n nfin=2 $ two-high pull-up, same speed as pull-down
Npmo3 mux_o ol mux_o_p vdd pmos_lvt l=20n nfin=2 $ two-high pull-up, same speed as pull-down
Npmo4 mux_o selb_o mux_o_p vdd pmos_lvt l=20n nfin=2 $ two-high pull-up, same speed as pull-down

* load odd complement rails
Nro1 dummy_ohb ohb vss vss nmos_lvt l=20n nfin=2 $ same gate load as the mux data input
Npro1 dummy_ohb ohb vdd vdd pmos_lvt l=20n nfin=2 $ same gate load as the mux data input
Nro2 dummy_olb olb vss vss nmos_lvt l=20n nfin=2 $ same gate load as the mux data input
Npro2 dummy_olb olb vdd vdd pmos_lvt l=20n nfin=2 $ same gate load as the mux data input

* hold odd decision while ckb high
Nto lat_o ck mux_o vss nmos_lvt l=20n nfin=2 $ pass gate
Npto lat_o ckb mux_o vdd pmos_lvt l=20n nfin=2 $ pass gate
Nbo odd lat_o vss vss nmos_lvt l=20n nfin=3 $ 1 fF wire, deserialiser input, select gate
Npbo odd lat_o vdd vdd pmos_lvt l=20n nfin=3 $ 1 fF wire, deserialiser input, select gate
Npko1 keep_o_p odd vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Npko2 lat_o ck keep_o_p vdd pmos_lvt l=20n nfin=1 $ keeper off while transparent
Nko2 lat_o ckb keep_o_n vss nmos_lvt l=20n nfin=1 $ keeper off while transparent
Nko1 keep_o_n odd vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum

* steer even mux from the odd decision
Nse1 selb_e odd sel_e_n vss nmos_lvt l=20n nfin=2 $ settles well inside half a cycle
Nse2 sel_e_n force_lob vss vss nmos_lvt l=20n nfin=2 $ static code, in the stack
Nse3 selb_e force_hi vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Npse1 sel_e_p force_hi vdd vdd pmos_lvt l=20n nfin=3 $ two-high pull-up
Npse2 selb_e odd sel_e_p vdd pmos_lvt l=20n nfin=3 $ two-high pull-up
Npse3 selb_e force_lob sel_e_p vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nsie sel_e selb_e vss vss nmos_lvt l=20n nfin=2 $ 4 fins of mux gate
Npsie sel_e selb_e vdd vdd pmos_lvt l=20n nfin=2 $ 4 fins of mux gate

* add wire loads
Cw_even even vss {1e-15*cap_scale*wire_scale}
Cw_odd odd vss {1e-15*cap_scale*wire_scale}
Cw_dummy_ehb dummy_ehb vss {0.15e-15*cap_scale*wire_scale}
Cw_dummy_elb dummy_elb vss {0.15e-15*cap_scale*wire_scale}
Cw_dummy_ohb dummy_ohb vss {0.15e-15*cap_scale*wire_scale}
Cw_dummy_olb dummy_olb vss {0.15e-15*cap_scale*wire_scale}
Cw_force_hib force_hib vss {0.15e-15*cap_scale*wire_scale}
Cw_force_lob force_lob vss {0.15e-15*cap_scale*wire_scale}
Cw_keep_e_n keep_e_n vss {0.15e-15*cap_scale*wire_scale}
Cw_keep_e_p keep_e_p vss {0.15e-15*cap_scale*wire_scale}
Cw_keep_o_n keep_o_n vss {0.15e-15*cap_scale*wire_scale}
Cw_keep_o_p keep_o_p vss {0.15e-15*cap_scale*wire_scale}
Cw_lat_e lat_e vss {0.15e-15*cap_scale*wire_scale}
Cw_lat_o lat_o vss {0.15e-15*cap_scale*wire_scale}
Cw_mux_e mux_e vss {0.15e-15*cap_scale*wire_scale}
Cw_mux_e_n1 mux_e_n1 vss {0.15e-15*cap_scale*wire_scale}
Cw_mux_e_n2 mux_e_n2 vss {0.15e-15*cap_scale*wire_scale}
Cw_mux_e_p mux_e_p vss {0.15e-15*cap_scale*wire_scale}
Cw_mux_o mux_o vss {0.15e-15*cap_scale*wire_scale}
Cw_mux_o_n1 mux_o_n1 vss {0.15e-15*cap_scale*wire_scale}
Cw_mux_o_n2 mux_o_n2 vss {0.15e-15*cap_scale*wire_scale}
Cw_mux_o_p mux_o_p vss {0.15e-15*cap_scale*wire_scale}
Cw_sel_e sel_e vss {0.15e-15*cap_scale*wire_scale}
Cw_sel_e_n sel_e_n vss {0.15e-15*cap_scale*wire_scale}
Cw_sel_e_p sel_e_p vss {0.15e-15*cap_scale*wire_scale}
Cw_sel_o sel_o vss {0.15e-15*cap_scale*wire_scale}
Cw_sel_o_n sel_o_n vss {0.15e-15*cap_scale*wire_scale}
Cw_sel_o_p sel_o_p vss {0.15e-15*cap_scale*wire_scale}
Cw_selb_e selb_e vss {0.15e-15*cap_scale*wire_scale}
Cw_selb_o selb_o vss {0.15e-15*cap_scale*wire_scale}
.ends dfe_select
