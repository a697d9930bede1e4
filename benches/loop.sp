LINTU loop: operating-point loop phase margin by double injection at the OTA's sense input
.include board.inc
VVSS VSS 0 0
VDD VDD VSS {vdd}
VEN en_t VSS {vdd}
REN en_t EN 100
VFB fb_t VSS {vdd}
RFB fb_t FBEN 100
VLG lg_t VSS {lg*vdd}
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

* lintu_ana's netlist, with OUTD broken between the stage and the loop's sense input.
* The sense input is 10 kohm into about 0.46 pF against OUTD's 480 ohm, so the DC path
* through VINJ keeps the operating point and both injections see the true loads.
XCG INN INP OUTD VMID VGN VGP VCN VCP VBF FBEN LG VDD VSS lintu_cg
XOPL OUTDS VREF VGP VGPP EN IBO VDD VSS lintu_opl
XBUF OUTD OUT EN IBB VDD VSS lintu_buf
XBIAS IREF EN INN VGN VCN VCP VBF VGPP VMID VREF VRD IBO IBB IBD VDD VSS lintu_bias
XPKD OUT VRD VTH RSTA RSTB TRKB ALOW IBD VDET VREFD VDD VSS lintu_pkdet
XCMP VDET VREFD CMPCLK CMPQ CMPQB VDD VSS lintu_cmp
CQ CMPQ VSS 10f
CQB CMPQB VSS 10f
* the analog top's wire loads, as in cells/lintu_ana.spice
CWOUT OUT VSS 20f
CWVGN VGN VSS 10f
CWVCN VCN VSS 5f
CWVBF VBF VSS 5f
CWVMID VMID VSS 10f
CWVREF VREF VSS 10f
CWVRD VRD VSS 10f
CWVGPP VGPP VSS 5f
CWVDET VDET VSS 3f
CWVREFD VREFD VSS 3f

* injections: VINJ from OUTD (return) to OUTDS (forward); IINJ into OUTDS
VINJ OUTDS OUTD dc 0 ac {vac}
IINJ VSS OUTDS dc 0 ac {iac}
.param vac=1 iac=0 srcac=0

.control
ac dec 40 10e3 1e9
let tv = -v(outd)/v(outds)
alterparam vac=0
alterparam iac=1
reset
ac dec 40 10e3 1e9
* i(vinj) is the current from OUTDS through VINJ back into the stage at OUTD, and ib the rest of
* IINJ's unit current, into the sense input. Ti is their ratio, positive for negative feedback.
let ib = 1 - i(vinj)
let ti = i(vinj)/ib
let tt = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(tt)
let tph = cph(tt)*180/pi
meas ac ugf_hz when tdb=0 fall=1
meas ac phase_deg find tph at=ugf_hz
let pm_deg = 180 + phase_deg
meas ac dc_gain_db find tdb at=10e3
print pm_deg
.endc
.end
