* lintu_bias: constant-gm core, cascode and replica biases, VMID driver, VREF and VRD
.subckt lintu_bias IREF EN VGN VCN VBF VGPP VMID VREF VRD IBO IBB IBD VDD VSS

* enable
XMEI enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEJ enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEK enbuf enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEL enbuf enb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* constant-gm core
* MNA is a 1:33 replica of MN1 at its density, so gm(MN1)*RL follows RL/RB. MN1 follows the
* core's current, so the core is sized for threshold mismatch, not for its own current.
* MNA at 6 um (5.8 mV sigma); MPA feeds it four times MNB's current at MN1's density
XMNA vgc vgc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
* MNB at 1/44 of MNA's density puts 176 mV on RB (71 mV at 1:4), so a mV between MNA and MNB
* moves the core 0.6% rather than 1.6%
XMNB vpc vgc rb VSS sky130_fd_pr__nfet_01v8_lvt w=66 l=0.15 nf=22 ad=9.57 as=10.44 pd=72.38 ps=78.96
XMPA vgc vpc VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=1 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
* MPB stays at 37 uA, the reference of every copy off vpc
XMPB vpc vpc VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* RB: five units of RL's strip in series (RL is two in parallel), so that the two track
XRB1 rb rb1 VSS sky130_fd_pr__res_high_po w=1.41 l=2.96
XRB2 rb1 rb2 VSS sky130_fd_pr__res_high_po w=1.41 l=2.96
XRB3 rb2 rb3 VSS sky130_fd_pr__res_high_po w=1.41 l=2.96
XRB4 rb3 rb4 VSS sky130_fd_pr__res_high_po w=1.41 l=2.96
XRB5 rb4 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=2.96
XMEA vpc enbuf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEB vgc enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up: an IREF-fed pull-up on st turns the core on while vgc is low;
* MSN must win clearly once vgc is up, or MSU keeps injecting and the core loses its constant gm
XMSP st vpi VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN st vgc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSU vpc st VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEC st enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VGN: a 2.5x copy of MNA drives 2.8 kohm and 8.4 pF (7 MHz), which would slow the core if hung on vgc;
* the cap is MN1's RF ground. MNA2 at 15 um holds its mismatch against MN1 to 3% of the stack's
* current (one sigma at tt) for 0.22 mA more supply current.
XMPA2 vgr vpc VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=1 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18
XMNA2 vgr vgr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=10 ad=2.175 as=2.61 pd=17.9 ps=21.48
XMEB2 vgr enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2.8 kohm rather than 5.3: VGN took 220 to 260 ns to come within 1%, long after VGP's preset,
* and OUTD swung further while the stack was out of balance
XRGN vgr VGN VSS sky130_fd_pr__res_high_po w=1 l=7.5
XCGN VSS VGN VSS VSS sky130_fd_pr__nfet_01v8 w=600 l=2 nf=60 ad=87 as=89.9 pd=617.4 ps=638

* VBF: replica of MF and its degeneration at 115 uA, a quarter of MF's width and current
XMPF vbfr vpc VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=1 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.5
XMFR vbfr vbfr sfr VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRFR sfr VSS VSS sky130_fd_pr__res_high_po w=1.41 l=2.96
XRVB vbfr VBF VSS sky130_fd_pr__res_high_po w=1 l=15
XCBF VSS VBF VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1

* VCN: MN2 replica at 73 uA on 0.35 V of resistor, which stands for MN1's drain-source voltage;
* with OUTD at 0.4 VDD it leaves MN1 and MN2 each 80 mV or more above vdsat at ss_hot
XMPC vcnr vpc VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMCR vcnr vcnr ncr VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRCN ncr VSS VSS sky130_fd_pr__res_high_po w=1 l=14
* 5 kohm and 2 pF: the cascode gate needs less RF grounding than MN1's, and settles faster
XRVN vcnr VCN VSS sky130_fd_pr__res_high_po w=1 l=15
XCCN VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1

* VGPP: MP1 replica at 20 uA/um (MP1 runs at 9 to 22 uA/um over the corners); 100 uA so that
* the preset slews CGP in about 100 ns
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

* VREF (0.4 VDD, the loop's target for OUTD) and VRD (VDD/2, the detectors' rest level):
* one unloaded divider, 45 + 9 + 36 kohm. A wide switch, since its drop moves VRD from VDD/2
* and the tester sets VTH from VDD/2.
XMSW1 dt1 irokb VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XRR1 dt1 VRD VSS sky130_fd_pr__res_high_po w=1 l=138
XRR3 VRD VREF VSS sky130_fd_pr__res_high_po w=1 l=27.6
XRR2 VREF VSS VSS sky130_fd_pr__res_high_po w=1 l=110.4
XCRF VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=2 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5
XCRD VSS VRD VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=2 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5

* VMID: lvt follower at 0.2 mA with a mirror sink, from its own 0.4 VDD divider. A class-AB
* pair does not fit here: the pMOS half's level shifter ends below 50 mV at ss_cold.
XMSW2 dt2 enb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRM1 dt2 m0 VSS sky130_fd_pr__res_high_po w=1 l=165.6
XRM2 m0 VSS VSS sky130_fd_pr__res_high_po w=1 l=110.4
XCM0 VSS m0 VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
* level shifter; XMVP returns its 10 uA, which would otherwise lift m0 by 0.2 V
XMVN gn vpi VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVND gn gn m0 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVP m0 virf VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate bypass: the level shifter's noise would otherwise reach VMID, which is RL's RF ground
XCGNV VSS gn VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
* 20x the level shifter at L=0.5, so that DIBL at 1.98 V does not lift VMID off VREF
XMVNO VDD gn VMID VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMVS VMID virf VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XCMID VSS VMID VSS VSS sky130_fd_pr__nfet_01v8 w=2400 l=2 nf=240 ad=348 as=350.9 pd=2470 ps=2490
.ends lintu_bias
