LINTU lintu_opl alone: OTA input offset over the VGP range that the stage needs
* A characterisation fixture: VREF, IBO (5 uA sunk, as lintu_bias does) and the input step are
* ideal sources. OUTD - VREF is swept and read where VGP crosses each end of its window,
* VDD - 1.2 V to VDD - 0.95 V, which holds MP1's gate at every sign-off corner.
* Known answer: an ideal OTA (VGP = VDD - 1.07 + 100*(OUTD - VREF - 3 mV)) in place of the cell
* at VDD = 1.8 V printed offset_low_mv = 1.7 and offset_high_mv = 4.2, as computed by hand.
VVSS VSS 0 0
VDD VDD VSS {vdd}
VEN EN VSS {vdd}
VVREF VREF VSS {0.4*vdd}
VVGPP VGPP VSS {vdd-1.05}
IIBO IBO VSS 5u
VIN OUTD VREF 0
XDUT OUTD VREF VGP VGPP EN IBO VDD VSS lintu_opl

.control
dc vin -0.03 0.03 0.05m
let vsup = v(vdd)[0]
let low = v(vgp) - (vsup - 1.2)
let high = v(vgp) - (vsup - 0.95)
meas dc in_low find v-sweep when low=0 cross=1
meas dc in_high find v-sweep when high=0 cross=1
let offset_low_mv = 1000*in_low
let offset_high_mv = 1000*in_high
let offset_max_mv = abs(offset_low_mv)
if abs(offset_high_mv) > offset_max_mv
  let offset_max_mv = abs(offset_high_mv)
end
print offset_low_mv offset_high_mv offset_max_mv
.endc
.end
