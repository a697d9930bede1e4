* lintu_ana: LINTU analog top with pre-layout wire loads where a block is not drawn
.subckt lintu_ana INN INP OUT IREF EN FBEN LG VTH RSTA RSTB TRKB ALOW CMPCLK CMPQ CMPQB VDD VSS

XCG INN INP OUTD VMID VGN VGP VCN VCP VBF FBEN LG VDD VSS lintu_cg
XOPL OUTD VREF VGP VGPP EN IBO VDD VSS lintu_opl
XBUF OUTD OUT EN IBB VDD VSS lintu_buf
XBIAS IREF EN INN VGN VCN VCP VBF VGPP VMID VREF VRD IBO IBB IBD VDD VSS lintu_bias
XPKD OUT VRD VTH RSTA RSTB TRKB ALOW IBD VDET VREFD VDD VSS lintu_pkdet
XCMP VDET VREFD CMPCLK CMPQ CMPQB VDD VSS lintu_cmp

* pre-layout wire loads (estimates) of the nets that reach an undrawn block; INN, INP, OUTD
* and VGP join drawn cells only and carry their extracted wiring instead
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
.ends lintu_ana
