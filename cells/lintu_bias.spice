* lintu_bias: constant-gm core, cascode and replica biases, VMID driver, VREF and VRD
.subckt lintu_bias IREF EN INN VGN VCN VCP VBF VGPP VMID VREF VRD IBO IBB IBD VDD VSS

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

* VGN: MNA2, a 1:45 replica of MN1 at its density, with its source on INN like MN1's, so that the
* stack current does not follow the IR drop of the board's choke. Its gate and drain reach INN's
* RF only through XRGN and CGN, which keeps its noise and XMPA2's mostly off the input (0.12 dB of
* NF at tt); a larger replica matches better but costs more NF.
XMPA2 vgr vpc VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.38 pd=42.9 ps=47.19
XMNA2 vgr vgr INN VSS sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.15 nf=2 ad=0.638 as=1.276 pd=4.98 ps=9.96
XMEB2 vgr enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2.8 kohm and 8.4 pF (7 MHz): VGN within 1% shortly after VGP's preset; the cap is MN1's RF ground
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

* VCP, MP2's gate: VDD less the drop on XRQ, MP2's Vsg (XMQR at MP2's density, 45 uA at tt) and
* XMQF's Vgs. That leaves MP1 about 0.1 V plus an lvt Vgs, and MP2 all the rest of the room above
* OUTD, which grows with VDD and temperature. Where the chain asks for less than 0 V (slow, low
* supply) XMQF turns off and XMQT holds VCP at VSS.
* The chain is fed through XMQE on vpc, so only once the core runs, and VCP rests at VSS while
* disabled. Parked near VDD instead, VCP took 0.3 to 0.5 us to fall back through XMQT after enable,
* and MP2 starved MP1 meanwhile. XRQ's length allows for XMQE's drop.
XMQE vq vpc VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
XRQ vq q VSS sky130_fd_pr__res_high_po w=1 l=5.4
XMQR m m q VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMQS m vgc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMQF vq m VCP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQT VCP vgc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQM m enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQP VCP enb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MP2's RF ground, 4.2 pF to VDD: p1 rides on INP, which the choke holds to VDD
XCCP VDD VCP VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=4 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1

* VGPP: MP1 replica (XMPG) under an MP2 replica on VCP, at MP1's density, so that its drain sits
* where MP1's does. A bare diode, at two to three times MP1's drain-source voltage, put VGPP 45 to
* 73 mV above VGP's final level at the slow corners, and the loop then slewed that off at 0.22 V/us.
* The sink mirrors the core. XMNG, cascoded on VCN, sets the level; XMNGP is bare, and its current
* at a high VGPP brings CGP down from VDD within the preset.
XMNG ngr vgc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=0.87 as=1.16 pd=6.87 ps=9.16
XMNGC VGPP VCN ngr VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.87 ps=7.74
XMNGP VGPP vgc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMPGC VGPP VCP pgr VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=13.74 ps=27.48
XMPG pgr VGPP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=13.74 ps=27.48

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
* power-down: VREF to VDD while IREF is absent. The loop parks VGP at VDD, and with VREF at VSS its
* pair conducts backwards from VGP into the tail and on into the mirror (30 to 90 uA).
XMRI irok irokb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRJ irok irokb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRU VREF irok VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
XRR2 VREF db VSS sky130_fd_pr__res_high_po w=1 l=110.4
* bottom switch, so that VREF can be parked at VDD in power-down; about 60 ohm against the leg's 41 kohm
XMSB db irok VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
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
