lintu_cg alone: input conductance at the pads' node, 600 MHz, feedback on and off
* The bias block sets VGN, VCN, VBF and VMID as on the chip. The operating-point loop and the
* board are ideal here (a characterisation fixture): BOP holds OUTD at VREF through VGP, the
* chokes are 1 H with the board's DC resistance, and 1 F ties INP to INN for AC.
* Known answer: a 50 ohm resistor from INN to VSS in place of XDUT reads gin_fb_ms = 20 at tt and ff_cold.
.include ../cells/lintu_bias.spice
.param rch={2*3.14159265*170e6*135n/30}

VVSS VSS 0 0
VDD VDD VSS {vdd}
IREF VSS IREF 20u
VEN EN VSS {vdd}
VFB FBEN VSS {vdd}
XBIAS IREF EN VGN VCN VBF VGPP VMID VREF VRD IBO IBB IBD VDD VSS lintu_bias

* mirror outputs of the other blocks, held near their working voltages
VIBO VDD IBO 0.6
VIBB IBB VSS 0.6
VIBD IBD VSS 0.6

* operating-point loop, open at RF; the swing is limited so that the solver cannot park VGP
* tens of volts below ground, where the pMOS model folds back
BOP vgpx VSS V = v(VGPP) + 0.6 * tanh(200 * (v(OUTD) - v(VREF)))
RGP vgpx VGP 1k
CGP VGP VSS 1u

* input: AC drive at INN, chokes to the rails, INP tied to INN
VIN drive VSS dc 0 ac 1
CIN drive INN 1
LCHN INN lchn 1
RCHN lchn VSS {rch}
CC INN INP 1
LCHP INP lchp 1
RCHP lchp VDD {rch}
XDUT INN INP OUTD VMID VGN VGP VCN VBF FBEN VDD VSS lintu_cg

.control
ac lin 1 600e6 600e6
let gin = 1000 * real(-i(vin) / v(drive))
echo "gin_fb_ms = $&gin"
alter vfb dc = 0
ac lin 1 600e6 600e6
let gin = 1000 * real(-i(vin) / v(drive))
echo "gin_nofb_ms = $&gin"
.endc
.end
