* Reference DAC testbench

.param kick_code = 29
.param slot = 6n
.param clock_on = 1
.param lo = {0.62*vdd} hi = {0.92*vdd}

* supplies, ramped because the run starts from zero volts
Vdd vdd 0 PWL(0 0 100p {vdd})
Vss vss 0 0

* code sweep from 2 ns, one code a slot, from flops through 200 ohm
* Each bit is a pulse train of its binary weight, so the code counts up.
Vs0 s0_src 0 PULSE(0 {vdd} {2n+slot} 15p 15p {slot-15p} {2*slot} 32)
Vs1 s1_src 0 PULSE(0 {vdd} {2n+2*slot} 15p 15p {2*slot-15p} {4*slot} 16)
Vs2 s2_src 0 PULSE(0 {vdd} {2n+4*slot} 15p 15p {4*slot-15p} {8*slot} 8)
Vs3 s3_src 0 PULSE(0 {vdd} {2n+8*slot} 15p 15p {8*slot-15p} {16*slot} 4)
Vs4 s4_src 0 PULSE(0 {vdd} {2n+16*slot} 15p 15p {16*slot-15p} {32*slot} 2)
Vs5 s5_src 0 PULSE(0 {vdd} {2n+32*slot} 15p 15p {32*slot-15p} {64*slot} 1)
Rs0 s0_src s0 200
Rs1 s1_src s1 200
Rs2 s2_src s2 200
Rs3 s3_src s3 200
Rs4 s4_src s4 200
Rs5 s5_src s5 200
Xsweep s0 s1 s2 s3 s4 s5 sweep vdd vss ref_dac

* kickback and steps: kick_code (thr_lo in the typical lane) to 10.5 ns, then 0, 63 at 20.5 ns
* and 0 at 30.5 ns
.param kb0 = {floor(kick_code/1)-2*floor(kick_code/2)}
.param kb1 = {floor(kick_code/2)-2*floor(kick_code/4)}
.param kb2 = {floor(kick_code/4)-2*floor(kick_code/8)}
.param kb3 = {floor(kick_code/8)-2*floor(kick_code/16)}
.param kb4 = {floor(kick_code/16)-2*floor(kick_code/32)}
.param kb5 = {floor(kick_code/32)-2*floor(kick_code/64)}
Vk0 k0_src 0 PWL(0 {vdd*kb0} 10.5n {vdd*kb0} 10.515n 0 20.5n 0 20.515n {vdd} 30.5n {vdd} 30.515n 0)
Vk1 k1_src 0 PWL(0 {vdd*kb1} 10.5n {vdd*kb1} 10.515n 0 20.5n 0 20.515n {vdd} 30.5n {vdd} 30.515n 0)
Vk2 k2_src 0 PWL(0 {vdd*kb2} 10.5n {vdd*kb2} 10.515n 0 20.5n 0 20.515n {vdd} 30.5n {vdd} 30.515n 0)
Vk3 k3_src 0 PWL(0 {vdd*kb3} 10.5n {vdd*kb3} 10.515n 0 20.5n 0 20.515n {vdd} 30.5n {vdd} 30.515n 0)
Vk4 k4_src 0 PWL(0 {vdd*kb4} 10.5n {vdd*kb4} 10.515n 0 20.5n 0 20.515n {vdd} 30.5n {vdd} 30.515n 0)
Vk5 k5_src 0 PWL(0 {vdd*kb5} 10.5n {vdd*kb5} 10.515n 0 20.5n 0 20.515n {vdd} 30.5n {vdd} 30.515n 0)
Rk0 k0_src k0 200
Rk1 k1_src k1 200
Rk2 k2_src k2 200
Rk3 k3_src k3 200
Rk4 k4_src k4 200
Rk5 k5_src k5 200
Xkick k0 k1 k2 k3 k4 k5 thr vdd vss ref_dac
Xalone k0 k1 k2 k3 k4 k5 alone vdd vss ref_dac

* slicer clocks, 80 cycles at 8 GHz from 0.5 ns through 100 ohm, or stopped
Vck cko_src 0 PULSE(0 {vdd*clock_on} 0.5n 10p 10p 52.5p 125p 80)
Vckb ckob_src 0 PULSE({vdd} {vdd*(1-clock_on)} 0.5n 10p 10p 52.5p 125p 80)
Rck cko_src cko 100
Rckb ckob_src ckob 100

* PRBS7 data through a 40 ohm pad and the series resistor, clock edges at the bit centres
Rdata data_src pad 40
Rs pad rx_in {150*res_scale}

* slicers, even on cko and odd on ckob, trim and cal at 0
Xeven rx_in thr cko vss vss vss vss vss vss vss qe qeb vdd vss slicer
Xodd rx_in thr ckob vss vss vss vss vss vss vss qo qob vdd vss slicer

* next-stage gates on the decisions
Cqe qe vss {0.3e-15*cap_scale}
Cqeb qeb vss {0.3e-15*cap_scale}
Cqo qo vss {0.3e-15*cap_scale}
Cqob qob vss {0.3e-15*cap_scale}

* wire loads
Cw_s0 s0 vss {1e-15*cap_scale*wire_scale}
Cw_s1 s1 vss {1e-15*cap_scale*wire_scale}
Cw_s2 s2 vss {1e-15*cap_scale*wire_scale}
Cw_s3 s3 vss {1e-15*cap_scale*wire_scale}
Cw_s4 s4 vss {1e-15*cap_scale*wire_scale}
Cw_s5 s5 vss {1e-15*cap_scale*wire_scale}
Cw_k0 k0 vss {1e-15*cap_scale*wire_scale}
Cw_k1 k1 vss {1e-15*cap_scale*wire_scale}
Cw_k2 k2 vss {1e-15*cap_scale*wire_scale}
Cw_k3 k3 vss {1e-15*cap_scale*wire_scale}
Cw_k4 k4 vss {1e-15*cap_scale*wire_scale}
Cw_k5 k5 vss {1e-15*cap_scale*wire_scale}
Cw_thr thr vss {1e-15*cap_scale*wire_scale}
Cw_alone alone vss {1e-15*cap_scale*wire_scale}
Cw_sweep sweep vss {1e-15*cap_scale*wire_scale}
Cw_cko cko vss {3e-15*cap_scale*wire_scale}
Cw_ckob ckob vss {3e-15*cap_scale*wire_scale}
Cw_pad pad vss {1e-15*cap_scale*wire_scale}
Cw_rx_in rx_in vss {1e-15*cap_scale*wire_scale}

* A 1 Gohm shunt on every node, as in the lane: with 0.1 fF on every node instead, the sweep
* stalled on the time step 0.47 ns after its start at tt and ff, and with neither at ff
.option rshunt=1e9

* DAC outputs start at their levels, the rest at zero
.ic v(sweep)={vdd/2} v(thr)={vdd*(64+kick_code)/128} v(alone)={vdd*(64+kick_code)/128}

.control
* kickback with the clocks running, 2 ps steps as in the lane
tran 1p 10.5n 0 2p uic
write ref_dac_kick.raw v(vdd) v(thr) v(alone) v(cko) v(ckob) v(rx_in) v(qe) v(qo) v(k0) v(k1) v(k2) v(k3) v(k4) v(k5)

* steps and the code sweep with the clocks stopped
alterparam clock_on = 0
reset
tran 100p 388n 0 100p uic
write ref_dac_sweep.raw v(vdd) v(sweep) v(thr) v(alone) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(k0) v(k1) v(k2) v(k3) v(k4) v(k5)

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

* PRBS7 from seed 0x7F, first bit at 531.25 ps
Vdata data_src 0 PWL(0 {lo} 906.25p {lo} 921.25p {hi} 968.75p {hi} 983.75p {lo} 1281.25p {lo}
+ 1296.25p {hi} 1406.25p {hi} 1421.25p {lo} 1656.25p {lo} 1671.25p {hi} 1718.75p {hi} 1733.75p
+ {lo} 1781.25p {lo} 1796.25p {hi} 1843.75p {hi} 1858.75p {lo} 2031.25p {lo} 2046.25p {hi}
+ 2281.25p {hi} 2296.25p {lo} 2406.25p {lo} 2421.25p {hi} 2468.75p {hi} 2483.75p {lo} 2656.25p
+ {lo} 2671.25p {hi} 2718.75p {hi} 2733.75p {lo} 2781.25p {lo} 2796.25p {hi} 2906.25p {hi}
+ 2921.25p {lo} 3031.25p {lo} 3046.25p {hi} 3218.75p {hi} 3233.75p {lo} 3281.25p {lo} 3296.25p
+ {hi} 3343.75p {hi} 3358.75p {lo} 3406.25p {lo} 3421.25p {hi} 3468.75p {hi} 3483.75p {lo}
+ 3593.75p {lo} 3608.75p {hi} 3906.25p {hi} 3921.25p {lo} 3968.75p {lo} 3983.75p {hi} 4031.25p
+ {hi} 4046.25p {lo} 4281.25p {lo} 4296.25p {hi} 4468.75p {hi} 4483.75p {lo} 4656.25p {lo}
+ 4671.25p {hi} 4718.75p {hi} 4733.75p {lo} 4843.75p {lo} 4858.75p {hi} 4906.25p {hi} 4921.25p
+ {lo} 5031.25p {lo} 5046.25p {hi} 5156.25p {hi} 5171.25p {lo} 5218.75p {lo} 5233.75p {hi}
+ 5343.75p {hi} 5358.75p {lo} 5406.25p {lo} 5421.25p {hi} 5468.75p {hi} 5483.75p {lo} 5531.25p
+ {lo} 5546.25p {hi} 5656.25p {hi} 5671.25p {lo} 5718.75p {lo} 5733.75p {hi} 5968.75p {hi}
+ 5983.75p {lo} 6031.25p {lo} 6046.25p {hi} 6156.25p {hi} 6171.25p {lo} 6343.75p {lo} 6358.75p
+ {hi} 6468.75p {hi} 6483.75p {lo} 6531.25p {lo} 6546.25p {hi} 6593.75p {hi} 6608.75p {lo}
+ 6718.75p {lo} 6733.75p {hi} 6781.25p {hi} 6796.25p {lo} 6843.75p {lo} 6858.75p {hi} 7031.25p
+ {hi} 7046.25p {lo} 7093.75p {lo} 7108.75p {hi} 7281.25p {hi} 7296.25p {lo} 7406.25p {lo}
+ 7421.25p {hi} 7531.25p {hi} 7546.25p {lo} 7656.25p {lo} 7671.25p {hi} 7718.75p {hi} 7733.75p
+ {lo} 7781.25p {lo} 7796.25p {hi} 7843.75p {hi} 7858.75p {lo} 7906.25p {lo} 7921.25p {hi}
+ 7968.75p {hi} 7983.75p {lo} 8031.25p {lo} 8046.25p {hi} 8468.75p {hi} 8483.75p {lo} 8843.75p
+ {lo} 8858.75p {hi} 8906.25p {hi} 8921.25p {lo} 9218.75p {lo} 9233.75p {hi} 9343.75p {hi}
+ 9358.75p {lo} 9593.75p {lo} 9608.75p {hi} 9656.25p {hi} 9671.25p {lo} 9718.75p {lo} 9733.75p
+ {hi} 9781.25p {hi} 9796.25p {lo} 9968.75p {lo} 9983.75p {hi} 10218.75p {hi} 10233.75p {lo}
+ 10343.75p {lo} 10358.75p {hi} 10406.25p {hi} 10421.25p {lo})

.end
