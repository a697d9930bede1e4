NF case: shunt resistor behind a series capacitor, worst at the high band edge
.temp 16.85

VSRC src 0 dc 0 ac 1
RS src sdc 50 noisy=0

RN sdc shunt 50
CN shunt 0 5p

CDC sdc out 1n
RL out 0 50 noisy=0
.end
