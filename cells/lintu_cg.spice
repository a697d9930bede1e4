* lintu_cg: complementary common-gate stage with positive-feedback transistor
.subckt lintu_cg INN INP OUTD VMID VGN VGP VCN VCP VBF FBEN VDD VSS

* nMOS branch
* MN1: lvt at 20 uA/um (4 mA at tt); lvt has half the flicker noise of the standard device at 200 MHz
* the inner diffusions are the source, to keep INN light
XMN1 n1 VGN INN VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=20 ad=31.9 as=29 pd=226.4 ps=205.8
* cascode at twice the density: less drain capacitance on OUTD
XMN2 OUTD VCN n1 VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

* pMOS branch, same current
* MP1 at 16 uA/um (gm 24 mS at tt): wider would load INP with more source capacitance
XMP1 p1 VGP INP VDD sky130_fd_pr__pfet_01v8 w=250 l=0.15 nf=25 ad=37.7 as=36.25 pd=267.5 ps=257.25
* lvt cascode keeps VCP near 0.37 V at ss_cold, clear of VSS
XMP2 OUTD VCP p1 VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* load to the driven mid-supply node
* 192 ohm: five 961 ohm units in parallel, the unit of the constant-gm resistor
XRL1 OUTD VMID VSS sky130_fd_pr__res_high_po w=1.41 l=2.96
XRL2 OUTD VMID VSS sky130_fd_pr__res_high_po w=1.41 l=2.96
XRL3 OUTD VMID VSS sky130_fd_pr__res_high_po w=1.41 l=2.96
XRL4 OUTD VMID VSS sky130_fd_pr__res_high_po w=1.41 l=2.96
XRL5 OUTD VMID VSS sky130_fd_pr__res_high_po w=1.41 l=2.96

* positive-feedback transistor
* 0.5 mA at L=0.5: high overdrive for linearity, and a quarter of the flicker noise of L=0.25
XMF VDD gf INN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* CF against MF's 50 fF gate keeps the gate path at 0.95
XCF OUTD gf sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 100 kohm DC feed from VBF: 1.6 MHz high-pass with CF
XRBF VBF gf VSS sky130_fd_pr__res_high_po w=0.35 l=104

* feedback disable
XMS gf fbenb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN fbenb FBEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP fbenb FBEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends lintu_cg
