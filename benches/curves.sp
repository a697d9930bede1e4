LINTU curves: gain, S11 and noise figure against frequency, written for the datasheet plot
* AMP_EN from the sequencer in mission mode, through 100 ohm
VEN en_t VSS {vdd}
REN en_t EN 100
.include mission.inc

.control
ac lin 296 50e6 3e9
let zin = v(inn)/(-i(vsrc))
let s11 = db((zin-50)/(zin+50))
let gain = db(v(out)/v(inn))
wrdata curves_ac.txt gain s11
meas ac gain_600_db find gain at=600e6
noise v(out) vsrc lin 191 100e6 2e9
setplot noise1
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
wrdata curves_noise.txt nf
.endc
.end
