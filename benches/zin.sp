LINTU zin: real part of the input impedance at the pad, 1 MHz to 10 GHz
* AMP_EN from the sequencer in mission mode, through 100 ohm
VEN en_t VSS {vdd}
REN en_t EN 100
.include mission.inc


.control
ac dec 40 1e6 10e9
let zin = v(inn)/(-i(vsrc))
let rin = real(zin)
meas ac re_min_ohm min rin from=1e6 to=10e9
.endc
.end
