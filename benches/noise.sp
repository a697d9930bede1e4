LINTU noise: noise figure against 50 ohm at 290 K, 200-900 MHz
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


* the source resistor sits at 290 K (board.inc); k*T0*Rs below matches it
.control
noise v(out) vsrc dec 40 200e6 900e6
setplot noise1
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_max_db = vecmax(nf)
print nf_max_db
.endc
.end
