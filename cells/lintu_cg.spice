* lintu_cg: complementary common-gate stage with positive-feedback transistor
.subckt lintu_cg INN INP OUTD VMID VGN VGP VCN VCP VBF FBEN VDD VSS

* nMOS branch
* MN1 at 25 uA/um for gm/Id near 9; the inner diffusions are the source, to keep INN light
XMN1 n1 VGN INN VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=26.1 as=23.2 pd=185.2 ps=164.6
* cascode at twice the density: less drain capacitance on OUTD
XMN2 OUTD VCN n1 VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* pMOS branch, same current
* MP1 at 20 uA/um: gm/Id near 5, the most that its source capacitance allows
XMP1 p1 VGP INP VDD sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=20 ad=31.9 as=29 pd=226.4 ps=205.8
* lvt cascode keeps VCP above 0.2 V at ss_cold
XMP2 OUTD VCP p1 VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* load to the driven mid-supply node
* 240 ohm: w=5.73 l=2.94 (body 181 ohm, head 59 ohm)
XRL OUTD VMID VSS sky130_fd_pr__res_high_po w=5.73 l=2.94

* positive-feedback transistor
* 0.4 mA at L=0.5: high overdrive for linearity, and a quarter of the flicker noise of L=0.25
XMF VDD gf INN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* CF against MF's 50 fF gate keeps the gate path at 0.95
XCF OUTD gf sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 100 kohm DC feed from VBF: 1.6 MHz high-pass with CF
XRBF VBF gf VSS sky130_fd_pr__res_high_po w=0.35 l=104

* feedback disable
XMS gf fbenb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN fbenb FBEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP fbenb FBEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends lintu_cg
