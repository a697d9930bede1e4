LINTU mode: settling after a gain-mode change, high to low and low to high
* EN high throughout; LG changes at 100 ns. The band is the settle bench's: OUTD within 10 mV
* of VREF, OUT and the follower gate within 10 mV of their final levels, each bias node within
* 1% of its final value. VCP, which rests on VSS at slow corners and low supply, the stage's two
* switched cascode gates, which rest on a rail in one mode, and MF's gate (gf), which recharges
* through RBF after low gain, are held to 1% of VDD instead.
VEN en_t VSS {vdd}
REN en_t EN 100
.include mission.inc
* after board.inc's own value, which keeps the mode fixed
.param tlg=100n

.control
* high to low
alterparam lg=0
reset
save v(xlna.outd) v(xlna.vref) v(out) v(xlna.xbuf.gb) v(xlna.vgn) v(xlna.vcn) v(xlna.vcp) v(xlna.vbf) v(xlna.vgp) v(xlna.vmid) v(xlna.xcg.vcns) v(xlna.xcg.vcps) v(xlna.xcg.gf) v(vdd) lchp#branch
tran 0.5n 5u 0 2n

* low to high
alterparam lg=1
reset
save v(xlna.outd) v(xlna.vref) v(out) v(xlna.xbuf.gb) v(xlna.vgn) v(xlna.vcn) v(xlna.vcp) v(xlna.vbf) v(xlna.vgp) v(xlna.vmid) v(xlna.xcg.vcns) v(xlna.xcg.vcps) v(xlna.xcg.gf) v(vdd) lchp#branch
tran 0.5n 5u 0 2n

define drift(node) abs(node - node[length(node)-1])
define spread(node) drift(node)/abs(node[length(node)-1])
foreach case tran1 tran2
  setplot $case
  let span = 1e9*(time - 100e-9)
  let outd_bad = abs(v(xlna.outd) - v(xlna.vref)) gt 0.01
  let out_bad = drift(v(out)) gt 0.01
  let gate_bad = drift(v(xlna.xbuf.gb)) gt 0.01
  let bias_bad = (spread(v(xlna.vgn)) gt 0.01) + (spread(v(xlna.vcn)) gt 0.01) + (spread(v(xlna.vbf)) gt 0.01)
  let bias_bad = bias_bad + (spread(v(xlna.vgp)) gt 0.01) + (spread(v(xlna.vmid)) gt 0.01) + (spread(v(xlna.vref)) gt 0.01)
  let bias_bad = bias_bad + (drift(v(xlna.vcp)) gt 0.01*vdd)
  let bias_bad = bias_bad + (drift(v(xlna.xcg.vcns)) gt 0.01*vdd) + (drift(v(xlna.xcg.vcps)) gt 0.01*vdd)
  let bias_bad = bias_bad + (drift(v(xlna.xcg.gf)) gt 0.01*vdd)
  let outd_ns = vecmax(span*outd_bad)
  let out_ns = vecmax(span*out_bad)
  let gate_ns = vecmax(span*gate_bad)
  let bias_ns = vecmax(span*(bias_bad gt 0))
  let case_ns = vecmax(span*((outd_bad + out_bad + gate_bad + bias_bad) gt 0))
  let istack = lchp#branch
end

* a dead or wrong operating point fails: each run must end at the stack current that the other
* run starts from, the operating point of the mode that it changed to, and low gain must run the
* stack at under 80% of high gain's current (0.4 by design), or the modes are not told apart
let low_ratio = tran1.istack[length(tran1.istack)-1]/tran2.istack[0]
let high_ratio = tran2.istack[length(tran2.istack)-1]/tran1.istack[0]
let mode_ratio = tran2.istack[0]/tran1.istack[0]
let to_low_ns = tran1.case_ns
let to_high_ns = tran2.case_ns
if (abs(low_ratio - 1) > 0.2) or (mode_ratio > 0.8)
  let to_low_ns = 1e9*tran1.time[length(tran1.time)-1]
end
if (abs(high_ratio - 1) > 0.2) or (mode_ratio > 0.8)
  let to_high_ns = 1e9*tran2.time[length(tran2.time)-1]
end
let stack_low_ma = -1000*tran2.istack[0]
let stack_high_ma = -1000*tran1.istack[0]
print low_ratio high_ratio mode_ratio stack_low_ma stack_high_ma
print tran1.outd_ns tran1.out_ns tran1.gate_ns tran1.bias_ns
print tran2.outd_ns tran2.out_ns tran2.gate_ns tran2.bias_ns
let settle_ns = to_low_ns
if to_high_ns > to_low_ns
  let settle_ns = to_high_ns
end
print to_low_ns to_high_ns settle_ns
.endc
.end
