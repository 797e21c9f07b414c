* Delay line over 64 codes, WCK to the slicer clocks

.param window=375p
.param first_change=3010p

.include channel/channel.sp

* Supply ramped from zero, and the run started from zero volts, because the operating point of
* the clock path with its latches and divider does not solve at every corner.
vsupply vdd 0 pwl(0 0 100p {vdd})

* forwarded clock as the lane drives it, push-pull through 40 ohm onto the WCK pair
vwck wck_source 0 pulse(0 {vdd} 0 20p 20p 42.5p 125p)
vwckb wckb_source 0 pulse({vdd} 0 0 20p 20p 42.5p 125p)
rwck wck_source wck_near 40
rwckb wckb_source wckb_near 40
xwck wck_near wckb_near wck wckb 0 wck_pair

* Count the delay code up once a window, bit k toggling every 2^k windows. Code n holds from
* first_change + (n-1)*window, and code 0 from the start, which gives the receiver's self-bias
* 3 ns to settle. Each change falls 60 to 80 ps before a falling edge reaches the line, so that
* edge and the rising edge after it cross every coded stage at the new code.
vd0 d0 0 pulse(0 {vdd} {first_change} 5p 5p {window-5p} {2*window})
vd1 d1 0 pulse(0 {vdd} {first_change+window} 5p 5p {2*window-5p} {4*window})
vd2 d2 0 pulse(0 {vdd} {first_change+3*window} 5p 5p {4*window-5p} {8*window})
vd3 d3 0 pulse(0 {vdd} {first_change+7*window} 5p 5p {8*window-5p} {16*window})
vd4 d4 0 pulse(0 {vdd} {first_change+15*window} 5p 5p {16*window-5p} {32*window})
vd5 d5 0 pulse(0 {vdd} {first_change+31*window} 5p 5p {32*window-5p} {64*window})
cw_d0 d0 0 {1e-15*cap_scale*wire_scale}
cw_d1 d1 0 {1e-15*cap_scale*wire_scale}
cw_d2 d2 0 {1e-15*cap_scale*wire_scale}
cw_d3 d3 0 {1e-15*cap_scale*wire_scale}
cw_d4 d4 0 {1e-15*cap_scale*wire_scale}
cw_d5 d5 0 {1e-15*cap_scale*wire_scale}

* clock path, as in the receiver
xclock_receiver wck wckb vdd ckr ckrb vdd 0 clock_receiver
xdelay_line ckr ckrb d0 d1 d2 d3 d4 d5 ckd ckdb vdd 0 delay_line
xclock_buffer ckd ckdb cko ckob vdd 0 clock_buffer

* Static data and thresholds for the slicers, whose clock load barely depends on them. rx_in is
* fed through a resistor of the size of R_s.
vdata data 0 {0.75*vdd}
rdata data rx_in {150*res_scale}
cw_rx_in rx_in 0 {1e-15*cap_scale*wire_scale}
vthr_hi thr_hi 0 {vdd*101/128}
vthr_lo thr_lo 0 {vdd*91/128}
vthr_err thr_err 0 {vdd*116/128}
vlow low 0 0

* Divider reset released at 0.5 ns, as the lane releases it
vreset reset_source 0 pwl(0 {vdd} 500p {vdd} 510p 0)
rreset reset_source reset 200
cw_reset reset 0 {1e-15*cap_scale*wire_scale}

* clock load: five slicers, dfe_select, deserialiser and the RX divider
xehi rx_in thr_hi cko low low low low low low low eh ehb vdd 0 slicer
xelo rx_in thr_lo cko low low low low low low low el elb vdd 0 slicer
xohi rx_in thr_hi ckob low low low low low low low oh ohb vdd 0 slicer
xolo rx_in thr_lo ckob low low low low low low low ol olb vdd 0 slicer
xerr rx_in thr_err cko low low low low low low low err errb vdd 0 slicer
xdfe_select eh ehb el elb oh ohb ol olb cko ckob low low even odd vdd 0 dfe_select
xdeserialiser even odd err cko ck4 ck2 q0 q1 q2 q3 q4 q5 q6 q7 e0 e1 e2 e3 vdd 0 deserialiser
xdivider cko ckob reset ck4 ck4b ck2 ck2b vdd 0 clock_divider

.option klu
.save v(vdd) v(wck_source) v(xwck.xp.n4) v(wck) v(ckr) v(ckrb) v(xdelay_line.s3a) v(xdelay_line.s7a)
+ v(ckd) v(ckdb) v(cko) v(ckob) v(ck2) v(d0) v(d5) v(xdelay_line.dn5)

.control
* Steps of 2 ps shift every crossing by the same 0.7 ps against 1 ps steps, at half the CPU;
* 4 ps steps moved single steps by up to 0.4 ps
tran 1p 26.75n 0 2p uic
write delay_line.raw

* crossing levels, and the code schedule of the .param lines, which control lines cannot read.
* The WCK lines swing about their centre tap at VDD/2.
let half = vecmax(v(vdd)) / 2
let pad_middle = half
let period = 125p
let window = 375p
let first_change = 3010p

* Time the WCK source to the receiver output on a late edge, when the receiver's self-bias has
* long settled. Each hop is shorter than a period, so each crossing is the next one after the
* last; the channel is split at its middle because the whole line is nearly a period long.
let source_edge = 211 * period
meas tran hop_middle when v(xwck.xp.n4)=pad_middle rise=1 td=source_edge
meas tran hop_far when v(wck)=pad_middle rise=1 td=hop_middle
meas tran hop_receiver when v(ckr)=half rise=1 td=hop_far
let source_to_receiver = hop_receiver - source_edge
let value = source_to_receiver * 1e12
echo "wck_to_receiver_ps = $&value"

* Time each code from the receiver output, through the line in three hops, to cko and ckob
let delay = vector(64)
let duty = vector(64)
let skew = vector(64)
let code = 0
while code < 64
  let change = first_change + (code - 1) * window
  meas tran fall_receiver when v(ckr)=half fall=1 td=change+40p
  meas tran fall_3 when v(xdelay_line.s3a)=half fall=1 td=fall_receiver
  meas tran fall_7 when v(xdelay_line.s7a)=half fall=1 td=fall_3
  meas tran fall_line when v(ckd)=half fall=1 td=fall_7
  meas tran fall_cko when v(cko)=half fall=1 td=fall_line
  meas tran rise_receiver when v(ckr)=half rise=1 td=fall_receiver
  meas tran rise_3 when v(xdelay_line.s3a)=half rise=1 td=rise_receiver
  meas tran rise_7 when v(xdelay_line.s7a)=half rise=1 td=rise_3
  meas tran rise_line when v(ckd)=half rise=1 td=rise_7
  meas tran rise_cko when v(cko)=half rise=1 td=rise_line
  meas tran fall_ckob when v(ckob)=half fall=1 td=rise_cko-30p
  let delay[code] = source_to_receiver + rise_cko - rise_receiver
  let duty[code] = 1 - (rise_cko - fall_cko) / period
  let skew[code] = rise_cko - fall_ckob
  let value = delay[code] * 1e12
  set tag = "$&code"
  echo "delay_code_{$tag}_ps = $&value"
  let code = code + 1
end

* steps, including the carry from 31 to 32
let step = delay[1,63] - delay[0,62]
let value = vecmax(step) * 1e12
echo "step_max_ps = $&value"
let value = vecmin(step) * 1e12
echo "step_min_ps = $&value"
let value = (delay[63] - delay[0]) * 1e12
echo "range_ps = $&value"
let value = (delay[32] - delay[31]) * 1e12
echo "step_carry_ps = $&value"
let value = vecmin(duty) * 100
echo "cko_duty_min_pct = $&value"
let value = vecmax(duty) * 100
echo "cko_duty_max_pct = $&value"
let value = vecmax(abs(skew)) * 1e12
echo "cko_ckob_skew_max_ps = $&value"

* Read ngspice's own CPU time, user and system, from the kernel's scheduler statistics in ns.
* A time that cannot be read stops the run with an error instead of printing 0.
let cpu_seconds = 0
set schedule = ( `cat /proc/$$/schedstat` )
let cpu_seconds = $schedule[1] * 1e-9
if cpu_seconds <= 0
  echo "error: no CPU time could be read for this run"
  quit 1
end
echo "cpu_seconds = $&cpu_seconds"
.endc
.end
