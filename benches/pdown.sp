LINTU pdown: supply current in power-down, EN low and IREF removed
* The part runs in mission mode until 200 ns, then AMP_EN falls and IREF is removed. Between
* test runs, and in reset, the sequencer holds FBEN, RSTA and RSTB high and TRKB, ALOW and
* CMPCLK low, so mission.inc's levels stand. The tester keeps VTH at VDD/2 + 25 mV.
VEN en_t VSS pwl(0 {vdd} 200n {vdd} 200.2n 0)
REN en_t EN 100
.include mission.inc

* IREF removed: this source cancels the board's 20 uA exactly, which leaves the pin open
IOFF IREF VSS pwl(0 0 200n 0 210n 20u)

* Resolve the comparator's NOR latch. The operating point would otherwise leave it on its
* balanced solution, which draws tens of uA that a real latch never does.
.ic v(CMPQ)=0 v(CMPQB)={vdd}

* Gear integration: on the 2 us steps of the quiet part, the trapezoidal rule rang by
* 0.4 uA from point to point at ff_cold and 85 C, around a mean of 3.2 uA.
.options method=gear

* OUTD and VMID float in power-down and drift on leakage for milliseconds, so the supply
* current can still be falling at the end of the run. idd_early_ua shows how far.
.control
save i(vdd)
tran 10n 1m 0 2u
meas tran idd_avg avg i(vdd) from=0.9m to=1m
meas tran idd_early avg i(vdd) from=0.4m to=0.5m
let idd_ua = -idd_avg*1e6
let idd_early_ua = -idd_early*1e6
print idd_ua idd_early_ua
.endc
.end
