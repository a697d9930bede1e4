* LINTU kick: the rest of the start-up kick bench; the deck sets OUTD's initial rail
* enabled from the start; the operating point is solved with OUTD held at the rail,
* so the loop starts wound up against it and is released at t = 0
VEN en_t VSS {vdd}
REN en_t EN 100
.include mission.inc

.control
op
save v(xlna.outd) v(xlna.vref) lchp#branch
tran 0.5n 4u 0 2n
let t_release = 0
let outd = v(xlna.outd)
meas tran outd_start find v(xlna.outd) at=0
let bad = abs(outd - v(xlna.vref)) gt 0.01
let last_bad = vecmax(time * (bad gt 0))
let recover_ns = (last_bad - t_release)*1e9
let istack_ref = op1.lchp#branch
let istack = lchp#branch
let stack_ratio = istack[length(istack)-1]/istack_ref
if abs(stack_ratio - 1) > 0.2
  let recover_ns = 4000
end
print stack_ratio
print recover_ns
.endc
.end
