LINTU noise: noise figure against 50 ohm at 290 K, 200-900 MHz
* AMP_EN from the sequencer in mission mode, through 100 ohm
VEN en_t VSS {vdd}
REN en_t EN 100
.include mission.inc


* RS is noiseless (board.inc), so F = 1 + inoise^2/(4 k T0 Rs) with T0 = 290 K.
* The sweep starts at the 170 MHz band edge like the other band sweeps. Points
* below 200 MHz are pushed 1000 dB down to keep them out of the row's maximum.
.control
noise v(out) vsrc lin 74 170e6 900e6
setplot noise1
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_max_db = vecmax(nf - 1e3*(frequency lt 200e6))
print nf_max_db
.endc
.end
