LINTU ptest: production self-test, whole circuit on transistors with the sequencer in d_cosim
.include ../cells/lintu_ana.spice
.include board.inc
.include seq.inc
VVSS VSS 0 0
VDD VDD VSS {vdd}

* tester: 500 MHz tone at -23 dBm available (45 mV EMF peak), VTH = VDD/2 + dTH through 1 kohm
.param vtone=44.7m dth=18m
VVTH vth_t VSS {vdd/2+dth}
RVTH vth_t VTH 1k
CVTH vth_t VSS 100p

* tester logic through 100 ohm with 200 ps edges: 10 MHz clock, reset, test start
VCLK clk_t VSS pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
RCLK clk_t CLK 100
VRST rst_t VSS pwl(0 0 150n 0 150.2n {vdd})
RRST rst_t RST_N 100
VTST tst_t VSS pwl(0 0 320n 0 320.2n {vdd})
RTST tst_t TEST 100
VENQ enq_t VSS 0
RENQ enq_t EN_REQ 100
VLGQ lgq_t VSS 0
RLGQ lgq_t LG_REQ 100

XSEQ CLK RST_N TEST EN_REQ LG_REQ CMPQ EN FBEN LG RSTA RSTB TRKB CMPCLK ALOW RES0 RES1 RES2 RES3 RES4 DONE VDD VSS lintu_seq_die
XLNA INN INP OUT IREF EN FBEN LG VTH RSTA RSTB TRKB ALOW CMPCLK CMPQ CMPQB VDD VSS lintu_ana
CQB CMPQB VSS 10f
CRES0 RES0 VSS 10f
CRES1 RES1 VSS 10f
CRES2 RES2 VSS 10f
CRES3 RES3 VSS 10f
CRES4 RES4 VSS 10f
CDONE DONE VSS 10f

.control
save v(vdd) v(res0) v(res1) v(res2) v(res3) v(res4) v(done) v(cmpclk) v(xlna.vdet) v(xlna.vrefd) v(out) v(en) v(lg)
tran 50p 9.5u 0 50p

* strobes in OFF, NOFB and FB, FB again with A at its lower gain, then LG; the window is the
* comparator input just before each
meas tran t_off when v(cmpclk)=0.9 rise=1
meas tran t_nofb when v(cmpclk)=0.9 rise=2
meas tran t_fb when v(cmpclk)=0.9 rise=3
meas tran t_fb2 when v(cmpclk)=0.9 rise=4
meas tran t_lg when v(cmpclk)=0.9 rise=5
let diff = v(xlna.vdet) - v(xlna.vrefd)
meas tran w_off find diff at={t_off - 1n}
meas tran w_nofb find diff at={t_nofb - 1n}
meas tran w_fb find diff at={t_fb - 1n}
meas tran w_fb2 find diff at={t_fb2 - 1n}
meas tran w_lg find diff at={t_lg - 1n}
let window_off_mv = w_off*1000
let window_nofb_mv = w_nofb*1000
let window_fb_mv = w_fb*1000
let window_fb2_mv = w_fb2*1000
let window_lg_mv = w_lg*1000
print window_off_mv window_nofb_mv window_fb_mv window_fb2_mv window_lg_mv

* OUT swing just before the NOFB, both FB and the LG strobes
meas tran out_nofb_pp pp v(out) from={t_nofb - 200n} to={t_nofb - 1n}
meas tran out_fb_pp pp v(out) from={t_fb - 200n} to={t_fb - 1n}
meas tran out_fb2_pp pp v(out) from={t_fb2 - 200n} to={t_fb2 - 1n}
meas tran out_lg_pp pp v(out) from={t_lg - 200n} to={t_lg - 1n}

* read the word at the end of the run; 5'b00110 expected, all five bits count against a run with no done
meas tran r0 find v(res0) at=9.45u
meas tran r1 find v(res1) at=9.45u
meas tran r2 find v(res2) at=9.45u
meas tran r3 find v(res3) at=9.45u
meas tran r4 find v(res4) at=9.45u
meas tran rd find v(done) at=9.45u
meas tran vsup find v(vdd) at=9.45u
let b0 = r0 gt 0.5*vsup
let b1 = r1 gt 0.5*vsup
let b2 = r2 gt 0.5*vsup
let b3 = r3 gt 0.5*vsup
let b4 = r4 gt 0.5*vsup
let result_word = b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4
let bit_errors = b0 + (1 - b1) + (1 - b2) + b3 + b4
if rd < 0.5*vsup
  let bit_errors = 5
end
print result_word
print bit_errors
.endc
.end
