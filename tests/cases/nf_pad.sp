NF case: matched 50 ohm pi pad, 6.02 dB, at 290 K
.temp 16.85

VSRC src 0 dc 0 ac 1
RS src sdc 50 noisy=0

* pad for a voltage ratio of 2 between matched ends
R1 sdc 0 150
R2 sdc out 37.5
R3 out 0 150

RL out 0 50 noisy=0
.end
