LINTU ac: pad-to-OUT gain and S11 over 170-900 MHz
.include ../cells/lintu_ana.spice
.include board.inc
VVSS VSS 0 0
VDD VDD VSS {vdd}

* mission mode: sequencer outputs through 100 ohm
VEN en_t VSS {vdd}
REN en_t EN 100
VFB fb_t VSS {vdd}
RFB fb_t FBEN 100
VCK ck_t VSS 0
RCK ck_t CMPCLK 100
VRA ra_t VSS {vdd}
RRA ra_t RSTA 100
VRB rb_t VSS {vdd}
RRB rb_t RSTB 100
VTR tr_t VSS 0
RTR tr_t TRKB 100
VVTH vth_t VSS {vdd/2+0.025}
RVTH vth_t VTH 1k
XLNA INN INP OUT IREF EN FBEN VTH RSTA RSTB TRKB CMPCLK CMPQ CMPQB VDD VSS lintu_ana
CQ CMPQ VSS 10f
CQB CMPQB VSS 10f

.control
ac dec 50 100e6 2e9
let zin = v(inn)/(-i(vsrc))
let s11 = db((zin-50)/(zin+50))
let gain = db(v(out)/v(inn))
meas ac gain_min_db min gain from=170e6 to=900e6
meas ac s11_max_db max s11 from=170e6 to=900e6
meas ac gain_600_db find gain at=600e6
meas ac s11_600_db find s11 at=600e6
.endc
.end
