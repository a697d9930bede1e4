LINTU idd: supply current in mission mode, feedback on, no signal
* AMP_EN from the sequencer in mission mode, through 100 ohm
VEN en_t VSS {vdd}
REN en_t EN 100
.include mission.inc

.control
save i(vdd)
tran 1n 3u
meas tran idd_avg avg i(vdd) from=2u to=3u
let idd_ma = -idd_avg*1000
print idd_ma
.endc
.end
