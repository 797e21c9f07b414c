* Driver calibration against 40 ohm

* supply, data and enable
vsupply vdd 0 {vdd}
venable enable 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* codes, set by the search
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0

* pads held at VDD/2
vpulldown pad_pulldown 0 {vdd/2}
vpullup pad_pullup 0 {vdd/2}
vtermination pad_termination 0 {vdd/2}

* pull-down leg on, pull-up leg on, termination on
xpulldown low enable code0 code1 code2 code3 code4 pad_pulldown vdd 0 driver
xpullup high enable code0 code1 code2 code3 code4 pad_pullup vdd 0 driver
xtermination pad_termination enable vdd 0 termination

* code wiring
cw_code0 code0 0 {1e-15*cap_scale*wire_scale}
cw_code1 code1 0 {1e-15*cap_scale*wire_scale}
cw_code2 code2 0 {1e-15*cap_scale*wire_scale}
cw_code3 code3 0 {1e-15*cap_scale*wire_scale}
cw_code4 code4 0 {1e-15*cap_scale*wire_scale}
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
let best = -1
let best_error = 1e9
let code = 0

* pick the code whose worse side is nearest 40 ohm, because both sides share it
while code < 32
  let bit = 0
  while bit < 5
    let level = supply * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    alter vcode$&bit dc = $&level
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
  let error = max(abs(pulldown - target), abs(pullup - target))
  if error < best_error
    let best_error = error
    let best = code
    let best_pulldown = pulldown
    let best_pullup = pullup
  end
  let code = code + 1
end

echo "driver_code = $&best"
echo "pulldown_ohm = $&best_pulldown"
echo "pullup_ohm = $&best_pullup"
echo "termination_ohm = $&termination"
.endc
.end
