* Clock path from a stopped WCK, idle and restart

.include channel/channel.sp

* Supply ramped from zero and the run started from zero volts, as in the delay-line bench
vsupply vdd 0 pwl(0 0 100p {vdd})

* Forwarded clock, push-pull through 40 ohm onto the WCK pair. Both lines stay low, as a stopped
* driver leaves them, until the restart at 1.5 ns.
vwck wck_unit 0 pulse(0 1 1.5n 20p 20p 42.5p 125p)
vwckb wckb_unit 0 pulse(0 1 1.5n 20p 20p 42.5p 125p)
vwckb_park wckb_park 0 pwl(0 0 1.5n 0 1.501n 1)
ewck wck_source 0 wck_unit 0 {vdd}
ewckb wckb_source 0 vol='(v(wckb_park) - v(wckb_unit)) * vdd'
rwck wck_source wck_near 40
rwckb wckb_source wckb_near 40
xwck wck_near wckb_near wck wckb 0 wck_pair

* rx_clock_enable from the logic, low in idle and raised with WCK
venable enable_unit 0 pwl(0 0 1.5n 0 1.51n 1)
eenable enable_source 0 enable_unit 0 {vdd}
renable enable_source enable 200
cw_enable enable 0 {1e-15*cap_scale*wire_scale}

* delay code 32
vcode_high code_high 0 {vdd}
vlow low 0 0

* clock path, as in the receiver
xclock_receiver wck wckb enable ckr ckrb vdd 0 clock_receiver
xdelay_line ckr ckrb low low low low low code_high ckd ckdb vdd 0 delay_line
xclock_buffer ckd ckdb cko ckob vdd 0 clock_buffer

* Slicers, dfe_select and deserialiser as capacitors of the whole clock pin load at tt (the delay
* sweep's pin charge run, divider included, so slightly high). Their 400 devices more than doubled
* the CPU of this run and do not reach back to the receiver's bias, which sets the restart.
cl_cko cko 0 {7.31e-15*cap_scale}
cl_ckob ckob 0 {5.15e-15*cap_scale}

* RX divider held in reset through idle and released 1 ns after the restart
vreset reset_unit 0 pwl(0 1 2.5n 1 2.51n 0)
ereset reset_source 0 reset_unit 0 {vdd}
rreset reset_source reset 200
cw_reset reset 0 {1e-15*cap_scale*wire_scale}
xdivider cko ckob reset ck4 ck4b ck2 ck2b vdd 0 clock_divider
cl_ck4 ck4 0 {1e-15*cap_scale}
cl_ck2 ck2 0 {1e-15*cap_scale}

* Start the receiver's self-biased inputs parked, as an idle of many times their 2.8 ns time
* constant (40 kohm) leaves them. From zero volts they would still be settling at the restart, and
* the operating point of this deck fails at ff.
.ic v(xclock_receiver.a_p)=0 v(xclock_receiver.b_p)=0 v(xclock_receiver.a_n)={vdd} v(xclock_receiver.b_n)={vdd}

.option klu
.save v(vdd) i(vsupply) v(wck) v(wckb) v(xclock_receiver.tap) v(enable) v(ckr) v(ckrb) v(cko) v(ckob)
+ v(ck2) v(ck4) @r.xclock_receiver.rt_p[i] @r.xclock_receiver.rt_n[i]
+ v(xclock_receiver.a_p) v(xclock_receiver.a_n) v(xclock_receiver.b_p)

.control
tran 2p 7n 0 2p uic
write clock_start.raw
shell python3 $ROOT/benches/clock_start_post.py cpu
.endc
.end
