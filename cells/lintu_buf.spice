* lintu_buf: AC-coupled nMOS source follower into the mixer
.subckt lintu_buf OUTD OUT EN IBB VDD VSS

* enable
XMEI enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEJ enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink: IBB (20 uA) into the diode, 140:1
XMD IBB IBB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSK OUT IBB VSS VSS sky130_fd_pr__nfet_01v8 w=140 l=0.5 nf=14 ad=20.3 as=23.2 pd=144.1 ps=164.6
* IBB bypass: the diode's noise would otherwise reach OUT through the 140:1 sink
XCSK VSS IBB VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=2 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5
XMDQ IBB enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate bias at 0.84 VDD: at ss_cold OUT rests 0.51 V up, the sink Vdsat plus the 0.3 V swing
* of a 0.35 V OUTD peak; the gate still stays under VDD on the positive peak
* 5 kohm source at VBB (49 uA at tt), since XCB's start-up charge returns through it; the wide
* switch keeps its drop to about 20 mV
XMSW dt enb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.74
* w=0.69 with l scaled from w=1 (16.5 and 93), since the kit draws no w=1 res_high_po;
* XRB2 is six drawn strips in series, kept as six here so that each carries its own head
XRB1 dt VBB VSS sky130_fd_pr__res_high_po w=0.69 l=11.06
XRB2A VBB rb1 VSS sky130_fd_pr__res_high_po w=0.69 l=9.69
XRB2B rb1 rb2 VSS sky130_fd_pr__res_high_po w=0.69 l=9.69
XRB2C rb2 rb3 VSS sky130_fd_pr__res_high_po w=0.69 l=9.69
XRB2D rb3 rb4 VSS sky130_fd_pr__res_high_po w=0.69 l=9.69
XRB2E rb4 rb5 VSS sky130_fd_pr__res_high_po w=0.69 l=9.69
XRB2F rb5 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=9.69
XCBB VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* gate coupling: 2 pF against about 60 fF of gate
* two MIMs of the 31.6 um square's area, since the generator stops at 30 um a side; bottom
* plates (second terminal) on OUTD, the driven side, so that their substrate capacitance
* does not divide the gate signal
XCB1 gb OUTD sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
XCB2 gb OUTD sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
* 21 kohm feed, 3.2 MHz high-pass: XCB's voltage moves by up to 2.5 V at enable and gb must
* recover within the settling time. It adds about 1% to OUT's noise at 200 MHz.
XRGB VBB gb VSS sky130_fd_pr__res_high_po w=0.35 l=20

* follower: lvt at 27 uA/um, 3.3 mA at tt
XMSF VDD gb OUT VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
.ends lintu_buf
