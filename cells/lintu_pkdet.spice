* LINTU self-test peak detectors A (attenuated OUT) and B (tracks and holds OUT)
.subckt lintu_pkdet IN VREF VTH RSTA RSTB TRKB IBD VDET VREFD VDD VSS

* logic inputs
XRSTAN rsta_n RSTA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRSTAP rsta_n RSTA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRSTA2N rsta_on rsta_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRSTA2P rsta_on rsta_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRSTBN rstb_n RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRSTBP rstb_n RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRSTB2N rstb_on rstb_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRSTB2P rstb_on rstb_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTRKN trkb_n TRKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTRKP trkb_n TRKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTRK2N trkb_on trkb_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTRK2P trkb_on trkb_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bleed mirror, 50:1 from IBD
* 0.1 uA keeps the followers in weak inversion, where their conversion loss is least.
* Long units keep the bleeds in saturation down to the 0.15 V rest level at ss_cold.
XIBD IBD IBD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=15.95 pd=114.5 ps=125.95
XBLEEDA sa IBD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBLEEDB sb IBD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VTH decoupling behind the board's 1 kohm
XCVTH VTH VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* detector A input: attenuator C1/(C1+C2+Cgate) = 0.85
XC1A IN na sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
XC2A VSS na sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
XRA na VREF VSS sky130_fd_pr__res_high_po w=0.35 l=50

* detector B input: coupling cap, bias to VTH, shunt while holding
* 160 fF keeps B's ratio at 0.97 and, when shunted, the load on IN under 0.2 pF at cap high.
XCCB IN nb sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8
XRB nb VTH VSS sky130_fd_pr__res_high_po w=0.35 l=50
XSHN nb trkb_n VTH VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSHP nb trkb_on VTH VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* followers
* Small gates because their capacitance sets B's coupling ratio (about 2.7 fF here).
XFA VDD na sa VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFB VDD nb sb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold switches, A's always closed
XHA sa VDD VDET VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHB sb trkb_on VREFD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clear switches
XCLRA VDET rsta_on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCLRB VREFD rstb_on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold capacitors
* 0.25 pF with 0.1 uA: about 0.8 mV of ripple at 500 MHz and a recharge constant near 70 ns.
XCHA VDET VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCHB VREFD VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11

.ends lintu_pkdet
