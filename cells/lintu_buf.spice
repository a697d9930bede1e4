* lintu_buf: AC-coupled nMOS source follower into the mixer
.subckt lintu_buf OUTD OUT EN IBB VDD VSS

* enable
XMEI enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEJ enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate bias: IBB (20 uA) through a follower replica stacked on the sink diode
* OUT then rests one sink Vgs above VSS, which leaves the sink about 0.5 V of swing
XMR IBB IBB vsk VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD vsk vsk VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vsk bypass: the diode's noise would otherwise reach OUT through the 140:1 sink
XCSK VSS vsk VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMDQ vsk enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRQ IBB enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate coupling: 2 pF against about 60 fF of gate, 200 kohm feed (0.4 MHz high-pass)
XCB OUTD gb sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XRGB IBB gb VSS sky130_fd_pr__res_high_po w=0.35 l=215

* follower: lvt at 23 uA/um for gm/Id near 11, 2.8 mA
XMSF VDD gb OUT VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
* sink 140:1
XMSK OUT vsk VSS VSS sky130_fd_pr__nfet_01v8 w=140 l=0.5 nf=14 ad=20.3 as=23.2 pd=144.1 ps=164.6
.ends lintu_buf
