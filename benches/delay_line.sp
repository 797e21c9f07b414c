* Delay line over 64 codes, WCK to the slicer clocks

.param window=250p first_change=2663p
.param long_window=375p second_change=10488p switch=10280p hold=22313p
.param lead4=15p lead5=30p

.include channel/channel.sp

* Supply ramped from zero, and the run started from zero volts, because the operating point of
* the clock path with its latches and divider does not solve at every corner.
vsupply vdd 0 pwl(0 0 100p {vdd})

* Trapezoid of 50% duty cycle, low until delay, then rising over edge at the start of each period.
* The bench sources are B sources of time, so ngspice places no breakpoint at their corners.
.func square(t, delay, period, edge) {max(0, min(1, min((max(t - delay, 0) - period*floor(max(t - delay, 0)/period))/edge,
+ (period/2 + edge - (max(t - delay, 0) - period*floor(max(t - delay, 0)/period)))/edge)))}

* forwarded clock as the lane drives it, push-pull through 40 ohm onto the WCK pair
bwck wck_source 0 v={vdd}*square(time, 0, 125p, 20p)
bwckb wckb_source 0 v={vdd}*(1 - square(time, 0, 125p, 20p))
rwck wck_source wck_near 40
rwckb wckb_source wckb_near 40
xwck wck_near wckb_near wck wckb 0 wck_pair

* Count the delay code up, bit k toggling every 2^k windows. Codes 1 to 31 each hold for a window
* of two WCK periods from first_change + (n-1)*window, and codes 32 to 63, whose edges need longer
* in the line at ss, for three periods from second_change + (n-32)*long_window. Code 0 holds from
* the start, which gives the receiver's self-bias 2.5 ns to settle, and code 63 from hold to the
* end. Each code is timed on a rising edge whose falling edge before it also crossed the line at
* that code, and no bit may move while either edge is in its stages, so bits 4 and 5 move early
* for their slow code inverters. Both counts read code 31 at switch.
bd0 d0 0 v={vdd}*(time < {switch} ? square(time, {first_change}, {2*window}, 5p)
+ : square(min(time, {hold}), {second_change-31*long_window}, {2*long_window}, 5p))
bd1 d1 0 v={vdd}*(time < {switch} ? square(time, {first_change+window}, {4*window}, 5p)
+ : square(min(time, {hold}), {second_change-30*long_window}, {4*long_window}, 5p))
bd2 d2 0 v={vdd}*(time < {switch} ? square(time, {first_change+3*window}, {8*window}, 5p)
+ : square(min(time, {hold}), {second_change-28*long_window}, {8*long_window}, 5p))
bd3 d3 0 v={vdd}*(time < {switch} ? square(time, {first_change+7*window}, {16*window}, 5p)
+ : square(min(time, {hold}), {second_change-24*long_window}, {16*long_window}, 5p))
bd4 d4 0 v={vdd}*(time < {switch} ? square(time, {first_change+15*window-lead4}, {32*window}, 5p)
+ : square(min(time, {hold}), {second_change-16*long_window-lead4}, {32*long_window}, 5p))
bd5 d5 0 v={vdd}*square(time, {second_change-lead5}, 1u, 5p)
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

* clock load: five slicers, the dummy error slicer on ckob, dfe_select, the deserialiser's clock
* pins and the RX divider
xehi rx_in thr_hi cko low low low low low low low eh ehb vdd 0 slicer
xelo rx_in thr_lo cko low low low low low low low el elb vdd 0 slicer
xohi rx_in thr_hi ckob low low low low low low low oh ohb vdd 0 slicer
xolo rx_in thr_lo ckob low low low low low low low ol olb vdd 0 slicer
xerr rx_in thr_err cko low low low low low low low err errb vdd 0 slicer
xdummy rx_in thr_err ckob low low low low low low low dm dmb vdd 0 slicer
xdfe_select eh ehb el elb oh ohb ol olb cko ckob low low even odd vdd 0 dfe_select
xdivider cko ckob reset ck4 ck4b ck2 ck2b vdd 0 clock_divider

* The deserialiser's ck8, ck4 and ck2 pins each drive one inverter and the inverter after it, and
* its latches hang behind those. The two stages of each pin are copied here from the deserialiser
* netlist with their wire loads. The whole cell is 586 devices that only hold static data in this
* bench, and at codes 0 to 7 at tt it moved no delay by more than 0.001 ps.
Nc8a ck8n cko 0 0 nmos_lvt l=20n nfin=2 $ deserialiser ck8 pin
Npc8a ck8n cko vdd vdd pmos_lvt l=20n nfin=2 $ deserialiser ck8 pin
Nc8b ck8d ck8n 0 0 nmos_lvt l=20n nfin=3 $ deserialiser ck8 second stage
Npc8b ck8d ck8n vdd vdd pmos_lvt l=20n nfin=3 $ deserialiser ck8 second stage
Nc4a ck4n ck4 0 0 nmos_lvt l=20n nfin=2 $ deserialiser ck4 pin
Npc4a ck4n ck4 vdd vdd pmos_lvt l=20n nfin=2 $ deserialiser ck4 pin
Nc4b ck4d ck4n 0 0 nmos_lvt l=20n nfin=5 $ deserialiser ck4 second stage
Npc4b ck4d ck4n vdd vdd pmos_lvt l=20n nfin=5 $ deserialiser ck4 second stage
Nc2a ck2n ck2 0 0 nmos_lvt l=20n nfin=3 $ deserialiser ck2 pin
Npc2a ck2n ck2 vdd vdd pmos_lvt l=20n nfin=3 $ deserialiser ck2 pin
Nc2b ck2d ck2n 0 0 nmos_lvt l=20n nfin=8 $ deserialiser ck2 second stage
Npc2b ck2d ck2n vdd vdd pmos_lvt l=20n nfin=8 $ deserialiser ck2 second stage
cw_ck8d ck8d 0 {1e-15*cap_scale*wire_scale}
cw_ck4d ck4d 0 {1e-15*cap_scale*wire_scale}
cw_ck2d ck2d 0 {1e-15*cap_scale*wire_scale}

.option klu
.save v(vdd) v(wck_source) v(xwck.xp.n4) v(wck) v(ckr) v(ckrb) v(xdelay_line.s3a) v(xdelay_line.s7a)
+ v(ckd) v(ckdb) v(cko) v(ckob) v(ck2) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
+ v(xdelay_line.dn0) v(xdelay_line.dn1) v(xdelay_line.dn2) v(xdelay_line.dn3) v(xdelay_line.dn4)
+ v(xdelay_line.dn5)

.control
* Steps of 2.5 ps take a fifth fewer time points than 2 ps steps. Against 2 ps they moved single
* delay steps by 0.04 to 0.12 ps rms (0.3 ps at most, at ff), the range by up to 0.5 ps and the
* skew by up to 0.07 ps.
tran 1p 22.6n 0 2.5p uic
write delay_line.raw

* crossing levels, and the code schedule of the .param lines, which control lines cannot read.
* The WCK lines swing about their centre tap at VDD/2.
let supply = vecmax(v(vdd))
let half = supply / 2
let pad_middle = half
let period = 125p
let window = 250p
let first_change = 2663p
let long_window = 375p
let second_change = 10488p
let lead = vector(6) * 0
let lead[4] = 15p
let lead[5] = 30p

* Time the WCK source to the receiver output on a late edge, when the receiver's self-bias has
* long settled. Each hop is shorter than a period, so each crossing is the next one after the
* last; the channel is split at its middle because the whole line is nearly a period long.
let source_edge = 178 * period
meas tran hop_middle when v(xwck.xp.n4)=pad_middle rise=1 td=source_edge
meas tran hop_far when v(wck)=pad_middle rise=1 td=hop_middle
meas tran hop_receiver when v(ckr)=half rise=1 td=hop_far
let source_to_receiver = hop_receiver - source_edge
let value = source_to_receiver * 1e12
echo "wck_to_receiver_ps = $&value"

* Each code is timed on the rising edge that reaches the receiver output 105 to 117 ps after its
* change (codes 0 to 31) or 155 to 167 ps after it (codes 32 to 63), and on the falling edge before
* it. Each edge goes from the receiver output through the line in three hops to cko and ckob.
let delay = vector(64)
let duty = vector(64)
let spacing = vector(64)
let skew = vector(64)
let entry = vector(64)
let clear = vector(64)
let code = 0
while code < 64
  if code < 32
    let change = first_change + (code - 1) * window
    let next_change = change + window
    let offset = 50p
  else
    let change = second_change + (code - 32) * long_window
    let next_change = change + long_window
    let offset = 95p
  end
  if code = 31
    let next_change = second_change
  end
  meas tran rise_receiver when v(ckr)=half rise=1 td=change+offset
  meas tran fall_receiver when v(ckr)=half fall=1 td=rise_receiver-100p
  meas tran fall_3 when v(xdelay_line.s3a)=half fall=1 td=fall_receiver
  meas tran fall_7 when v(xdelay_line.s7a)=half fall=1 td=fall_3
  meas tran fall_line when v(ckd)=half fall=1 td=fall_7
  meas tran fall_cko when v(cko)=half fall=1 td=fall_line
  meas tran rise_ckob when v(ckob)=half rise=1 td=fall_cko-30p
  meas tran rise_3 when v(xdelay_line.s3a)=half rise=1 td=rise_receiver
  meas tran rise_7 when v(xdelay_line.s7a)=half rise=1 td=rise_3
  meas tran rise_line when v(ckd)=half rise=1 td=rise_7
  meas tran rise_cko when v(cko)=half rise=1 td=rise_line
  meas tran fall_ckob when v(ckob)=half fall=1 td=rise_cko-30p
  let delay[code] = source_to_receiver + rise_cko - rise_receiver
  let duty[code] = 1 - (rise_cko - fall_cko) / period
  let spacing[code] = rise_cko - rise_ckob
  let skew[code] = rise_cko - fall_ckob
  let entry[code] = fall_receiver - change
  let value = delay[code] * 1e12
  set tag = "$&code"
  echo "delay_code_{$tag}_ps = $&value"

  * Check that both edges met the whole code: every code inverter settled when the falling edge
  * entered the line, and bits 2 to 5, which load the later stages, still held when the rising edge
  * left it
  let clear[code] = 1
  let bit = 0
  while bit < 6
    let level = floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1))
    meas tran complement find v(xdelay_line.dn$&bit) at=fall_receiver
    let wrong = abs(complement / supply - 1 + level)
    if bit > 1
      meas tran leaving find v(d$&bit) at=rise_line
      meas tran leaving_complement find v(xdelay_line.dn$&bit) at=rise_line
      if abs(leaving / supply - level) > wrong
        let wrong = abs(leaving / supply - level)
      end
      if abs(leaving_complement / supply - 1 + level) > wrong
        let wrong = abs(leaving_complement / supply - 1 + level)
      end

      * time left between the rising edge leaving the line and this bit's next move
      let next_level = floor((code + 1) / 2^bit) - 2 * floor((code + 1) / 2^(bit + 1))
      if code < 63
        if next_level <> level
          if next_change - lead[bit] - rise_line < clear[code]
            let clear[code] = next_change - lead[bit] - rise_line
          end
        end
      end
    end
    if wrong > 0.05
      echo "error: code $&code: bit $&bit was moving while a timed edge crossed the line"
      quit 1
    end
    let bit = bit + 1
  end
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
let value = vecmax(abs(skew)) * 1e12
echo "cko_ckob_skew_max_ps = $&value"
let value = vecmin(duty) * 100
echo "cko_duty_min_pct = $&value"
let value = vecmax(duty) * 100
echo "cko_duty_max_pct = $&value"
let value = vecmin(spacing) * 1e12
echo "even_odd_spacing_min_ps = $&value"
let value = vecmax(spacing) * 1e12
echo "even_odd_spacing_max_ps = $&value"
let value = vecmin(entry) * 1e12
echo "edge_after_change_min_ps = $&value"
let value = vecmin(clear) * 1e12
echo "line_clear_min_ps = $&value"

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
