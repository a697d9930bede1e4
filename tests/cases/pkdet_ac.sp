LINTU peak detectors: gain from IN to the follower gate and load on IN at 500 MHz
.include ../../cells/lintu_pkdet.spice

VDD vdd 0 {vdd}
VREF vref 0 {vdd/2}
VTH vth 0 {vdd/2+15m}

* B tracking (TRKB = 1), A charging (TRKB = 0) and A at its lower gain (ALOW = 1), each fed by its own ideal source
VINB inb 0 dc 0.75 ac 1
IBDB vdd ibdb 5u
XBMODE inb vref vth 0 0 vdd 0 ibdb vdetb vrefdb vdd 0 lintu_pkdet
VINA ina 0 dc 0.75 ac 1
IBDA vdd ibda 5u
XAMODE ina vref vth 0 0 0 0 ibda vdeta vrefda vdd 0 lintu_pkdet
VINL inl 0 dc 0.75 ac 1
IBDL vdd ibdl 5u
XLMODE inl vref vth 0 0 0 vdd ibdl vdetl vrefdl vdd 0 lintu_pkdet

.control
ac lin 1 500meg 500meg
let gain_a = mag(v(xamode.ng))
let gain_b = mag(v(xbmode.ng))
let gain_low = mag(v(xlmode.ng))
let a_over_b = gain_a/gain_b
let low_over_b = gain_low/gain_b
let load_a_ff = -imag(i(vina))/(2*pi*500e6)*1e15
let load_b_ff = -imag(i(vinb))/(2*pi*500e6)*1e15
let load_low_ff = -imag(i(vinl))/(2*pi*500e6)*1e15
print gain_a gain_b gain_low a_over_b low_over_b load_a_ff load_b_ff load_low_ff
.endc

.end
