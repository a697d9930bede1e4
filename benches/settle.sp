LINTU settle: operating point from enable, supply already up
* AMP_EN through 100 ohm; its DC value (enabled) gives the design operating point.
* dip=0: EN rises at 100 ns from the disabled state. dip=1: the transient starts
* enabled and EN is low from 100 to 250 ns.
.param dip=0
VEN en_t VSS dc {vdd} pwl(0 {dip*vdd} 100n {dip*vdd} 100.2n {vdd-dip*vdd} 250n {vdd-dip*vdd} 250.2n {vdd})
REN en_t EN 100
.include mission.inc

.control
op

* start, judged from the enable
save v(xlna.outd) v(xlna.vref) v(out) v(xlna.xbuf.gb) v(xlna.vgn) v(xlna.vcn) v(xlna.vbf) v(xlna.vgp) v(xlna.vmid) v(xlna.xcg.gf) v(vdd) lchp#branch
tran 0.5n 5u 0 2n
let t0 = 100e-9

* dip, judged from EN's return, final values 5 us after it
alterparam dip=1
reset
save v(xlna.outd) v(xlna.vref) v(out) v(xlna.xbuf.gb) v(xlna.vgn) v(xlna.vcn) v(xlna.vbf) v(xlna.vgp) v(xlna.vmid) v(xlna.xcg.gf) v(vdd) lchp#branch
tran 0.5n 5.25u 0 2n
let t0 = 250e-9

* settling band: OUTD within 10 mV of VREF, OUT and the follower gate within 10 mV
* of their final levels, each bias node within 1% of its final value
define drift(node) abs(node - node[length(node)-1])
define spread(node) drift(node)/abs(node[length(node)-1])
foreach case tran1 tran2
  setplot $case
  let span = 1e9*(time - t0)
  let outd_bad = abs(v(xlna.outd) - v(xlna.vref)) gt 0.01
  let out_bad = drift(v(out)) gt 0.01
  let gate_bad = drift(v(xlna.xbuf.gb)) gt 0.01
  let bias_bad = (spread(v(xlna.vgn)) gt 0.01) + (spread(v(xlna.vcn)) gt 0.01) + (spread(v(xlna.vbf)) gt 0.01)
  let bias_bad = bias_bad + (spread(v(xlna.vgp)) gt 0.01) + (spread(v(xlna.vmid)) gt 0.01) + (spread(v(xlna.vref)) gt 0.01)
  let bias_bad = bias_bad + (drift(v(xlna.xcg.gf)) gt 0.01*vdd)
  let outd_ns = vecmax(span*outd_bad)
  let out_ns = vecmax(span*out_bad)
  let gate_ns = vecmax(span*gate_bad)
  let bias_ns = vecmax(span*(bias_bad gt 0))
  let case_ns = vecmax(span*((outd_bad + out_bad + gate_bad + bias_bad) gt 0))

* a dead or wrong operating point fails: the run length stands instead
  let istack = lchp#branch
  let stack_ratio = istack[length(istack)-1]/op1.lchp#branch
  if abs(stack_ratio - 1) > 0.2
    let case_ns = 1e9*time[length(time)-1]
  end
end

let outd = tran1.v(xlna.outd)
let vref = tran1.v(xlna.vref)
let outd_error_mv = 1000*(outd[length(outd)-1] - vref[length(vref)-1])
let stack_ratio_start = tran1.stack_ratio
let stack_ratio_dip = stack_ratio
let start_outd_ns = tran1.outd_ns
let start_out_ns = tran1.out_ns
let start_gate_ns = tran1.gate_ns
let start_bias_ns = tran1.bias_ns
let dip_outd_ns = outd_ns
let dip_out_ns = out_ns
let dip_gate_ns = gate_ns
let dip_bias_ns = bias_ns
let settle_start_ns = tran1.case_ns
let settle_dip_ns = case_ns
let settle_ns = settle_start_ns
if settle_dip_ns > settle_start_ns
  let settle_ns = settle_dip_ns
end
print stack_ratio_start stack_ratio_dip outd_error_mv
print start_outd_ns start_out_ns start_gate_ns start_bias_ns
print dip_outd_ns dip_out_ns dip_gate_ns dip_bias_ns
print settle_start_ns settle_dip_ns settle_ns
.endc
.end
