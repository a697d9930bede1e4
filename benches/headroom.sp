LINTU headroom: drain-source voltage above vdsat for each device of the stack
* AMP_EN from the sequencer in mission mode, through 100 ohm
VEN en_t VSS {vdd}
REN en_t EN 100
.include mission.inc

* One-finger replicas of both halves of MN1, MN2, MP1 and MP2, each terminal copied from the real device's net
* by a unity VCVS, since the extracted stage's fingers are renumbered. A replica reads as a drawn
* finger, and within 1 mV of the schematic's whole device (the kit scales its corner Vth shift by
* the instance's width). Under mismatch each replica takes a draw of its own.
EMN1AD mn1a_d 0 xlna.xcg.n1a 0 1
EMN1AG mn1a_g 0 xlna.vgn 0 1
EMN1AS mn1a_s 0 INN 0 1
EMN1AB mn1a_b 0 VSS 0 1
XREPLICA_MN1A mn1a_d mn1a_g mn1a_s mn1a_b sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=1.65 as=1.65 pd=10.33 ps=10.33

EMN1BD mn1b_d 0 xlna.xcg.n1b 0 1
EMN1BG mn1b_g 0 xlna.vgn 0 1
EMN1BS mn1b_s 0 INN 0 1
EMN1BB mn1b_b 0 VSS 0 1
XREPLICA_MN1B mn1b_d mn1b_g mn1b_s mn1b_b sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=1.65 as=1.65 pd=10.33 ps=10.33

EMN2AD mn2a_d 0 xlna.outd 0 1
EMN2AG mn2a_g 0 xlna.vcn 0 1
EMN2AS mn2a_s 0 xlna.xcg.n1a 0 1
EMN2AB mn2a_b 0 VSS 0 1
XREPLICA_MN2A mn2a_d mn2a_g mn2a_s mn2a_b sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.65 as=1.65 pd=10.33 ps=10.33

EMN2BD mn2b_d 0 xlna.outd 0 1
EMN2BG mn2b_g 0 xlna.xcg.vcns 0 1
EMN2BS mn2b_s 0 xlna.xcg.n1b 0 1
EMN2BB mn2b_b 0 VSS 0 1
XREPLICA_MN2B mn2b_d mn2b_g mn2b_s mn2b_b sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.65 as=1.65 pd=10.33 ps=10.33

EMP1AD mp1a_d 0 xlna.xcg.p1a 0 1
EMP1AG mp1a_g 0 xlna.vgp 0 1
EMP1AS mp1a_s 0 INP 0 1
EMP1AB mp1a_b 0 VDD 0 1
XREPLICA_MP1A mp1a_d mp1a_g mp1a_s mp1a_b sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=1.65 as=1.65 pd=10.33 ps=10.33

EMP1BD mp1b_d 0 xlna.xcg.p1b 0 1
EMP1BG mp1b_g 0 xlna.vgp 0 1
EMP1BS mp1b_s 0 INP 0 1
EMP1BB mp1b_b 0 VDD 0 1
XREPLICA_MP1B mp1b_d mp1b_g mp1b_s mp1b_b sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=1.65 as=1.65 pd=10.33 ps=10.33

EMP2AD mp2a_d 0 xlna.outd 0 1
EMP2AG mp2a_g 0 xlna.vcp 0 1
EMP2AS mp2a_s 0 xlna.xcg.p1a 0 1
EMP2AB mp2a_b 0 VDD 0 1
XREPLICA_MP2A mp2a_d mp2a_g mp2a_s mp2a_b sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=1.65 as=1.65 pd=10.33 ps=10.33

EMP2BD mp2b_d 0 xlna.outd 0 1
EMP2BG mp2b_g 0 xlna.xcg.vcps 0 1
EMP2BS mp2b_s 0 xlna.xcg.p1b 0 1
EMP2BB mp2b_b 0 VDD 0 1
XREPLICA_MP2B mp2b_d mp2b_g mp2b_s mp2b_b sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=1.65 as=1.65 pd=10.33 ps=10.33

.control
op
let mn1a_mv = 1000*(@m.xreplica_mn1a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xreplica_mn1a.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mn1b_mv = 1000*(@m.xreplica_mn1b.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xreplica_mn1b.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mn2a_mv = 1000*(@m.xreplica_mn2a.msky130_fd_pr__nfet_01v8[vds] - @m.xreplica_mn2a.msky130_fd_pr__nfet_01v8[vdsat])
let mn2b_mv = 1000*(@m.xreplica_mn2b.msky130_fd_pr__nfet_01v8[vds] - @m.xreplica_mn2b.msky130_fd_pr__nfet_01v8[vdsat])
* pMOS: abs() takes either sign of vds and vdsat
let mp1a_mv = 1000*(abs(@m.xreplica_mp1a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreplica_mp1a.msky130_fd_pr__pfet_01v8[vdsat]))
let mp1b_mv = 1000*(abs(@m.xreplica_mp1b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreplica_mp1b.msky130_fd_pr__pfet_01v8[vdsat]))
let mp2a_mv = 1000*(abs(@m.xreplica_mp2a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreplica_mp2a.msky130_fd_pr__pfet_01v8[vdsat]))
let mp2b_mv = 1000*(abs(@m.xreplica_mp2b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreplica_mp2b.msky130_fd_pr__pfet_01v8[vdsat]))
* MN1's live fingers: 8 in A, 12 in B
let stack_ma = 1000*(8*@m.xreplica_mn1a.msky130_fd_pr__nfet_01v8_lvt[id] + 12*@m.xreplica_mn1b.msky130_fd_pr__nfet_01v8_lvt[id])

* the least margin; in low gain (LG high) the B halves carry no current and are left out
let low_gain = v(lg) gt 0.5*v(vdd)
let margin_mv = mn1a_mv
if mn2a_mv < margin_mv
  let margin_mv = mn2a_mv
end
if mp1a_mv < margin_mv
  let margin_mv = mp1a_mv
end
if mp2a_mv < margin_mv
  let margin_mv = mp2a_mv
end
if low_gain = 0
  if mn1b_mv < margin_mv
    let margin_mv = mn1b_mv
  end
  if mn2b_mv < margin_mv
    let margin_mv = mn2b_mv
  end
  if mp1b_mv < margin_mv
    let margin_mv = mp1b_mv
  end
  if mp2b_mv < margin_mv
    let margin_mv = mp2b_mv
  end
end
print mn1a_mv mn1b_mv mn2a_mv mn2b_mv mp1a_mv mp1b_mv mp2a_mv mp2b_mv stack_ma low_gain margin_mv

* pin levels for the datasheet
let inn_mv = 1000*v(inn)
let inp_drop_mv = 1000*(v(vdd) - v(inp))
let out_v = v(out)
let iref_v = v(iref)
print inn_mv inp_drop_mv out_v iref_v
.endc
.end
