* Coupled channel

* Cell values of package and board
* The DRAM package is taken equal to the controller package. Cell delays keep the LC cut-off of
* every coupled mode above 50 GHz (53.7 GHz board, 56.2 GHz package).
.param channel_package_z=45 channel_package_td=5p channel_package_r0=0.05 channel_package_rs=4.5
.param channel_package_kl=0.19 channel_package_kc=0.08
.param channel_board_z=40 channel_board_td=5.4p channel_board_r0=0.1 channel_board_rs=5.7
.param channel_board_kl=0.14 channel_board_kc=0.05

* Line cell without its series inductance
* The inductance is placed in the caller because K can only name inductors of its own subcircuit.
* Skin (fs) and dielectric (fd) corners alternate from cell to cell, so one branch of each per cell
* gives a two-pole fit along the ladder.
.subckt channel_line a b gnd z=40 td=5p r0=0 rs=0 fs=3g fd=5g
R0 a s {r0}                          $ DC resistance
Rs s b {rs}                          $ skin resistance above fs
Ls s b {rs/(6.283185*fs)}            $ internal inductance, corner at fs
Cg b gnd {td/z}                      $ high-frequency capacitance of the cell
Rd b d {1/(6.283185*fd*0.2*td/z)}    $ dielectric relaxation at fd
Cd d gnd {0.2*td/z}                  $ 20% more capacitance at low frequency
.ends

* Three coupled lines, one cell
.subckt channel_cell l_a v_a r_a l_b v_b r_b gnd z=40 td=5p r0=0 rs=0 kl=0 kc=0 fs=3g fd=5g
Ll l_a l_m {z*td}                    $ loop inductance for z and td
Lv v_a v_m {z*td}
Lr r_a r_m {z*td}
Klv Ll Lv {kl}                       $ inductive coupling, larger than kc for FEXT
Kvr Lv Lr {kl}
Xl l_m l_b gnd channel_line z={z} td={td} r0={r0} rs={rs} fs={fs} fd={fd}
Xv v_m v_b gnd channel_line z={z} td={td} r0={r0} rs={rs} fs={fs} fd={fd}
Xr r_m r_b gnd channel_line z={z} td={td} r0={r0} rs={rs} fs={fs} fd={fd}
Clv l_b v_b {kc*td/z}                $ capacitive coupling
Cvr v_b r_b {kc*td/z}
.ends

* One line alone, one cell
.subckt channel_strip a b gnd z=40 td=5p r0=0 rs=0 fs=3g fd=5g
L1 a m {z*td}                        $ loop inductance for z and td
X1 m b gnd channel_line z={z} td={td} r0={r0} rs={rs} fs={fs} fd={fd}
.ends

* Package, two cells of three lines
.subckt channel_package l_a v_a r_a l_b v_b r_b gnd
X1 l_a v_a r_a l_m v_m r_m gnd channel_cell z={channel_package_z} td={channel_package_td}
+ r0={channel_package_r0} rs={channel_package_rs} kl={channel_package_kl} kc={channel_package_kc} fs=3g fd=5g
X2 l_m v_m r_m l_b v_b r_b gnd channel_cell z={channel_package_z} td={channel_package_td}
+ r0={channel_package_r0} rs={channel_package_rs} kl={channel_package_kl} kc={channel_package_kc} fs=15g fd=40g
.ends

* Board, two cells of three lines
.subckt channel_board l_a v_a r_a l_b v_b r_b gnd
X1 l_a v_a r_a l_m v_m r_m gnd channel_cell z={channel_board_z} td={channel_board_td}
+ r0={channel_board_r0} rs={channel_board_rs} kl={channel_board_kl} kc={channel_board_kc} fs=3g fd=5g
X2 l_m v_m r_m l_b v_b r_b gnd channel_cell z={channel_board_z} td={channel_board_td}
+ r0={channel_board_r0} rs={channel_board_rs} kl={channel_board_kl} kc={channel_board_kc} fs=15g fd=40g
.ends

* Package, two cells of one line
.subckt channel_package_wire a b gnd
X1 a m gnd channel_strip z={channel_package_z} td={channel_package_td}
+ r0={channel_package_r0} rs={channel_package_rs} fs=3g fd=5g
X2 m b gnd channel_strip z={channel_package_z} td={channel_package_td}
+ r0={channel_package_r0} rs={channel_package_rs} fs=15g fd=40g
.ends

* Board, two cells of one line
.subckt channel_board_wire a b gnd
X1 a m gnd channel_strip z={channel_board_z} td={channel_board_td}
+ r0={channel_board_r0} rs={channel_board_rs} fs=3g fd=5g
X2 m b gnd channel_strip z={channel_board_z} td={channel_board_td}
+ r0={channel_board_r0} rs={channel_board_rs} fs=15g fd=40g
.ends

* Three coupled lines without pads
.subckt channel_core l_in v_in r_in l_out v_out r_out gnd
Xpackage l_in v_in r_in l1 v1 r1 gnd channel_package
Xboard1 l1 v1 r1 l2 v2 r2 gnd channel_board
Xboard2 l2 v2 r2 l3 v3 r3 gnd channel_board
Xboard3 l3 v3 r3 l4 v4 r4 gnd channel_board
Xboard4 l4 v4 r4 l5 v5 r5 gnd channel_board
Xboard5 l5 v5 r5 l6 v6 r6 gnd channel_board
Xboard6 l6 v6 r6 l7 v7 r7 gnd channel_board
Xboard7 l7 v7 r7 l8 v8 r8 gnd channel_board
Xdram l8 v8 r8 l_out v_out r_out gnd channel_package
.ends

* Victim line alone without pads
.subckt channel_victim a b gnd
Xpackage a n1 gnd channel_package_wire
Xboard1 n1 n2 gnd channel_board_wire
Xboard2 n2 n3 gnd channel_board_wire
Xboard3 n3 n4 gnd channel_board_wire
Xboard4 n4 n5 gnd channel_board_wire
Xboard5 n5 n6 gnd channel_board_wire
Xboard6 n6 n7 gnd channel_board_wire
Xboard7 n7 n8 gnd channel_board_wire
Xdram n8 b gnd channel_package_wire
.ends

* Channel with pads
.subckt channel l_in v_in r_in l_out v_out r_out gnd
Xcore l_in v_in r_in l_out v_out r_out gnd channel_core
Cl_in l_in gnd {200e-15*cap_scale}   $ pad and ESD
Cv_in v_in gnd {200e-15*cap_scale}
Cr_in r_in gnd {200e-15*cap_scale}
Cl_out l_out gnd {200e-15*cap_scale}
Cv_out v_out gnd {200e-15*cap_scale}
Cr_out r_out gnd {200e-15*cap_scale}
.ends

* Clock pair on two copies of the victim line
.subckt wck_pair p_in n_in p_out n_out gnd
Xp p_in p_out gnd channel_victim
Xn n_in n_out gnd channel_victim
Cp_in p_in gnd {200e-15*cap_scale}   $ pad and ESD
Cn_in n_in gnd {200e-15*cap_scale}
Cp_out p_out gnd {200e-15*cap_scale}
Cn_out n_out gnd {200e-15*cap_scale}
.ends
