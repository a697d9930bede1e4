* LINTU in mission mode on the board; the deck adds its AMP_EN source (VEN, REN into EN)
.include ../cells/lintu_ana.spice
.include board.inc
VVSS VSS 0 0
VDD VDD VSS {vdd}

* the sequencer's mission-mode outputs through 100 ohm, and the tester's VTH
VFB fb_t VSS {vdd}
RFB fb_t FBEN 100
* LG from the tuner: lg sets the mode, and a deck that sets tlg changes it there
VLG lg_t VSS dc {lg*vdd} pwl(0 {lg*vdd} {tlg} {lg*vdd} {tlg+0.2n} {vdd-lg*vdd})
RLG lg_t LG 100
VCK ck_t VSS 0
RCK ck_t CMPCLK 100
VRA ra_t VSS {vdd}
RRA ra_t RSTA 100
VRB rb_t VSS {vdd}
RRB rb_t RSTB 100
VTR tr_t VSS 0
RTR tr_t TRKB 100
VAL al_t VSS 0
RAL al_t ALOW 100
VVTH vth_t VSS {vdd/2+0.025}
RVTH vth_t VTH 1k
XLNA INN INP OUT IREF EN FBEN LG VTH RSTA RSTB TRKB ALOW CMPCLK CMPQ CMPQB VDD VSS lintu_ana
CQ CMPQ VSS 10f
CQB CMPQB VSS 10f
