LINTU peak detectors: coupling ratios and load on IN at 500 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/lintu_pkdet.spice

VDD vdd 0 {vdd}
VREF vref 0 {vdd/2}
VTH vth 0 {vdd/2+25m}
IBD vdd ibd 5u

* tracking (TRKB = 1) and holding (TRKB = 0), each fed by its own ideal source
VINT int 0 dc 0.75 ac 1
XTRACK int vref vth 0 0 vdd ibd vdett vrefdt vdd 0 lintu_pkdet
VINH inh 0 dc 0.75 ac 1
XHOLD inh vref vth 0 0 0 ibd vdeth vrefdh vdd 0 lintu_pkdet

.control
ac lin 1 500meg 500meg
let ratio_a = mag(v(xtrack.na))
let ratio_b = mag(v(xtrack.nb))
let load_track_ff = -imag(i(vint))/(2*pi*500e6)*1e15
let load_hold_ff = -imag(i(vinh))/(2*pi*500e6)*1e15
print ratio_a ratio_b load_track_ff load_hold_ff
.endc

.end
