* lintu_bias: constant-gm core, cascode and replica biases, VMID driver, VREF
.subckt lintu_bias IREF EN VGN VCN VCP VBF VGPP VMID VREF IBO IBB IBD VDD VSS

* enable
XMEI enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEJ enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEK enbuf enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEL enbuf enb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* constant-gm core
* MNA is a 1:133 replica of MN1 at its density, so gm(MN1)*RL follows RL/RB
XMNA vgc vgc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNB vpc vgc rb VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
XMPA vgc vpc VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMPB vpc vpc VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* RB: two units of RL's strip in series (RL is five in parallel), so that the two track
XRB1 rb rb1 VSS sky130_fd_pr__res_high_po w=1.41 l=2.96
XRB2 rb1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=2.96
XMEA vpc enbuf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEB vgc enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up: an IREF-fed pull-up on st turns the core on while vgc is low;
* MSN must win clearly once vgc is up, or MSU keeps injecting and the core loses its constant gm
XMSP st vpi VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN st vgc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSU vpc st VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEC st enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VGN: a 4x copy of MNA drives 5 kohm and 10 pF (3 MHz), which would slow the core if hung on vgc;
* the cap is MN1's RF ground
XMPA2 vgr vpc VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=1 nf=16 ad=9.28 as=10.44 pd=74.32 ps=83.61
XMNA2 vgr vgr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
XMEB2 vgr enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRGN vgr VGN VSS sky130_fd_pr__res_high_po w=1 l=15
XCGN VSS VGN VSS VSS sky130_fd_pr__nfet_01v8 w=600 l=2 nf=60 ad=87 as=89.9 pd=617.4 ps=638

* VBF: replica of MF at 46 uA
XMPF vbfr vpc VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMFR vbfr vbfr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XRVB vbfr VBF VSS sky130_fd_pr__res_high_po w=1 l=15
XCBF VSS VBF VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1

* VCN: MN2 replica at 73 uA on 0.45 V of resistor, which stands for MN1's drain-source voltage
XMPC vcnr vpc VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMCR vcnr vcnr ncr VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRCN ncr VSS VSS sky130_fd_pr__res_high_po w=1 l=17.9
* 5 kohm and 2 pF: the cascode gate needs less RF grounding than MN1's, and settles faster
XRVN vcnr VCN VSS sky130_fd_pr__res_high_po w=1 l=15
XCCN VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1

* VCP: MP2 replica at 73 uA under 0.8 V of resistor from VDD, which leaves MP1 its Vdsat
* plus 50 mV at ss_cold; small replicas here let mismatch starve MP2
XMNP vcpr vgc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XMPR vcpr vcpr pcr VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XRCP VDD pcr VSS sky130_fd_pr__res_high_po w=1 l=32.7
XRVP vcpr VCP VSS sky130_fd_pr__res_high_po w=1 l=15
XCCP VDD VCP VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1

* VGPP: MP1 replica at its 20 uA/um; 100 uA so that the preset slews CGP in about 100 ns
XMNG VGPP vgc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMPG VGPP VGPP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* IREF mirrors
XMIR IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIP virf enbuf IREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIQ virf enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN vpi virf VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPI vpi vpi VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMPIQ vpi enbuf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* IBB 20 uA sourced, IBO 5 uA sunk
XMOB IBB vpi VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMOO IBO virf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VREF and IBD follow IREF, not EN: the detectors need their rest level and bleeds in the
* self-test's OFF state, where the amplifier is disabled. Power-down removes IREF.
XMRK irokb IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRP irokb VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* IBD: 5 uA sourced
XMIN2 vpd IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD2 vpd vpd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOD IBD vpd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VREF: unloaded divider, 2 x 45 kohm; a wide switch, since its drop moves VREF from VDD/2 and the tester sets VTH from VDD/2
XMSW1 dt1 irokb VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XRR1 dt1 VREF VSS sky130_fd_pr__res_high_po w=1 l=138
XRR2 VREF VSS VSS sky130_fd_pr__res_high_po w=1 l=138
XCRF VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=2 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5

* VMID: class-AB follower pair from its own divider, all lvt: with standard devices
* Vgs(n) + Vsg(p) does not fit in 1.62 V at ss_cold and the pair starves
XMSW2 dt2 enb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRM1 dt2 m0 VSS sky130_fd_pr__res_high_po w=1 l=138
XRM2 m0 VSS VSS sky130_fd_pr__res_high_po w=1 l=138
XCM0 VSS m0 VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
XMVN gn vpi VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVND gn gn m0 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVP gp virf VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVPD gp gp m0 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* gate bypass: the level shifters' noise would otherwise reach VMID, which is RL's RF ground
XCGNV VSS gn VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
XCGPV VDD gp VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
* 20x the level shifters: 0.2 mA quiescent, near 250 ohm out; a higher VMID impedance
* puts a pole-zero pair under the loop UGF (PM 36 deg at ss_cold with 0.1 mA)
XMVNO VDD gn VMID VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMVPO VSS gp VMID VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
XCMID VSS VMID VSS VSS sky130_fd_pr__nfet_01v8 w=2400 l=2 nf=240 ad=348 as=350.9 pd=2470 ps=2490
.ends lintu_bias
