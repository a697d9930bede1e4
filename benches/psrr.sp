LINTU psrr: VDD-to-OUT gain, out-of-band signal gain and the supply noise that NF allows
* AMP_EN from the sequencer in mission mode, through 100 ohm
VEN en_t VSS {vdd}
REN en_t EN 100
.include mission.inc

* We switch the supply's AC on with alter, so that mission.inc and board.inc stay as
* they are. The tester and sequencer sources stay quiet. Each path takes a log sweep,
* and the supply also a 5 MHz band sweep, which holds the exact points at 170, 600
* and 900 MHz.
.control
* supply path, source off
alter vsrc acmag = 0
alter vdd acmag = 1
ac dec 100 1e6 3e9
set supply_wide = $curplot
let vdd_out = db(v(out)/v(vdd))
meas ac vdd_out_1m_db find vdd_out at=1e6
meas ac vdd_out_10m_db find vdd_out at=10e6
meas ac vdd_out_15m_db find vdd_out at=15e6
meas ac vdd_out_100m_db find vdd_out at=100e6
let wide_max = vecmax(vdd_out)
let wide_max_hz = vecmax(real(frequency)*(vdd_out ge wide_max))

ac lin 147 170e6 900e6
set supply_band = $curplot
let vdd_out = db(v(out)/v(vdd))
meas ac vdd_out_170m_db find vdd_out at=170e6
meas ac vdd_out_600m_db find vdd_out at=600e6
meas ac vdd_out_900m_db find vdd_out at=900e6
let vdd_out_band_max_db = vecmax(vdd_out)
let vdd_out_band_max_mhz = vecmax(real(frequency)*(vdd_out ge vdd_out_band_max_db))/1e6
let vdd_out_max_db = {$supply_wide}.wide_max
let vdd_out_max_mhz = {$supply_wide}.wide_max_hz/1e6
if vdd_out_band_max_db > vdd_out_max_db
  let vdd_out_max_db = vdd_out_band_max_db
  let vdd_out_max_mhz = vdd_out_band_max_mhz
end
print vdd_out_band_max_db vdd_out_band_max_mhz vdd_out_max_db vdd_out_max_mhz

* signal path, supply quiet
alter vdd acmag = 0
alter vsrc acmag = 1
ac dec 100 1e6 3e9
let pad_out = db(v(out)/v(inn))
let src_out = db(v(out)/v(src))
let inside = (real(frequency) ge 170e6)*(real(frequency) le 900e6)
let pad_outside = pad_out - 1e3*inside
let src_outside = src_out - 1e3*inside
let oob_peak_db = vecmax(pad_outside)
let oob_peak_mhz = vecmax(real(frequency)*(pad_outside ge oob_peak_db))/1e6
let src_oob_peak_db = vecmax(src_outside)
let src_oob_peak_mhz = vecmax(real(frequency)*(src_outside ge src_oob_peak_db))/1e6
print oob_peak_db oob_peak_mhz src_oob_peak_db src_oob_peak_mhz

* Supply noise density at VDD that adds 0.1 dB to NF, from this corner's own F
* and gains. RS is noiseless, so F = 1 + inoise^2/(4 k T0 Rs) as in the noise bench.
noise v(out) vsrc lin 147 170e6 900e6
setplot previous
let src_gain = onoise_spectrum/inoise_spectrum
let nf_factor = 1 + inoise_spectrum^2/(4*1.380649e-23*290*50)
let supply_gain = 10^({$supply_band}.vdd_out/20)
let vdd_noise = sqrt((10^0.01 - 1)*nf_factor*4*1.380649e-23*290*50)*src_gain/supply_gain
let vdd_noise_max_nv = 1e9*vecmin(vdd_noise)
let vdd_noise_max_mhz = vecmax(frequency*(vdd_noise le vecmin(vdd_noise)))/1e6
print vdd_noise_max_nv vdd_noise_max_mhz
.endc
.end
