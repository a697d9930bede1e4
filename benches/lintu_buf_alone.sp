LINTU buffer alone: follower gain from OUTD to OUT into the mixer and detector loads
* Known answer: with a 1 kohm resistor in place of XBUF the deck prints gain_900_db = -16.73
* (first-order RC, 1 kohm into 1.2 pF at 900 MHz).
VVSS VSS 0 0
VDD VDD VSS {vdd}

* ideal bias sources: this is a characterisation fixture for the cell by itself
VOD od_t VSS dc {0.5*vdd} ac 1
ROD od_t OUTD 320
VEN en_t VSS {vdd}
REN en_t EN 100
IIBB VDD IBB 20u
XBUF OUTD OUT EN IBB VDD VSS lintu_buf

* mixer, and the detector pair's budget
CMIX OUT VSS 1p
CPKD OUT VSS 0.2p

.control
op
let out_dc_v = v(out)
print out_dc_v
ac lin 74 170e6 900e6
let gain = db(v(out)/v(outd))
meas ac gain_900_db find gain at=900e6
meas ac gain_170_db find gain at=170e6
.endc
.end
