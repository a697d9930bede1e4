LINTU step: gain step, pad to OUT, high gain less low gain, at 600 MHz and the band edges
* AMP_EN from the sequencer in mission mode, through 100 ohm
VEN en_t VSS {vdd}
REN en_t EN 100
.include mission.inc

.control
alterparam lg=0
reset
ac lin 74 170e6 900e6
let gain = db(v(out)/v(inn))
meas ac gain_high_db find gain at=600e6
meas ac high_170 find gain at=170e6
meas ac high_900 find gain at=900e6

alterparam lg=1
reset
ac lin 74 170e6 900e6
let gain = db(v(out)/v(inn))
let step = ac1.gain - gain
meas ac gain_low_db find gain at=600e6
meas ac step_170_db find step at=170e6
meas ac step_900_db find step at=900e6

let gain_high_db = ac1.gain_high_db
let step_db = gain_high_db - gain_low_db
* the sweep is the band, 170 to 900 MHz
let step_least_db = vecmin(step)
print step_db step_least_db
.endc
.end
