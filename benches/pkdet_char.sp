LINTU peak detectors and comparator through the three test states
.include ../cells/lintu_pkdet.spice
.include ../cells/lintu_cmp.spice

* tone and threshold
.param nofb=115m
.param fb=158m
.param dth=15m
.param level_off=0.5
.param level_on=0.75
.param ibd=5u

VDD vdd 0 {vdd}
VREF vref 0 {vdd/2}
VTHSRC thsrc 0 {vdd/2+dth}
RTH thsrc vth 1k
IBD vdd ibd {ibd}

* amplifier output: 40 ohm follower into the 1 pF mixer
* OUT moves from its off level to its on level when the amplifier is enabled at 2 us.
VAMP amp 0 pwl(0 0 2u 0 2.1u {nofb} 4u {nofb} 4.1u {fb})
VLEVEL level 0 pwl(0 {level_off} 2u {level_off} 2.1u {level_on})
BOUT outsrc 0 v=v(level)+v(amp)*sin(2*3.14159265*500e6*time)
ROUT outsrc out 40
CMIXER out 0 1p

* sequencer outputs through 100 ohm, 200 ps edges
VRSTA rstasrc 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0 2u 0 2.0002u {vdd} 3u {vdd} 3.0002u 0 4u 0 4.0002u {vdd} 5u {vdd} 5.0002u 0)
VRSTB rstbsrc 0 pwl(0 {vdd} 0.4u {vdd} 0.4002u 0)
VTRKB trkbsrc 0 pwl(0 0 0.4u 0 0.4002u {vdd} 1u {vdd} 1.0002u 0 3.6u 0 3.6002u {vdd} 4u {vdd} 4.0002u 0)
VCLK clksrc 0 pwl(0 0 1.4u 0 1.4002u {vdd} 1.5u {vdd} 1.5002u 0 3.4u 0 3.4002u {vdd} 3.5u {vdd} 3.5002u 0 5.4u 0 5.4002u {vdd} 5.5u {vdd} 5.5002u 0)
RRSTA rstasrc rsta 100
RRSTB rstbsrc rstb 100
RTRKB trkbsrc trkb 100
RCLK clksrc clk 100

XDUT out vref vth rsta rstb trkb 0 ibd vdet vrefd vdd 0 lintu_pkdet
XCMP vdet vrefd clk outp outn vdd 0 lintu_cmp

* sequencer input load
CQ outp 0 10f
CQB outn 0 10f

.tran 20p 6u 0 20p
.save v(vdet) v(vrefd) v(outp) v(xdut.ng) v(xdut.src) v(out)

* detector levels just before each strobe
.meas tran a_off find v(vdet) at=1.398u
.meas tran b_off find v(vrefd) at=1.398u
.meas tran a_nofb find v(vdet) at=3.398u
.meas tran b_nofb find v(vrefd) at=3.398u
.meas tran a_fb find v(vdet) at=5.398u
.meas tran b_fb find v(vrefd) at=5.398u
.meas tran diff_off_mv param='1e3*(a_off-b_off)'
.meas tran diff_nofb_mv param='1e3*(a_nofb-b_nofb)'
.meas tran diff_fb_mv param='1e3*(a_fb-b_fb)'

* latched bits at the end of cycle 15
.meas tran q_off find v(outp) at=1.6u
.meas tran q_nofb find v(outp) at=3.6u
.meas tran q_fb find v(outp) at=5.6u
.meas tran word param='(q_off>vdd/2)+2*(q_nofb>vdd/2)+4*(q_fb>vdd/2)'

* gain of each detector: output step over the peak at the follower gate
.meas tran pp_na pp v(xdut.ng) from=3.1u to=3.39u
.meas tran pp_nb pp v(xdut.ng) from=3.7u to=3.99u
.meas tran b_held find v(vrefd) at=4.02u
.meas tran gain_a param='(a_nofb-a_off)/(0.5*pp_na)'
.meas tran gain_b param='(b_held-b_nofb)/(0.5*pp_nb)'
.meas tran a_over_b param='pp_na/pp_nb'

* droop of B while it holds the NOFB peak
.meas tran b_end find v(vrefd) at=5.99u
.meas tran droop_strobe_mv param='1e3*(b_held-b_fb)'
.meas tran droop_hold_mv param='1e3*(b_held-b_end)'

* decision time at the NOFB strobe, where OUTP rises
.meas tran decide_nofb trig v(clk) val={vdd/2} rise=2 targ v(outp) val={vdd/2} rise=1 td=3.4u
.meas tran decide_ns param='1e9*decide_nofb'
.meas tran rest_a_v param='a_off'
.meas tran rest_b_v param='b_off'

.end
