* Two-device slicer stand-in for the mismatch tests
.subckt slicer in thr q vdd vss dv_ina=0 dv_tail=0
Nina q in tail vss nmos_lvt l=20n nfin=4 delvtrand={dv_ina}
Ntail tail thr vss vss nmos_lvt l=20n nfin=16 delvtrand={dv_tail}
.ends slicer
