LINTU headroom: drain-source voltage above vdsat for each device of the stack
* AMP_EN from the sequencer in mission mode, through 100 ohm
VEN en_t VSS {vdd}
REN en_t EN 100
.include mission.inc

.control
op
let mn1_mv = 1000*(@m.xlna.xcg.xmn1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xlna.xcg.xmn1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mn2_mv = 1000*(@m.xlna.xcg.xmn2.msky130_fd_pr__nfet_01v8[vds] - @m.xlna.xcg.xmn2.msky130_fd_pr__nfet_01v8[vdsat])
* pMOS: the model gives vds negative and vdsat positive
let mp1_mv = 1000*(abs(@m.xlna.xcg.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xlna.xcg.xmp1.msky130_fd_pr__pfet_01v8[vdsat]))
let mp2_mv = 1000*(abs(@m.xlna.xcg.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xlna.xcg.xmp2.msky130_fd_pr__pfet_01v8[vdsat]))
let stack_ma = 1000*@m.xlna.xcg.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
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
.endc
.end
