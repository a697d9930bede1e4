LINTU ac: pad-to-OUT gain and S11 over 170-900 MHz
* AMP_EN from the sequencer in mission mode, through 100 ohm
VEN en_t VSS {vdd}
REN en_t EN 100
.include mission.inc

.control
ac lin 74 170e6 900e6
let zin = v(inn)/(-i(vsrc))
let s11 = db((zin-50)/(zin+50))
let gain = db(v(out)/v(inn))
meas ac gain_min_db min gain from=170e6 to=900e6
meas ac s11_max_db max s11 from=170e6 to=900e6
meas ac gain_600_db find gain at=600e6
meas ac s11_600_db find s11 at=600e6

* pad to OUT at the band edges: the tilt across the band
meas ac gain_170_db find gain at=170e6
meas ac gain_900_db find gain at=900e6
let tilt_db = gain_170_db - gain_900_db
print tilt_db

* pad to OUTD at the band edges, for the swing and tilt budgets
let gain_outd = db(v(xlna.outd)/v(inn))
meas ac gain_outd_170_db find gain_outd at=170e6
meas ac gain_outd_900_db find gain_outd at=900e6
.endc
.end
