NF case: series resistor bypassed by a capacitor, worst at the low band edge
.temp 16.85

VSRC src 0 dc 0 ac 1
RS src sdc 50 noisy=0

RN sdc out 100
CN sdc out 5p

RL out 0 50 noisy=0
.end
