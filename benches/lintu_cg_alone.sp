lintu_cg alone: input conductance of the stage at INN on the board, 600 MHz, feedback on and off
* Known answer: a 50 ohm resistor from inn_pin to VSS in place of XDUT reads gin_fb_ms = 20
* at tt and ff_cold (tests/test_cg_alone_bench.py).
.include ../cells/lintu_bias.spice
.include ../cells/lintu_opl.spice
.include ../cells/lintu_buf.spice
.include board.inc

VVSS VSS 0 0
VDD VDD VSS {vdd}
VEN EN VSS {vdd}
VFB FBEN VSS {vdd}
VLG LG VSS 0

XBIAS IREF EN INN VGN VCN VCP VBF VGPP VMID VREF VRD IBO IBB IBD VDD VSS lintu_bias
XOPL OUTD VREF VGP VGPP EN IBO VDD VSS lintu_opl

* The whole buffer is kept, with the mixer (board.inc) and the detectors' 0.2 pF on OUT, because
* its input load on OUTD changes what MF and CN feed back to INN (1.8 mS of gin_fb_ms at tt).
XBUF OUTD OUT EN IBB VDD VSS lintu_buf
CPKD OUT VSS 0.2p

* detectors' bleed near its working voltage
VIBD IBD VSS 0.6

* Probes at the stage's own pins: the board's pads, chokes and CC carry their currents outside them.
* Both pins count, since with feedback on INN alone reads about 1 mS and INP the rest.
VPRN INN inn_pin 0
VPRP INP inp_pin 0
XDUT inn_pin inp_pin OUTD VMID VGN VGP VCN VCP VBF FBEN LG VDD VSS lintu_cg

.control
ac lin 1 600e6 600e6
let gin = 1000 * real((i(vprn) + i(vprp)) / v(inn))
echo "gin_fb_ms = $&gin"
alter vfb dc = 0
ac lin 1 600e6 600e6
let gin = 1000 * real((i(vprn) + i(vprp)) / v(inn))
echo "gin_nofb_ms = $&gin"
.endc
.end
