* LINTU self-test comparator: pMOS-input StrongARM latch and NOR SR latch
.subckt lintu_cmp INP INN CLK OUTP OUTN VDD VSS

* clock input inverter
XCKN clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCKP clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, on while CLK is high
XTAIL tail clkb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* input pair
* pMOS because the detectors rest at 0.1-0.3 V. W*L = 10 um2 gives about 2.6 mV
* pair sigma, and the short wide gate keeps gm/I high so the latch's share stays small.
XINP dp INP tail VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
XINN dn INN tail VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48

* cross-coupled latch
* W*L = 4 um2 each, so the latch adds about 2.4 mV to the input pair's 2.6 mV.
* The nMOS pair is lvt because at ss_cold a standard-Vt pair regenerates too
* slowly for a 5 ns decision.
XLPP xp xn dp VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XLPN xn xp dn VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XLNP xp xn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XLNN xn xp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* reset to VSS while CLK is low
XRDP dp clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRDN dn clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRXP xp clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRXN xn clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* SR latch
* xn rises when INP is above INN, and sets OUTP. Both rest low in reset, so the latch holds.
XSPN1 OUTP xp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSPN2 OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSPP1 sp xp VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XSPP2 OUTP OUTN sp VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XSNN1 OUTN xn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSNN2 OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSNP1 sn xn VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XSNP2 OUTN OUTP sn VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94

.ends lintu_cmp
