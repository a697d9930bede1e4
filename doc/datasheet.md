# LINTU datasheet (preliminary)

LINTU is a wideband low-noise amplifier for the 170-900 MHz input of a terrestrial
DTV tuner on SKY130. It takes the antenna signal single-ended on a pair of pads,
with board chokes to both supplies, and drives an on-chip mixer input of about
1 pF. A production self-test reads the amplifier with a 500 MHz tone from the
tester and returns a 4-bit word.

The loop (lintu_opl) and the buffer (lintu_buf) are drawn, and the README's results table
(CI at commit 2b8d43f) simulates their extracted netlists with the other blocks as
schematics (estimated wire loads between blocks). The stage (lintu_cg) is drawn and passes
its own checks, but the whole amplifier still simulates its schematic (signoff/pending,
layout). Each table below names the run that made it; the performance table and the supply
currents are still those of the schematic run at 7fee3bc (signoff/pending,
datasheet-ranges), the curves (doc/curves.png, tools/plot_curves.py) are from `make plots` at
7bbe5f3 (schematic), and the pin levels and cell areas come from runs with the loop and buffer
extracted.

## Pins (lintu_ana)

| pin | direction | description | DC level |
|---|---|---|---|
| INN | in | RF input, source of the nMOS common-gate device; choke to VSS on the board | 13 to 27 mV |
| INP | in | RF input companion, source of the pMOS common-gate device; 1 nF to INN and choke to VDD on the board | VDD - 24 mV to VDD - 12 mV |
| OUT | out | buffered RF output to the mixer (about 1 pF) | 0.51 V (ss_cold) to 0.95 V (ff_cold), 0.73 V at tt |
| IREF | in | 20 uA bias reference into the pin; removing it powers the detectors' references down | 0.78 to 0.82 V |
| EN | in | amplifier enable (sequencer's amp_en), 1.8 V logic |
| FBEN | in | feedback-transistor enable (sequencer's fb_en); low turns MF off |
| VTH | in | self-test threshold from the tester, VDD/2 + dTH |
| RSTA, RSTB, TRKB | in | self-test detector controls from the sequencer |
| ALOW | in | selects detector A's lower gain for the second FB strobe (sequencer's alow); low in mission mode |
| CMPCLK | in | comparator strobe from the sequencer |
| CMPQ, CMPQB | out | comparator decision and its complement, to the sequencer |
| VDD, VSS | supply | 1.62-1.98 V | |

The digital inputs (EN, FBEN, RSTA, RSTB, TRKB, ALOW, CMPCLK) swing from VSS to VDD, and VTH
sits at VDD/2 + dTH (the tester sets dTH; 0.835 to 1.015 V in mission mode, where the board holds it at VDD/2 + 25 mV). The DC levels
are an operating point in mission mode with no signal at tt, ss_hot, ss_cold and ff_cold
(`signoff sim` of a scratch deck at commit e53e939, loop and buffer extracted).

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| board | 50 ohm source, 1 nF DC block, 0.5 pF per pad, chokes of 135 nH with Q of 30 at 170 MHz (benches/board.inc) |

## Performance

The sign-off corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C, passives low),
ss_cold (1.62 V, -40 C, passives high) and ff_cold (1.98 V, -40 C, passives high).
Rows marked with mismatch take ten fixed-seed samples at each corner.

| parameter | min | typ (tt) | max | limit |
|---|---|---|---|---|
| voltage gain, pad to OUT, 170-900 MHz, lowest in the band | 18.7 dB (ss_cold) | 19.8 dB | 20.0 dB (ss_hot) | at least 14 dB |
| noise figure, 200-900 MHz, highest in the band | 2.18 dB (ff_cold) | 2.73 dB | 3.22 dB (ss_hot) | at most 4.0 dB; stretch 3.0 dB at tt |
| S11, 170-900 MHz, highest in the band | -11.9 dB (ff_cold) | -11.6 dB | -10.9 dB (ss_cold) | at most -8 dB |
| lowest Re(Zin), 1 MHz-10 GHz, with mismatch | 2.00 ohm (ff_cold) | | 2.52 ohm | positive |
| IIP3 at 600 MHz (model) | -10.4 dBm (ss_hot) | -7.8 dBm | -7.8 dBm (tt) | at least -14 dBm |
| IIP2 (model) | -7.9 dBm (ss_hot) | +1.0 dBm | +1.0 dBm (tt) | stretch +5 dBm, not met |
| operating-point loop phase margin, with mismatch | 56.8 deg (ff_cold) | | 75.4 deg | at least 50 deg |
| settling from enable, and after a 150 ns disable, with mismatch (OUTD, OUT, the follower's gate and the bias nodes) | 416 ns | | 756 ns (ss_cold) | at most 1 us |
| stack margin, least vds - vdsat of MN1, MN2, MP1, MP2 | 89 mV (ss_hot) | 145 mV | 152 mV (ff_cold) | at least 50 mV (project row) |
| comparator offset sigma, 30 samples | | 3.44 mV | | at most 5 mV |

Supply current, feedback on, no signal (idd bench):

| corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| supply current | 8.55 mA | 10.39 mA | 6.94 mA | 7.29 mA |

The limit is 9 mA at tt. The stack current rises at ss_hot because the constant-gm
core holds gm*RL. With ten mismatch samples at tt the supply current runs from 8.0 to
9.2 mA (doc/bias_notes.md, commit 7e54753), so a few parts in a hundred may exceed
9 mA; no row holds it with mismatch.

Outside the sign-off corners, doc/crossings.md (make crossings at 7bbe5f3) has fast and
hot at 1.62 V (gain 16.8 dB, S11 -10.9 dB, NF 3.56 dB, MP2 29 mV above its vdsat),
slow with high passives at 85 C, and fast with low passives, all within the
specification's limits. At fast, 1.98 V and 85 C, the pMOS cascode MP2 ran 73 mV into
triode at an earlier commit (4ae6ff3), with gain, S11 and NF still inside their limits
(signoff/pending).

![gain, S11 and noise figure at tt, ss_hot and ff_cold](curves.png)

## Drawn cells

| cell | size | area | DRC, LVS and own row |
|---|---|---|---|
| lintu_cg | 55.0 x 50.2 um | 2761 um2 | pass (`signoff run signoff/lintu_cg.toml`); not yet the whole amplifier's view |
| lintu_opl | 99.5 x 60 um | 5970 um2 | pass (`signoff run signoff/lintu_opl.toml`) |
| lintu_buf | 65 x 60 um | 3900 um2 | pass (`signoff run signoff/lintu_buf.toml`) |

doc/layout.md gives the matching as drawn, each cell's own row at three corners, schematic
against extracted, and the wiring capacitance of the main nets.

![lintu_cg as drawn](layout_lintu_cg.png)

![lintu_opl as drawn](layout_lintu_opl.png)

![lintu_buf as drawn](layout_lintu_buf.png)

## Production test

With IREF present and EN_REQ low, the tester drives a 10 MHz clock, a -23 dBm tone at
500 MHz and VTH = VDD/2 + 18 mV, then raises TEST. The sequencer steps through OFF,
NOFB and FB (20, 20 and 26 clocks, 6.6 us in all) and holds the word in result with
done set.

| word | meaning |
|---|---|
| 4'b0110 | good part (bit 0 is OFF, bit 3 the second FB strobe) |
| 4'b0010 | the feedback transistor gets no signal (doc/ptest-nofb.md) |
| 4'b1110 | the feedback is too strong |

Every corner reads 4'b0110, also in ten mismatch samples a corner, and each comparison
window clears three sigma of the comparator and the window's own spread
(doc/ptest-mc.md, doc/selftest_upper_bound.md). The upper bound (bit 3) is partial.
It catches a feedback transconductor twice the design's at ff_cold only, so a
production test at room temperature passes such a part, and a part with MF twice as
wide but its degeneration kept reads 4'b0110 everywhere (doc/ptest-overfed.md). The
tone at -23 dBm keeps the stage out of compression in FB.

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
7bbe5f3, and doc/psrr.md holds every figure of that run. The bench drives the VDD pin
with the source's AC off, and OUT drives the 1 pF mixer load.

| VDD to OUT (dB) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 1 MHz | -2.1 | -2.0 | -2.6 | -2.1 |
| 10 MHz | +18.0 | +15.8 | +19.0 | +17.6 |
| 15 MHz | +18.0 | +15.6 | +18.8 | +19.1 |
| 100 MHz | +10.1 | +8.5 | +11.0 | +10.6 |
| 170 MHz | +9.2 | +7.6 | +10.0 | +9.3 |
| 600 MHz | +6.1 | +5.2 | +6.2 | +5.4 |
| 900 MHz | +4.0 | +3.5 | +3.9 | +3.3 |
| highest in the band, 170-900 MHz | +9.2 (170 MHz) | +7.6 (170 MHz) | +10.0 (170 MHz) | +9.3 (170 MHz) |
| highest from 1 MHz to 3 GHz | +18.9 (11.8 MHz) | +16.4 (11.8 MHz) | +19.7 (11.8 MHz) | +19.6 (12.7 MHz) |

We split the paths in scratch copies of an earlier run's netlists (commit 8f38cc0, before
the follower's gate feed and the bias core changed; all four corners, run with ngspice
outside signoff and not committed). INP's choke went to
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
| INN pad to OUT, highest | 30.5 dB (17.5 MHz) | 29.3 dB (17.5 MHz) | 31.8 dB (17.5 MHz) | 30.0 dB (17.5 MHz) |
| source EMF to OUT, highest | 18.6 dB (139 MHz) | 16.9 dB (136 MHz) | 19.4 dB (124 MHz) | 19.3 dB (149 MHz) |

The 1 nF coupling capacitor and the two 135 nH chokes form a series loop through the
supply. Near 17 MHz INP swings 1.45 times as far as INN (scratch copy at tt), and
both pads drive the stack in the same sense, so the pad gain rises to 30.5 dB at tt,
well above its value at 170 MHz. Seen from the antenna there is no peak. INN's choke
(14 ohm at 17 MHz) holds the pad to 0.12 of the EMF, and the EMF-to-OUT gain at 17 MHz
was 12.7 dB against 18.8 dB at 170 MHz (tt, scratch copy at 8f38cc0). The highest
out-of-band EMF gain lies on the band's lower skirt (124-149 MHz), close to the gain
at 170 MHz, so from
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
little faster than the supply gain. As an example (figures of the run at 8f38cc0, which
gave the same 0.48 nV/rtHz), at ss_cold F is 2.21 dB (1.663)
there, so 0.1 dB allows (10^0.01 - 1) x 1.663 = 0.0387 of added F. Referred to the EMF that is
sqrt(0.0387) x 0.895 = 0.176 nV/rtHz. The EMF reaches OUT with 12.5 dB of gain and
the pin with 3.8 dB, 8.7 dB (2.71 times) apart, so the pin may carry 0.176 x 2.71 =
0.48 nV/rtHz. That is the thermal noise of 14 ohm at 290 K. The resistive part of the
supply's impedance at the pin must stay well under 14 ohm over the band, and any
regulator or digital noise must be filtered below 0.48 nV/rtHz.

A network that meets this is a ferrite bead from the regulator and three capacitors
at the pin. We simulated it in scratch copies of the netlists at 8f38cc0 with the ideal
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

The supply gain peaks at 16.4 to 19.7 dB near 12 MHz, out of band (17.3 to 20.1 dB at
8f38cc0, from which the ripple figures below come). We hold the
tone that this puts on OUT under 20 mV peak, the level the buffer swing row treats as
small signal (6% of the 0.35 V budget at OUTD), so that it takes no headroom from the
band. Each mV peak of ripple at the pin then gives up to 10 mV peak at OUT, and the
ripple at the pin must stay under 2.0 mV peak at ss_cold (2.1 mV at tt, 2.7 mV at
ss_hot and 2.0 mV at ff_cold). With the example network the regulator reaches OUT
with -34.9 dB or less over 10-20 MHz, so a regulator may ripple up to about 1 V peak
there. Below the bench's 1 MHz start, a scratch sweep at tt (8f38cc0) gave -2.3 dB from
VDD to OUT at 0.1 MHz, nearly all of it through the buffer, whose gate bias is 0.84 VDD
below its coupling corner (now 3.2 MHz, so the same holds up to about 1 MHz, where the
bench reads -2.0 to -2.6 dB). Ripple there reaches OUT at about its own size.

The psrr run takes no mismatch samples, and no transient with a ripple tone was run,
so the ripple figures are small-signal gains. The network's parts are generic models,
not measured parts.
