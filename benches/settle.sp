LINTU settle: operating point from enable, supply already up
* AMP_EN rises at 100 ns through 100 ohm; its DC value (enabled) gives the design operating point
VEN en_t VSS dc {vdd} pwl(0 0 100n 0 100.2n {vdd})
REN en_t EN 100
.include mission.inc

.control
op
save v(xlna.outd) v(xlna.vref) v(xlna.vgn) v(xlna.vcn) v(xlna.vbf) v(xlna.vgp) v(xlna.vmid) lchp#branch
tran 0.5n 5u 0 2n
let t0 = 100e-9
let outd = v(xlna.outd)
let bad = abs(outd - v(xlna.vref)) gt 0.01

* each bias node within 1% of its 5 us value
let node = v(xlna.vgn)
let bad = bad + (abs(node - node[length(node)-1]) gt 0.01*abs(node[length(node)-1]))
let node = v(xlna.vcn)
let bad = bad + (abs(node - node[length(node)-1]) gt 0.01*abs(node[length(node)-1]))
let node = v(xlna.vbf)
let bad = bad + (abs(node - node[length(node)-1]) gt 0.01*abs(node[length(node)-1]))
let node = v(xlna.vgp)
let bad = bad + (abs(node - node[length(node)-1]) gt 0.01*abs(node[length(node)-1]))
let node = v(xlna.vmid)
let bad = bad + (abs(node - node[length(node)-1]) gt 0.01*abs(node[length(node)-1]))
let node = v(xlna.vref)
let bad = bad + (abs(node - node[length(node)-1]) gt 0.01*abs(node[length(node)-1]))
let last_bad = vecmax(time * (bad gt 0))
let settle_ns = (last_bad - t0)*1e9

* a dead or wrong operating point fails: the run length stands instead
let istack = lchp#branch
let istack_end = istack[length(istack)-1]
let istack_op = op1.lchp#branch
let stack_ratio = istack_end/istack_op
if abs(stack_ratio - 1) > 0.2
  let settle_ns = 5000
end
let vref_end = v(xlna.vref)
let outd_error_mv = (outd[length(outd)-1] - vref_end[length(outd)-1])*1000
print stack_ratio
print outd_error_mv
print settle_ns
.endc
.end
