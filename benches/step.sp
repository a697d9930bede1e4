LINTU step: gain step at 600 MHz, pad to OUT, high gain less low gain
* AMP_EN from the sequencer in mission mode, through 100 ohm
VEN en_t VSS {vdd}
REN en_t EN 100
.include mission.inc

.control
alterparam lg=0
reset
ac lin 1 600e6 600e6
let gain_high_db = db(v(out)/v(inn))

alterparam lg=1
reset
ac lin 1 600e6 600e6
let gain_low_db = db(v(out)/v(inn))

let gain_high_db = ac1.gain_high_db
let step_db = gain_high_db - gain_low_db
print gain_high_db gain_low_db step_db
.endc
.end
