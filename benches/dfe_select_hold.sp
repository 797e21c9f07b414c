* dfe_select hold with skewed clocks

* supply, and cko through 100 ohm with 10 ps edges as the slicer benches drive clocks
vsupply vdd 0 {vdd}
vck ck_source 0 pulse(0 {vdd} 0 10p 10p 52.5p 125p)
rck ck_source ck 100
cw_ck ck 0 {1e-15*cap_scale*wire_scale}

* ckob with no skew, 5 ps late and 5 ps early against the complement of cko
vckb_zero ckb_zero_source 0 pulse({vdd} 0 0 10p 10p 52.5p 125p)
rckb_zero ckb_zero_source ckb_zero 100
cw_ckb_zero ckb_zero 0 {1e-15*cap_scale*wire_scale}
vckb_late ckb_late_source 0 pulse({vdd} 0 5p 10p 10p 52.5p 125p)
rckb_late ckb_late_source ckb_late 100
cw_ckb_late ckb_late 0 {1e-15*cap_scale*wire_scale}
vckb_early ckb_early_source 0 pulse({vdd} 0 120p 10p 10p 52.5p 125p)
rckb_early ckb_early_source ckb_early 100
cw_ckb_early ckb_early 0 {1e-15*cap_scale*wire_scale}

* Slicer decisions through 200 ohm with 15 ps edges, each set 25 ps after its slicer's clock edge,
* so every new decision waits at a mux input and passes the moment its latch opens. Case even: the even
* slicers toggle each cycle and the odd ones differ, so each even decision turns the odd mux
* just as the odd latch closes. Case odd is the mirror image.
vlow low 0 0
vhigh high 0 {vdd}
vtoggle_e toggle_e_source 0 pulse(0 {vdd} 17.5p 15p 15p 110p 250p)
vtoggle_eb toggle_eb_source 0 pulse({vdd} 0 17.5p 15p 15p 110p 250p)
vtoggle_o toggle_o_source 0 pulse(0 {vdd} 85p 15p 15p 110p 250p)
vtoggle_ob toggle_ob_source 0 pulse({vdd} 0 85p 15p 15p 110p 250p)
rtoggle_e toggle_e_source toggle_e 200
cw_toggle_e toggle_e 0 {1e-15*cap_scale*wire_scale}
rtoggle_eb toggle_eb_source toggle_eb 200
cw_toggle_eb toggle_eb 0 {1e-15*cap_scale*wire_scale}
rtoggle_o toggle_o_source toggle_o 200
cw_toggle_o toggle_o 0 {1e-15*cap_scale*wire_scale}
rtoggle_ob toggle_ob_source toggle_ob 200
cw_toggle_ob toggle_ob 0 {1e-15*cap_scale*wire_scale}

* one dfe_select for each case and skew, into the deserialiser's input load
xeven_zero toggle_e toggle_eb toggle_e toggle_eb high low low high ck ckb_zero low low even_zero_even even_zero_odd vdd 0 dfe_select
cl_even_zero_even even_zero_even 0 {0.5e-15*cap_scale}
cl_even_zero_odd even_zero_odd 0 {0.5e-15*cap_scale}
xeven_late toggle_e toggle_eb toggle_e toggle_eb high low low high ck ckb_late low low even_late_even even_late_odd vdd 0 dfe_select
cl_even_late_even even_late_even 0 {0.5e-15*cap_scale}
cl_even_late_odd even_late_odd 0 {0.5e-15*cap_scale}
xeven_early toggle_e toggle_eb toggle_e toggle_eb high low low high ck ckb_early low low even_early_even even_early_odd vdd 0 dfe_select
cl_even_early_even even_early_even 0 {0.5e-15*cap_scale}
cl_even_early_odd even_early_odd 0 {0.5e-15*cap_scale}
xodd_zero high low low high toggle_o toggle_ob toggle_o toggle_ob ck ckb_zero low low odd_zero_even odd_zero_odd vdd 0 dfe_select
cl_odd_zero_even odd_zero_even 0 {0.5e-15*cap_scale}
cl_odd_zero_odd odd_zero_odd 0 {0.5e-15*cap_scale}
xodd_late high low low high toggle_o toggle_ob toggle_o toggle_ob ck ckb_late low low odd_late_even odd_late_odd vdd 0 dfe_select
cl_odd_late_even odd_late_even 0 {0.5e-15*cap_scale}
cl_odd_late_odd odd_late_odd 0 {0.5e-15*cap_scale}
xodd_early high low low high toggle_o toggle_ob toggle_o toggle_ob ck ckb_early low low odd_early_even odd_early_odd vdd 0 dfe_select
cl_odd_early_even odd_early_even 0 {0.5e-15*cap_scale}
cl_odd_early_odd odd_early_odd 0 {0.5e-15*cap_scale}

.option klu
.save v(vdd) v(ck) v(ckb_zero) v(ckb_late) v(ckb_early) v(xeven_zero.mux_e) v(xeven_zero.mux_o) v(xeven_zero.lat_e) v(xeven_zero.lat_o) v(even_zero_even) v(even_zero_odd) v(xeven_late.mux_e)
+ v(xeven_late.mux_o) v(xeven_late.lat_e) v(xeven_late.lat_o) v(even_late_even) v(even_late_odd) v(xeven_early.mux_e) v(xeven_early.mux_o) v(xeven_early.lat_e)
+ v(xeven_early.lat_o) v(even_early_even) v(even_early_odd) v(xodd_zero.mux_e) v(xodd_zero.mux_o) v(xodd_zero.lat_e) v(xodd_zero.lat_o) v(odd_zero_even)
+ v(odd_zero_odd) v(xodd_late.mux_e) v(xodd_late.mux_o) v(xodd_late.lat_e) v(xodd_late.lat_o) v(odd_late_even) v(odd_late_odd) v(xodd_early.mux_e)
+ v(xodd_early.mux_o) v(xodd_early.lat_e) v(xodd_early.lat_o) v(odd_early_even) v(odd_early_odd)

.control
tran 0.5p 1.6n 0 1p uic
write dfe_select_hold.raw
.endc
.end
