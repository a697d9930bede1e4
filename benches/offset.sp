LINTU comparator offset: slow differential ramp, clocked decisions
.include ../cells/lintu_cmp.spice

* ramp and strobe timing
* The ramp holds at -span for the first two strobes, so that a latch which
* powers up high is cleared before the first decision that is read.
.param period=40n
.param delay=20n
.param step=0.1m
.param span=20m
.param strobes={2*span/step}
.param start={delay+2*period}
.param stop={start+strobes*period+period}

VDD vdd 0 {vdd}

* rest common mode from a replica of the detector follower and bleed
VREF vref 0 {vdd/2}
XREPLICA vdd vref cm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
IBLEED cm 0 0.1u
CREPLICA cm 0 0.25p

* differential ramp, split evenly about the common mode
VRAMP vd 0 pwl(0 {-span} {start} {-span} {start+strobes*period} {span} {stop} {span})
BINP srcp 0 v=v(cm)+0.5*v(vd)
BINN srcn 0 v=v(cm)-0.5*v(vd)

* source impedance of a held detector
RSRCP srcp inp 10k
RSRCN srcn inn 10k
CHOLDP inp 0 0.25p
CHOLDN inn 0 0.25p

* clock from the sequencer
VCLK clksrc 0 pulse(0 {vdd} {delay} 200p 200p 10n {period})
RCLK clksrc clk 100

XDUT inp inn clk outp outn vdd 0 lintu_cmp

* next-stage inverters
XLPN outpb outp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLPP outpb outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLNN outnb outn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLNP outnb outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

.tran 50p {stop}
.save v(outp) v(cm)

* The first strobe that gives OUTP = 1 is found from the time OUTP rises. The
* offset lies half a step below the differential at that strobe. A rise that
* never comes (offset beyond the span) fails the measure and with it vos_mv.
.meas tran tflip when v(outp)={vdd/2} rise=1 td={start}
.meas tran vcm find v(cm) at={start}
.meas tran vos_mv param='1e3*(-span+(floor((tflip-delay)/period)*period+delay-start)*step/period-0.5*step)'

.end
