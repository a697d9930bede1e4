LINTU swing: buffer compression at the budgeted OUTD swing of 0.35 V peak
.include board.inc
VVSS VSS 0 0
VDD VDD VSS {vdd}

* OUTD as the stage drives it: 0.4 VDD through RL, 600 MHz tone of amplitude {aout}
.param aout=0.35
VOD od_t VSS dc {0.4*vdd} sin({0.4*vdd} {aout} 600e6)
ROD od_t OUTD 480
CWOUTD OUTD VSS 15f
VEN en_t VSS {vdd}
REN en_t EN 100
* bias and stage stand-ins: IBB as lintu_bias sources it, OUTD through RL
IIBB VDD IBB 20u
XBUF OUTD OUT EN IBB VDD VSS lintu_buf
CPKD OUT VSS 0.1p

.control
save v(out) v(outd)
tran 10p 30n 0 10p
fourier 600e6 v(out)
meas tran big_pp pp v(out) from=20n to=30n
meas tran big_min min v(out) from=20n to=30n
let out_min_v = big_min
alterparam aout=0.02
reset
save v(out)
tran 10p 30n 0 10p
meas tran small_pp pp v(out) from=20n to=30n
let compression_db = 20*log10((small_pp/0.04)/(tran1.big_pp/0.7))
print compression_db
.endc
.end
