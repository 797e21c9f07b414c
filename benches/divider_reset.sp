* Divider reset released across a clock edge

* supply and the 8 GHz clock, as the lane's bench clocks drive the TX divider
vsupply vdd 0 {vdd}
vck ck_source 0 pulse(0 {vdd} 0 10p 10p 52.5p 125p)
vckb ckb_source 0 pulse({vdd} 0 0 10p 10p 52.5p 125p)
rck ck_source ck 100
rckb ckb_source ckb 100
cw_ck ck 0 {1e-15*cap_scale*wire_scale}
cw_ckb ckb 0 {1e-15*cap_scale*wire_scale}

* Reset through 200 ohm, its 10 ps ramp centred on the release instant. The control loop moves
* the release across the clock crossing at 255 ps.
vreset reset_unit 0 pulse(1 0 220p 10p 10p 5n 10n)
ereset reset_source 0 reset_unit 0 {vdd}
rreset reset_source reset 200
cw_reset reset 0 {1e-15*cap_scale*wire_scale}

* Divider into capacitors for the deserialiser's clock pins (two and three fin pairs, about 0.4 fF,
* rounded up). The deserialiser itself cost 70 CPU s a run at ss, and its pins do not reach back
* through the buffers to q4 and q4b.
xdivider ck ckb reset ck4 ck4b ck2 ck2b vdd 0 clock_divider
cl_ck4 ck4 0 {1e-15*cap_scale}
cl_ck4b ck4b 0 {1e-15*cap_scale}
cl_ck2 ck2 0 {1e-15*cap_scale}
cl_ck2b ck2b 0 {1e-15*cap_scale}

.option klu
.save v(vdd) v(ck) v(reset) v(xdivider.q4) v(xdivider.q4b) v(xdivider.resetb) v(ck4) v(ck4b) v(ck2)

.control
* Release from 30 ps before to 20 ps after the crossing in 2 ps steps, one run each
let offset = -30
while offset < 21
  let start = (250 + offset) * 1e-12
  alter @vreset[pulse] = [ 1 0 $&start 10p 10p 5n 10n ]
  tran 0.5p 0.9n 0 1p uic
  set tag = "$&offset"
  write divider_reset_{$tag}.raw
  setplot const
  let offset = offset + 2
end
.endc
.end
