* LINTU board and tester: 50 ohm source, DC block, pads, chokes, mixer load, IREF
* Nodes: src (source EMF), INN, INP, OUT. lch is the choke inductance.
.param lch=135n vtone=0 srcac=1 vtone2=0
* gain mode: 0 high, 1 low; no mode change unless a deck moves tlg
.param lg=0 tlg=1
* pad and ESD capacitance, 0.4 to 0.6 pF over the pad's tolerance
.param cpad=0.5p
.param rch={2*3.14159265*170e6*lch/30}

* source and DC block
* RS is noiseless. The noise benches count the source's 4kT0Rs at 290 K in
* their NF formula, whatever the corner temperature.
VSRC src src2 dc 0 ac {srcac} sin(0 {vtone} 500e6)
* second tone generator in series, off unless a two-tone deck sets vtone2
VSRC2 src2 VSS dc 0 sin(0 {vtone2} 610e6)
RS src sdc 50 noisy=0
CDC sdc INN 1n

* pads (pad and ESD), coupling capacitor between the two
CPADN INN VSS {cpad}
CPADP INP VSS {cpad}
CC INN INP 1n

* chokes, Q of 30 at 170 MHz
LCHN INN lchn {lch}
RCHN lchn VSS {rch}
LCHP INP lchp {lch}
RCHP lchp VDD {rch}

* mixer load and bias reference
CMIX OUT VSS 1p
IREF VSS IREF 20u
