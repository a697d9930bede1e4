LINTU idd_lg: supply current in both gain modes, feedback on, no signal
* AMP_EN from the sequencer in mission mode, through 100 ohm
VEN en_t VSS {vdd}
REN en_t EN 100
.include mission.inc

.control
save i(vdd)
alterparam lg=0
reset
tran 1n 3u
meas tran idd_high avg i(vdd) from=2u to=3u

alterparam lg=1
reset
tran 1n 3u
meas tran idd_low avg i(vdd) from=2u to=3u

let idd_high_ma = -1000*tran1.idd_high
let idd_low_ma = -1000*idd_low
let saving_ma = idd_high_ma - idd_low_ma
print idd_high_ma idd_low_ma saving_ma
.endc
.end
