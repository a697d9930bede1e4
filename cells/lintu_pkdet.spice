* LINTU self-test peak detectors A (attenuated OUT) and B (tracks and holds OUT)
.subckt lintu_pkdet IN VREF VTH RSTA RSTB TRKB ALOW IBD VDET VREFD VDD VSS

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
XALON alow_n ALOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XALOP alow_n ALOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XALO2N alow_on alow_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XALO2P alow_on alow_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* A's hold switch enable, low while TRKB or RSTA is high
XHENP1 hen_p trkb_on VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XHENP2 hold_a rsta_on hen_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XHENN1 hold_a trkb_on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHENN2 hold_a rsta_on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bleed mirror, 50:1 from IBD
* 0.1 uA keeps the follower in weak inversion, where its conversion loss is least.
* Long units keep the bleed in saturation down to the 0.15 V rest level at ss_cold.
XIBD IBD IBD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=15.95 pd=114.5 ps=125.95
XBLEED src IBD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VTH decoupling behind the board's 1 kohm
XCVTH VTH VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* preamplifier bias
* IBD's mirror sinks 4 uA from a 1/10 replica of the input device, which sets
* about 40 uA in the preamplifier whenever IBD is on.
XPSINK pbias IBD VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=4 nf=8 ad=11.6 as=14.5 pd=91.6 ps=114.5
XPREP pbias pbias prep VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRPREP VDD prep VSS sky130_fd_pr__res_high_po w=0.35 l=5
XRPBIAS pbias nx VSS sky130_fd_pr__res_high_po w=0.35 l=50

* input coupling, with the shunt capacitor switched in for A
* A's gain is 0.88 of B's (k = 0.86 against B's 0.975).
XCIN IN nx sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8
XCSH nx nsh sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XSHSW nsh trkb_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* A's lower gain for the second FB strobe, 0.47 of B's: ALOW switches it in while A is cleared.
* The switch is wide, so that the ratio is set by the capacitors and not by its on-resistance.
XCSL nx nsl sky130_fd_pr__cap_mim_m3_1 w=9.3 l=9.3
XSLSW nsl alow_on VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* preamplifier, degenerated pMOS common source
* The gain of about 2 lifts the tone well above the follower's thermal voltage,
* where its conversion is high, while dTH reaches the gate at unity. The positive
* peak at ny comes from a rise in current, so it never clips at cutoff.
XPAMP ny nx psrc VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=10 ad=1.45 as=1.74 pd=15.8 ps=19.0
XRDEG VDD psrc VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
XRLOAD ny VSS VSS sky130_fd_pr__res_high_po w=0.35 l=28
XCGATE ny ng sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* gate bias, VREF for A and VTH for B
* The resistor carries no DC current, so the follower gate sits exactly at the
* selected level and the two rest levels differ by the follower's gain times dTH.
XRG ng nbias VSS sky130_fd_pr__res_high_po w=0.35 l=50
XSRN nbias trkb_n VREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSRP nbias trkb_on VREF VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSTN nbias trkb_on VTH VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSTP nbias trkb_n VTH VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* follower shared by A and B
* A and B never charge at the same time (A after RSTA falls, B while TRKB is
* high), so one follower and one bleed serve both and their offsets cancel.
XFOL VDD ng src VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold switches
XHA src hold_a VDET VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHB src trkb_on VREFD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clear switches
XCLRA VDET rsta_on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCLRB VREFD rstb_on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold capacitors
* 0.25 pF with 0.1 uA: about 0.8 mV of ripple at 500 MHz and a recharge constant near 70 ns.
XCHA VDET VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCHB VREFD VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11

.ends lintu_pkdet
