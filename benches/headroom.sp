LINTU headroom: drain-source voltage above vdsat for each device of the stack
* AMP_EN from the sequencer in mission mode, through 100 ohm
VEN en_t VSS {vdd}
REN en_t EN 100
.include mission.inc

* One-finger replicas of MN1, MN2, MP1 and MP2, each terminal copied from the real device's net
* by a unity VCVS, since the extracted stage's fingers are renumbered. A replica reads as a drawn
* finger, and within 1 mV of the schematic's whole device (the kit scales its corner Vth shift by
* the instance's width). Under mismatch each replica takes a draw of its own.
EMN1D mn1_d 0 xlna.xcg.n1 0 1
EMN1G mn1_g 0 xlna.vgn 0 1
EMN1S mn1_s 0 INN 0 1
EMN1B mn1_b 0 VSS 0 1
XREPLICA_MN1 mn1_d mn1_g mn1_s mn1_b sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=1.65 as=1.65 pd=10.33 ps=10.33

EMN2D mn2_d 0 xlna.outd 0 1
EMN2G mn2_g 0 xlna.vcn 0 1
EMN2S mn2_s 0 xlna.xcg.n1 0 1
EMN2B mn2_b 0 VSS 0 1
XREPLICA_MN2 mn2_d mn2_g mn2_s mn2_b sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.65 as=1.65 pd=10.33 ps=10.33

EMP1D mp1_d 0 xlna.xcg.p1 0 1
EMP1G mp1_g 0 xlna.vgp 0 1
EMP1S mp1_s 0 INP 0 1
EMP1B mp1_b 0 VDD 0 1
XREPLICA_MP1 mp1_d mp1_g mp1_s mp1_b sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=1.65 as=1.65 pd=10.33 ps=10.33

EMP2D mp2_d 0 xlna.outd 0 1
EMP2G mp2_g 0 xlna.vcp 0 1
EMP2S mp2_s 0 xlna.xcg.p1 0 1
EMP2B mp2_b 0 VDD 0 1
XREPLICA_MP2 mp2_d mp2_g mp2_s mp2_b sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=1.65 as=1.65 pd=10.33 ps=10.33

.control
op
let mn1_mv = 1000*(@m.xreplica_mn1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xreplica_mn1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mn2_mv = 1000*(@m.xreplica_mn2.msky130_fd_pr__nfet_01v8[vds] - @m.xreplica_mn2.msky130_fd_pr__nfet_01v8[vdsat])
* pMOS: abs() takes either sign of vds and vdsat
let mp1_mv = 1000*(abs(@m.xreplica_mp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreplica_mp1.msky130_fd_pr__pfet_01v8[vdsat]))
let mp2_mv = 1000*(abs(@m.xreplica_mp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreplica_mp2.msky130_fd_pr__pfet_01v8[vdsat]))
* MN1 has 20 live fingers
let stack_ma = 20*1000*@m.xreplica_mn1.msky130_fd_pr__nfet_01v8_lvt[id]
let margin_mv = mn1_mv
if mn2_mv < margin_mv
  let margin_mv = mn2_mv
end
if mp1_mv < margin_mv
  let margin_mv = mp1_mv
end
if mp2_mv < margin_mv
  let margin_mv = mp2_mv
end
print mn1_mv mn2_mv mp1_mv mp2_mv stack_ma margin_mv

* pin levels for the datasheet
let inn_mv = 1000*v(inn)
let inp_drop_mv = 1000*(v(vdd) - v(inp))
let out_v = v(out)
let iref_v = v(iref)
print inn_mv inp_drop_mv out_v iref_v
.endc
.end
