LINTU idd: supply current in mission mode, feedback on, no signal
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
save i(vdd)
tran 1n 3u
meas tran idd_avg avg i(vdd) from=2u to=3u
let idd_ma = -idd_avg*1000
print idd_ma
.endc
.end
