* Driver and termination calibration against 40 ohm

* supply, data and enable
vsupply vdd 0 {vdd}
venable enable 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* codes, set by the search
vpu0 pu0 0 0
vpu1 pu1 0 0
vpu2 pu2 0 0
vpu3 pu3 0 0
vpu4 pu4 0 0
vpd0 pd0 0 0
vpd1 pd1 0 0
vpd2 pd2 0 0
vpd3 pd3 0 0
vpd4 pd4 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0

* pads held at VDD/2
vpulldown pad_pulldown 0 {vdd/2}
vpullup pad_pullup 0 {vdd/2}
vtermination pad_termination 0 dc {vdd/2} ac 1

* pull-down legs on, pull-up legs on, termination
xpulldown low enable pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 pad_pulldown vdd 0 driver
xpullup high enable pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 pad_pullup vdd 0 driver
xtermination pad_termination t0 t1 t2 t3 t4 vdd 0 termination

* code wiring
cw_pu0 pu0 0 {1e-15*cap_scale*wire_scale}
cw_pu1 pu1 0 {1e-15*cap_scale*wire_scale}
cw_pu2 pu2 0 {1e-15*cap_scale*wire_scale}
cw_pu3 pu3 0 {1e-15*cap_scale*wire_scale}
cw_pu4 pu4 0 {1e-15*cap_scale*wire_scale}
cw_pd0 pd0 0 {1e-15*cap_scale*wire_scale}
cw_pd1 pd1 0 {1e-15*cap_scale*wire_scale}
cw_pd2 pd2 0 {1e-15*cap_scale*wire_scale}
cw_pd3 pd3 0 {1e-15*cap_scale*wire_scale}
cw_pd4 pd4 0 {1e-15*cap_scale*wire_scale}
cw_t0 t0 0 {1e-15*cap_scale*wire_scale}
cw_t1 t1 0 {1e-15*cap_scale*wire_scale}
cw_t2 t2 0 {1e-15*cap_scale*wire_scale}
cw_t3 t3 0 {1e-15*cap_scale*wire_scale}
cw_t4 t4 0 {1e-15*cap_scale*wire_scale}
cw_enable enable 0 {1e-15*cap_scale*wire_scale}

* The first Newton attempt fails on the BSIM-CMG thermal nodes, and dynamic gmin stepping then
* took about 2 s an operating point here: go straight to source stepping, about 0.15 s
.option noopiter gminsteps=0

.control
* keep the search's vectors in the const plot, which every operating point can read
op
set point = $curplot
setplot const
let supply = {$point}.v(vdd)
destroy $point
let target = 40
let pd_best = -1
let pu_best = -1
let t_best = -1
let pd_error = 1e9
let pu_error = 1e9
let t_error = 1e9
let code = 0

* step every code together: each side takes only its own bits, so each search stays on its own
while code < 32
  let bit = 0
  while bit < 5
    let level = supply * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    alter vpu$&bit dc = $&level
    alter vpd$&bit dc = $&level
    alter vt$&bit dc = $&level
    let bit = bit + 1
  end
  op
  set point = $curplot
  setplot const
  let supply = {$point}.v(vdd)
  let pulldown = {$point}.v(pad_pulldown) / -{$point}.i(vpulldown)
  let pullup = (supply - {$point}.v(pad_pullup)) / {$point}.i(vpullup)
  let termination = (supply - {$point}.v(pad_termination)) / {$point}.i(vtermination)
  destroy $point
  echo "pulldown_ohm_code_$&code = $&pulldown"
  echo "pullup_ohm_code_$&code = $&pullup"
  echo "termination_ohm_code_$&code = $&termination"

  * keep the code nearest 40 ohm on each side
  if abs(pulldown - target) < pd_error
    let pd_error = abs(pulldown - target)
    let pd_best = code
    let pd_ohm = pulldown
  end
  if abs(pullup - target) < pu_error
    let pu_error = abs(pullup - target)
    let pu_best = code
    let pu_ohm = pullup
  end
  if abs(termination - target) < t_error
    let t_error = abs(termination - target)
    let t_best = code
    let t_ohm = termination
  end
  let code = code + 1
end

echo "driver_pd_code = $&pd_best"
echo "driver_pu_code = $&pu_best"
echo "termination_code = $&t_best"
echo "pulldown_ohm = $&pd_ohm"
echo "pullup_ohm = $&pu_ohm"
echo "termination_ohm = $&t_ohm"

* set each side to its own code, pads at 0.8 VDD
let bit = 0
while bit < 5
  let level = supply * (floor(pd_best / 2^bit) - 2 * floor(pd_best / 2^(bit + 1)))
  alter vpd$&bit dc = $&level
  let level = supply * (floor(pu_best / 2^bit) - 2 * floor(pu_best / 2^(bit + 1)))
  alter vpu$&bit dc = $&level
  let level = supply * (floor(t_best / 2^bit) - 2 * floor(t_best / 2^(bit + 1)))
  alter vt$&bit dc = $&level
  let bit = bit + 1
end
let level = 0.8 * supply
alter vpulldown dc = $&level
alter vpullup dc = $&level
alter vtermination dc = $&level
op
set point = $curplot
setplot const
let pulldown = {$point}.v(pad_pulldown) / -{$point}.i(vpulldown)
let pullup = (supply - {$point}.v(pad_pullup)) / {$point}.i(vpullup)
let termination = (supply - {$point}.v(pad_termination)) / {$point}.i(vtermination)
destroy $point
echo "pulldown_ohm_0p8vdd = $&pulldown"
echo "pullup_ohm_0p8vdd = $&pullup"
echo "termination_ohm_0p8vdd = $&termination"

* read the termination's capacitance at the pad at its code, at VDD/2 and 8 GHz
let level = supply / 2
alter vtermination dc = $&level
ac lin 1 8g 8g
set point = $curplot
setplot const
let farads = imag(-{$point}.i(vtermination)) / (2 * pi * 8e9)
destroy $point
let femtofarads = farads * 1e15
echo "termination_pad_ff = $&femtofarads"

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
