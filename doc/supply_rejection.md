## Supply rejection

LINTU does not regulate its own supply, and ripple on VDD reaches OUT by two paths.
INP's board choke returns to VDD, so at low frequencies the supply drives the source
of the pMOS input device directly. On chip, CGP (the operating-point loop's 8.4 pF
dominant-pole capacitor, which is also MP1's RF ground) returns to VDD too, so MP1's
gate follows the supply across the band (0.96 of the ripple at tt) and MP1 turns it
into drain current in OUTD. The board must therefore keep VDD quiet at the pin, and
this section gives the figures and the decoupling that this takes.

### VDD to OUT

The table comes from `make psrr` (benches/psrr.sp through `signoff sim
signoff/lintu.toml psrr` at tt, ss_hot, ss_cold and ff_cold, schematic) at commit
8f38cc0, and doc/psrr.md holds every figure of that run. The bench drives the VDD pin
with the source's AC off, and OUT drives the 1 pF mixer load.

| VDD to OUT (dB) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 1 MHz | -5.9 | -2.9 | -6.9 | -7.4 |
| 10 MHz | +19.0 | +16.9 | +19.6 | +18.2 |
| 15 MHz | +18.5 | +16.2 | +19.0 | +19.3 |
| 100 MHz | +10.4 | +8.7 | +11.0 | +10.7 |
| 170 MHz | +9.4 | +7.8 | +10.1 | +9.4 |
| 600 MHz | +6.1 | +5.2 | +6.2 | +5.4 |
| 900 MHz | +4.0 | +3.4 | +3.8 | +3.2 |
| highest in the band, 170-900 MHz | +9.4 (170 MHz) | +7.8 (170 MHz) | +10.1 (170 MHz) | +9.4 (170 MHz) |
| highest from 1 MHz to 3 GHz | +19.7 (11.5 MHz) | +17.3 (11.3 MHz) | +20.1 (11.5 MHz) | +20.0 (12.4 MHz) |

We split the paths in scratch copies of the same run's netlists (commit 8f38cc0, all
four corners, run with ngspice outside signoff and not committed). INP's choke went to
its own quiet supply and each block's VDD to its own source, so that the parts add up
to the bench's figure. The ranges below cover the four corners.

| path | 15 MHz | 600 MHz |
|---|---|---|
| INP's choke to VDD | +24.1 to +26.6 dB | -5.5 to -4.4 dB |
| on chip, every block | +19.7 to +22.0 dB | +5.8 to +6.8 dB |
| on chip, lintu_opl alone (CGP) | +17.6 to +20.3 dB | +3.5 to +4.6 dB |
| sum, as the bench reads it | +16.2 to +19.3 dB | +5.2 to +6.2 dB |

At 15 MHz the choke dominates. The on-chip path arrives about 175 degrees from it,
because CGP lifts MP1's gate while the choke lifts its source, and it takes 6 to 8 dB
off the choke's figure. At 600 MHz the choke's 510 ohm isolates INP, and the on-chip
path leads by 10 to 11 dB, most of it through CGP. With CGP returned to a quiet rail
in the scratch copy, the 600 MHz figure at tt falls from +6.1 to -9.8 dB. The
sequencer and tester lines (EN, FBEN, RSTA, RSTB and VTH) reach OUT below -110 dB, so
the bench leaves them quiet.

### Out-of-band gain peak

The same run gives the highest signal gain outside 170-900 MHz, from the INN pad and
from the source EMF to OUT.

| outside the band | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| INN pad to OUT, highest | 30.9 dB (17.1 MHz) | 29.5 dB (17.5 MHz) | 31.9 dB (17.5 MHz) | 30.2 dB (17.5 MHz) |
| source EMF to OUT, highest | 18.8 dB (136 MHz) | 17.2 dB (133 MHz) | 19.4 dB (124 MHz) | 19.4 dB (146 MHz) |

The 1 nF coupling capacitor and the two 135 nH chokes form a series loop through the
supply. Near 17 MHz INP swings 1.45 times as far as INN (scratch copy at tt), and
both pads drive the stack in the same sense, so the pad gain rises to 30.9 dB, 4.7 dB
above its value at 170 MHz. Seen from the antenna there is no peak. INN's choke (14 ohm
at 17 MHz) holds the pad to 0.12 of the EMF, and the EMF-to-OUT gain at 17 MHz is
12.7 dB against 18.8 dB at 170 MHz (tt). The highest out-of-band EMF gain lies on
the band's lower skirt (124-146 MHz), within 0.2 dB of the gain at 170 MHz, so from
the antenna nothing outside the band gains noticeably more than the band edge.

### Board decoupling

We hold supply noise to less than 0.1 dB of added noise figure over 170-900 MHz. Noise
at the VDD pin reaches OUT through the gain above, and we refer it to the input
through the EMF-to-OUT gain and compare it with the source's 4kT0 x 50 ohm at 290 K,
using the amplifier's own F at the same corner and frequency. The psrr bench prints
the largest density that this allows.

| largest VDD noise density | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| at the pin, 170-900 MHz | 0.53 nV/rtHz | 0.55 nV/rtHz | 0.48 nV/rtHz | 0.54 nV/rtHz |

Every corner is tightest at 900 MHz, because the signal gain falls across the band a
little faster than the supply gain. As an example, at ss_cold F is 2.21 dB (1.663)
there, so 0.1 dB allows (10^0.01 - 1) x 1.663 = 0.0387 of added F. Referred to the EMF that is
sqrt(0.0387) x 0.895 = 0.176 nV/rtHz. The EMF reaches OUT with 12.5 dB of gain and
the pin with 3.8 dB, 8.7 dB (2.71 times) apart, so the pin may carry 0.176 x 2.71 =
0.48 nV/rtHz. That is the thermal noise of 14 ohm at 290 K. The resistive part of the
supply's impedance at the pin must stay well under 14 ohm over the band, and any
regulator or digital noise must be filtered below 0.48 nV/rtHz.

A network that meets this is a ferrite bead from the regulator and three capacitors
at the pin. We simulated it in scratch copies of the run's netlists with the ideal
VDD source replaced by the network, each resistor noisy at the corner's temperature.

| part | model in the scratch deck |
|---|---|
| regulator | 50 nV/rtHz taken flat to 900 MHz (pessimistic), 0.1 ohm, 10 nH of trace |
| ferrite bead | 800 ohm in parallel with 1 uH and 0.5 pF, 0.15 ohm DC (about 560 ohm at 100 MHz and 340 ohm at 900 MHz) |
| at the pin | 100 nF (0.5 nH, 30 mohm) and 10 nF (0.3 nH, 50 mohm) |
| damping, at the pin | 1 uF (1 nH) in series with 2.2 ohm |

| with the example network | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| NF added, highest over 170-900 MHz | 0.0045 dB | 0.0030 dB | 0.0065 dB | 0.0058 dB |
| noise at the pin, highest over 170-900 MHz | 0.17 nV/rtHz | 0.17 nV/rtHz | 0.16 nV/rtHz | 0.16 nV/rtHz |
| regulator to OUT, highest over 10-20 MHz | -35.5 dB | -37.6 dB | -34.9 dB | -36.3 dB |

Gain moves by at most 0.04 dB and the worst S11 by at most 0.22 dB against the ideal
supply. The bead is needed, because with 10 nH of trace alone the same regulator adds
0.20 to 0.26 dB. Note that a 100 pF part in place of the 10 nF one antiresonates with
the 100 nF part's ESL inside the band (near 620 MHz), and adds 0.08 to 0.10 dB even
with the damping leg (0.35 to 0.45 dB without it). The damping leg is there because the
bead resonates with the pin's 110 nF near 0.5 MHz. Without it the regulator's ripple
at the pin rises by about 17 dB there, and with it by 0.6 dB at most.

### Ripple at 10-20 MHz

The supply gain peaks at 17.3 to 20.1 dB near 11-12 MHz, out of band. We hold the
tone that this puts on OUT under 20 mV peak, the level the buffer swing row treats as
small signal (6% of the 0.35 V budget at OUTD), so that it takes no headroom from the
band. Each mV peak of ripple at the pin then gives up to 10 mV peak at OUT, and the
ripple at the pin must stay under 2.0 mV peak at ss_cold (2.1 mV at tt, 2.7 mV at
ss_hot and 2.0 mV at ff_cold). With the example network the regulator reaches OUT
with -34.9 dB or less over 10-20 MHz, so a regulator may ripple up to about 1 V peak
there. Below the bench's 1 MHz start, a scratch sweep at tt gives -2.3 dB from VDD
to OUT at 0.1 MHz, nearly all of it through the buffer, whose gate bias is 0.84 VDD
below its 0.4 MHz coupling corner. Ripple there reaches OUT at about its own size.

The psrr run takes no mismatch samples, and no transient with a ripple tone was run,
so the ripple figures are small-signal gains. The network's parts are generic models,
not measured parts.
