NF case: a circuit without VSRC, on which the noise analysis must fail
.temp 16.85

VIN src 0 dc 0 ac 1
RS src sdc 50 noisy=0
RN sdc out 50
RL out 0 50 noisy=0
.end
