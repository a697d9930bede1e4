* lintu_opl: operating-point loop, OUTD held at VREF through MP1's gate
.subckt lintu_opl OUTD VREF VGP VGPP EN IBO VDD VSS

* enable
XMEI enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEJ enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEK enbuf enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEL enbuf enb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* equal sense low-passes, 10 kohm into 60 fF plus the pair's 0.8 pF gate: about 19 MHz, four times the loop UGF at tt
XRSP OUTD sp VSS sky130_fd_pr__res_high_po w=0.35 l=10
XCSP sp VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XRSN VREF sn VSS sky130_fd_pr__res_high_po w=0.35 l=10
XCSN sn VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* OTA: lvt pMOS pair, so that it works with OUTD anywhere from VSS to 1.2 V
* the diode side takes OUTD: OUTD high raises VGP and turns MP1 down
* a 128 um2 pair at L=4 against the 10 mV settling band, wide enough that its Vsg leaves the tail
* in saturation at ss_cold. At L=2 the pair's DIBL turned the drain imbalance (VGP against dl, -0.2
* to +0.3 V over the corners) into -3.0 to +4.2 mV of offset, and with a sigma near 2.5 mV one
* mismatch sample in ten left OUTD 11.1 mV off VREF at ff_cold; at L=4 it is -1.9 to +2.6 mV. The mirror is kept moderate, since
* its pole sits above the loop UGF at ss_cold (16 um2 at L=4). A standard-Vt mirror puts dl near 0.65 V,
* the middle of VGP's range, so the pair's drain voltages stay close: the pair's DIBL turns a
* drain imbalance into input offset
XMTD IBO IBO VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* tail 1.9 uA, 3/8 of IBO: about 5 MHz loop UGF at tt against CGP with RL at 480 ohm, and fast
* enough a slew to bring VGP back from a rail
XMT tl IBO VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMI1 dl sp tl VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMI2 VGP sn tl VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* the pair's end dummies share a drain strip with XMI2, so they stay in the netlist (off, gate at VDD)
XMID VGP VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* mirror drawn as two 2/4 fingers each, interdigitated with the other device
XML1 dl dl VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XML2 VGP dl VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* the mirror's end dummies share a drain strip with XML2 (off, gate at VSS)
XMLD VGP VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTO IBO enbuf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CGP: dominant pole and MP1's RF ground, 8.4 pF to VDD
XCGP VDD VGP VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=4 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5

* park at VDD while disabled
XMPK VGP enbuf VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preset one-shot: VGP joins VGPP for 80 to 95 ns after enable (194 kohm into XCDL). The inverter
* trips at 0.4 VDD, where XCDL has only 0.5 to 1.3 pF of its 1.6 pF.
XRDL enbuf dly VSS sky130_fd_pr__res_high_po w=0.35 l=194
XCDL VSS dly VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* re-arm: empties XCDL to 10% within 10 ns of a disable, so that a short disable repeats the preset
XMRA dly enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long-channel inverter: the slow ramp on dly draws little crowbar current
XMD1 dlb dly VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2 dlb dly VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA1 preb enbuf na VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA2 na dlb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA3 preb enbuf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA4 preb dlb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI1 pre preb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI2 pre preb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSN VGP pre VGPP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPSP VGP preb VGPP VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends lintu_opl
