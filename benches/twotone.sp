LINTU twotone: transistor two-tone IIP3 and IIP2 at 600 and 610 MHz, pad to OUT
* AMP_EN from the sequencer in mission mode, through 100 ohm
VEN en_t VSS {vdd}
REN en_t EN 100
.include mission.inc
.csparam lg_mode={lg}

.control
* tones of -40, -35 and -30 dBm available each, from VSRC (600 MHz) and VSRC2 (610 MHz)
* in series behind the board's 50 ohm. The record starts after 300 ns, once the
* coupling capacitors and the loop have taken the tones' onset, and holds 200 ns: a
* whole number of periods of every product used (10, 590, 600, 610, 620 and 1210 MHz),
* so a plain DFT at each frequency separates them; the record's closing point, which
* repeats its first, is dropped. At -25 dBm the fundamental's slope fell to
* 0.91 (compression), so the levels stop at -30 dBm. The tighter tolerances are for the
* -40 dBm third-order products, about 30 uV at OUT. With abstol at 1e-14 the extracted core's
* run stopped on a timestep too small at 1.5 ns; 1e-12 moved the schematic's IIP3 by 0.005 dB.
* In low gain (lg = 1) the levels are 10 dB higher, -30 to -20 dBm. The model puts IIP3 about
* 11 dB higher there, so at -40 dBm the third-order products would be under 1 uV at OUT.
option reltol=1e-5 vntol=1e-8 abstol=1e-12
set levels = ( -40 -35 -30 )
let level_mid_dbm = -35
if lg_mode > 0.5
  set levels = ( -30 -25 -20 )
  let level_mid_dbm = -25
end
let fund_db = vector(3)
let im3_low_db = vector(3)
let im3_high_db = vector(3)
let im2_diff_db = vector(3)
let im2_sum_db = vector(3)
let k = 0
foreach level $levels
  let amp = sqrt(8*50*1e-3*10^($level/10))
  alter @vsrc[sin] = [ 0 $&amp 600e6 ]
  alter @vsrc2[sin] = [ 0 $&amp 610e6 ]
  save v(out)
  tran 10p 500n 300n 10p
  linearize v(out)
  let last = length(time) - 2
  let t = time[0,$&last]
  let v = v(out)[0,$&last]
  let v = v - mean(v)
  let w = 2*pi*600e6
  let fund_db[k] = db(2*sqrt(mean(v*cos(w*t))^2 + mean(v*sin(w*t))^2))
  let w = 2*pi*590e6
  let im3_low_db[k] = db(2*sqrt(mean(v*cos(w*t))^2 + mean(v*sin(w*t))^2))
  let w = 2*pi*620e6
  let im3_high_db[k] = db(2*sqrt(mean(v*cos(w*t))^2 + mean(v*sin(w*t))^2))
  let w = 2*pi*10e6
  let im2_diff_db[k] = db(2*sqrt(mean(v*cos(w*t))^2 + mean(v*sin(w*t))^2))
  let w = 2*pi*1210e6
  let im2_sum_db[k] = db(2*sqrt(mean(v*cos(w*t))^2 + mean(v*sin(w*t))^2))
  let k = k + 1
  setplot const
end

* slopes in dB per dB over the three levels (least squares on equal steps)
let fund_slope = (fund_db[2] - fund_db[0])/10
let im3_low_slope = (im3_low_db[2] - im3_low_db[0])/10
let im3_high_slope = (im3_high_db[2] - im3_high_db[0])/10
let im2_diff_slope = (im2_diff_db[2] - im2_diff_db[0])/10
let im2_sum_slope = (im2_sum_db[2] - im2_sum_db[0])/10

* intercepts from the middle level
let iip3_low_dbm = level_mid_dbm + (fund_db[1] - im3_low_db[1])/2
let iip3_high_dbm = level_mid_dbm + (fund_db[1] - im3_high_db[1])/2
let iip2_diff_dbm = level_mid_dbm + (fund_db[1] - im2_diff_db[1])
let iip2_sum_dbm = level_mid_dbm + (fund_db[1] - im2_sum_db[1])
let iip3_dbm = (iip3_low_dbm + iip3_high_dbm - abs(iip3_low_dbm - iip3_high_dbm))/2
let iip2_dbm = (iip2_diff_dbm + iip2_sum_dbm - abs(iip2_diff_dbm - iip2_sum_dbm))/2
let fund_mid_dbv = fund_db[1]
print level_mid_dbm fund_mid_dbv fund_slope im3_low_slope im3_high_slope im2_diff_slope im2_sum_slope
print iip3_low_dbm iip3_high_dbm iip2_diff_dbm iip2_sum_dbm iip3_dbm iip2_dbm
.endc
.end
