* RC step, writes rc_step.raw for the raw reader tests
.subckt lane in vdd
R1 in out 1k $ tau 10 ps with C1
C1 out 0 10f
Rload vdd 0 1k $ 0.7 mA from vdd
.ends

Vin in 0 PWL(0 0 10p 0 20p 0.7)
Vdd vdd 0 0.7
Xlane in vdd lane

.control
tran 1p 60p
write rc_step.raw
.endc
.end
