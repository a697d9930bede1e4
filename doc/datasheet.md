# LINTU datasheet (preliminary)

LINTU is a wideband low-noise amplifier for the 170-900 MHz input of a terrestrial
DTV tuner on SKY130. It takes the antenna signal single-ended on a pair of pads,
with board chokes to both supplies, and drives an on-chip mixer input of about
1 pF. A production self-test reads the amplifier with a 500 MHz tone from the
tester and returns a 5-bit word.

The core of the amplifier is drawn: the stage (lintu_cg), the operating-point loop
(lintu_opl) and the buffer (lintu_buf). Every figure below says the run that made it. The
performance table and the pin levels are generated from one CI run of `signoff run
signoff/lintu.toml`, which simulates the extracted netlists of the three drawn cells and the
schematics of the bias block, the detectors and the comparator, with estimated wire loads on
the nets that reach those. The curves (doc/curves.png, tools/plot_curves.py) come from
`make plots` at the commit named under them.

## Pins (lintu_ana)

| pin | direction | description |
|---|---|---|
| INN | in | RF input, source of the nMOS common-gate device; choke to VSS on the board |
| INP | in | RF input companion, source of the pMOS common-gate device; 1 nF to INN and choke to VDD on the board |
| OUT | out | buffered RF output to the mixer (about 1 pF) |
| IREF | in | 20 uA bias reference into the pin; removing it with EN low powers the part down |
| EN | in | amplifier enable (sequencer's amp_en), 1.8 V logic |
| FBEN | in | feedback-transistor enable (sequencer's fb_en); low turns MF off |
| LG | in | gain mode (sequencer's lg, the tuner's request in mission mode); high selects low gain |
| VTH | in | self-test threshold from the tester, VDD/2 + dTH |
| RSTA, RSTB, TRKB | in | self-test detector controls from the sequencer |
| ALOW | in | selects detector A's lower gain for the second FB strobe (sequencer's alow); low in mission mode |
| CMPCLK | in | comparator strobe from the sequencer |
| CMPQ, CMPQB | out | comparator decision and its complement, to the sequencer |
| VDD, VSS | supply | 1.62-1.98 V |

The digital inputs (EN, FBEN, LG, RSTA, RSTB, TRKB, ALOW, CMPCLK) swing from VSS to VDD, and VTH
sits at VDD/2 + dTH (the tester sets dTH; 0.835 to 1.015 V in mission mode, where the board
holds it at VDD/2 + 25 mV). The DC levels of the analog pins over the supply, temperature and
choke range are in the table under Performance.

## Gain modes

LG selects one of two gain states. In high gain (LG low) the whole stack and the feedback
transistor work and every figure of the performance table applies. In low gain (LG high) the
stage runs 40% of its stack current through the same devices at the same density, turns the
feedback transistor off and shunts its load, so the gain at 600 MHz falls by about 12 dB while
the input stays matched and the intercept rises. No bias changes, so a change of LG settles in
under 0.6 us with a quiet input, and the supply current falls by 1.7 to 3.6 mA. The modes table
under Performance gives both states at every corner; doc/low_gain.md has the design.

A few things a tuner's designer should know, from the review of the mode (doc/design_review.rst,
rows LG; runs on a copy of fc43ddf with the core extracted, by a reviewer with no part in the
design):

- The step is not flat. It is about 15 dB at 170 MHz, 12 dB at 600 MHz and 10 dB at 900 MHz,
  because high gain tilts across the band and low gain hardly does. The modes table gives it at
  each of the three frequencies.
- The input 1 dB compression point is about -18.5 dBm in high gain at tt, and about -3 dBm
  (tt) and -6 dBm (ss_hot) in low gain, for a 500 MHz tone. Above about 0 dBm in low gain MF's
  gate rectifies through CF and MF conducts on the peaks, and at +5 dBm OUTD, INN and INP swing
  beyond the rails.
- A change of LG settles within the 1 us row only when the input is not overloading high gain.
  With a 500 MHz tone of -5 dBm already present, VGP takes 0.62 us to settle after LG rises,
  and with 0 dBm 1.26 us, because the overload in high gain moves VGP and the loop must then
  slew CGP (signoff/pending, row lg-blocker-settle).
- LG must be driven to VSS or VDD in every state, power-down included. Held at VDD/2 it draws
  146 uA in power-down (ff_cold, 85 C, 1.98 V). On the die the sequencer drives it.

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| board | 50 ohm source, 1 nF DC block, pads of 0.4 to 0.6 pF (0.5 pF nominal), chokes of 135 nH with 0.2 to 4.8 ohm of series resistance (4.8 ohm, a Q of 30 at 170 MHz, nominal; benches/board.inc) |
| power-down | EN low and IREF removed |

## Performance

The sign-off corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C, passives low),
ss_cold (1.62 V, -40 C, passives high) and ff_cold (1.98 V, -40 C, passives high). The
project adds ss_cold_typ (slow transistors, 1.62 V, -40 C, passives typical), where every row
without its own corner list runs too. Rows marked with mismatch take ten fixed-seed samples at
each corner, unless they say otherwise.

<!-- performance: generated by tools/datasheet_tables.py, do not edit by hand -->
From `signoff run signoff/lintu.toml` at commit d4f66bd, 2026-12-25: lintu_cg, lintu_opl, lintu_buf extracted, lintu_bias, lintu_pkdet, lintu_cmp schematic. The extremes name their corner.

| parameter | conditions | min | typ (tt) | max | limit |
|---|---|---|---|---|---|
| voltage gain, pad to OUT | 170-900 MHz, lowest in the band | 17.35 dB (ss_cold) | 18.50 dB | 18.68 dB (ss_hot) | at least 14 dB |
| voltage gain, pad to OUT | chokes 0.2 and 4.8 ohm, pads 0.4 and 0.6 pF, 170-900 MHz, lowest in the band | 17.35 dB (ss_cold cpad=0.6p rch=4.8) |  | 18.87 dB (ss_hot cpad=0.4p rch=0.2) | at least 14 dB |
| noise figure | 200-900 MHz, highest in the band | 2.36 dB (ff_cold) | 2.97 dB | 3.50 dB (ss_hot) | at most 4 dB |
| noise figure | chokes 0.2 and 4.8 ohm, pads 0.4 and 0.6 pF, 200-900 MHz, highest in the band | 2.31 dB (ff_cold cpad=0.4p rch=0.2) |  | 3.54 dB (ss_hot cpad=0.6p rch=4.8) | at most 4 dB |
| S11 | 170-900 MHz, highest in the band | -11.67 dB (ss_cold) | -11.36 dB | -10.20 dB (ss_hot) | at most -8 dB |
| S11 | both gain modes, chokes 0.2 and 4.8 ohm, pads 0.4 and 0.6 pF, 170-900 MHz, highest in the band | -11.98 dB (tt cpad=0.4p lg=0 rch=4.8) |  | -9.67 dB (ss_hot cpad=0.6p lg=0 rch=0.2) | at most -8 dB |
| lowest Re(Zin) | 1 MHz-10 GHz, ten mismatch samples | 1.94 ohm (ff_cold) |  | 2.42 ohm (ss_hot) | at least 0 ohm |
| lowest Re(Zin) | both gain modes, chokes 0.2 and 4.8 ohm, pads 0.4 and 0.6 pF, 1 MHz-10 GHz | 0.20 ohm (ss_hot cpad=0.4p lg=1 rch=0.2) |  | 2.84 ohm (ss_hot cpad=0.4p lg=0 rch=4.8) | at least 0 ohm |
| IIP3 (model) | 600 MHz | -8.3 dBm (ss_hot) | -4.9 dBm | -4.9 dBm (tt) | at least -14 dBm |
| IIP2 (model) | 600 and 610 MHz tones | -5.9 dBm (ss_hot) | 2.3 dBm | 2.3 dBm (tt) | stretch: at least 5 dBm |
| model gain against the transistors, difference | 600 MHz | 0.41 dB (ss_cold) | 0.48 dB | 0.54 dB (ss_hot) | at most 1 dB |
| operating-point loop phase margin | ten mismatch samples | 61.2 deg (ff_cold) |  | 73.5 deg (ss_hot) | at least 50 deg |
| operating-point loop phase margin | both gain modes, chokes 0.2 and 4.8 ohm, pads 0.4 and 0.6 pF | 60.8 deg (tt cpad=0.4p lg=0 rch=0.2) |  | 81.0 deg (ss_cold_typ cpad=0.6p lg=1 rch=4.8) | at least 50 deg |
| settling | from enable and after a 150 ns disable, ten mismatch samples | 446 ns (ss_hot) |  | 728 ns (ss_cold) | at most 1000 ns |
| settling | as above, ss with typical resistors and capacitors, 1.62 V, -40 C, 40 mismatch samples | 510 ns (ss_cold_typ) |  | 786 ns (ss_cold_typ) | at most 1000 ns |
| stack margin, least vds - vdsat of MN1, MN2, MP1, MP2 | -40 to 85 C, 1.62 to 1.98 V, choke 0.2 and 4.8 ohm, both gain modes | 94 mV (ss_cold_typ lg=0 rch=4.8 temp=85 vdd=1.62) | 182 mV | 243 mV (ff_cold lg=1 rch=0.2 temp=27 vdd=1.98) | at least 50 mV |
| buffer compression | 0.35 V peak on OUTD against 20 mV, 600 MHz | 0.01 dB (ff_cold) | 0.01 dB | 0.12 dB (ss_hot) | at most 0.2 dB |
| comparator offset sigma | 30 samples |  | 3.44 mV |  | at most 5 mV |
| supply current | feedback on, no signal |  | 8.46 mA |  | at most 9 mA at tt |
| supply current | feedback on, no signal, chokes 0.2 and 4.8 ohm, pads 0.4 and 0.6 pF | 8.46 mA (tt cpad=0.4p rch=4.8) |  | 8.57 mA (tt cpad=0.4p rch=0.2) | at most 9 mA at tt |
| supply current in power-down | EN low, IREF removed, -40 to 85 C, 1.62 to 1.98 V | 0.01 uA (ss_hot temp=-40 vdd=1.62) |  | 2.84 uA (ff_cold temp=85 vdd=1.98) | at most 10 uA |

The two gain modes (LG low and high) from the same run, at the four sign-off corners and, for the rows that run there, ss_cold_typ:

| parameter | conditions | mode | min | typ (tt) | max | limit |
|---|---|---|---|---|---|---|
| gain at 600 MHz, pad to OUT |  | high | 20.43 dB (ss_cold) | 21.28 dB | 21.28 dB (tt) |  |
| gain at 600 MHz, pad to OUT |  | low | 9.08 dB (ff_cold) | 9.34 dB | 9.34 dB (tt) |  |
| gain step, high less low | 600 MHz | both | 11.30 dB (ss_cold) | 11.94 dB | 12.03 dB (ss_cold_typ) | at least 10 dB |
| gain step, high less low | 170 MHz | both | 14.26 dB (ss_hot) | 15.04 dB | 15.28 dB (ss_cold) |  |
| gain step, high less low | 900 MHz | both | 9.72 dB (ss_cold) | 10.33 dB | 10.44 dB (ss_hot) |  |
| noise figure | 200-900 MHz, highest in the band | high | 2.36 dB (ff_cold) | 2.97 dB | 3.50 dB (ss_hot) | at most 4 dB |
| noise figure | 200-900 MHz, highest in the band | low | 5.20 dB (ss_cold) | 6.26 dB | 7.11 dB (ss_hot) | at most 8 dB |
| noise figure | chokes 0.2 and 4.8 ohm, pads 0.4 and 0.6 pF, 200-900 MHz, highest in the band | high | 2.31 dB (ff_cold) |  | 3.54 dB (ss_hot) | at most 4 dB |
| noise figure | chokes 0.2 and 4.8 ohm, pads 0.4 and 0.6 pF, 200-900 MHz, highest in the band | low | 5.13 dB (ff_cold) |  | 7.18 dB (ss_hot) | at most 8 dB |
| S11 | 170-900 MHz, highest in the band | high | -11.67 dB (ss_cold) | -11.36 dB | -10.20 dB (ss_hot) | at most -8 dB |
| S11 | 170-900 MHz, highest in the band | low | -10.07 dB (ff_cold) | -10.00 dB | -9.95 dB (ss_cold_typ) | at most -8 dB |
| lowest Re(Zin) | 1 MHz-10 GHz, ten mismatch samples | high | 1.94 ohm (ff_cold) |  | 2.42 ohm (ss_hot) | at least 0 ohm |
| lowest Re(Zin) | 1 MHz-10 GHz, ten mismatch samples | low | 1.52 ohm (ss_cold) |  | 1.87 ohm (ss_hot) | at least 0 ohm |
| IIP3 (model) | 600 MHz | high | -8.3 dBm (ss_hot) | -4.9 dBm | -4.9 dBm (tt) | at least -14 dBm |
| IIP3 (model) | 600 MHz | low | 0.8 dBm (ss_cold) | 4.5 dBm | 4.5 dBm (tt) | at least 0 dBm |
| supply current | feedback on, no signal | high | 6.82 mA (ss_cold) | 8.46 mA | 10.36 mA (ss_hot) |  |
| supply current | feedback on, no signal | low | 5.14 mA (ss_cold) | 5.90 mA | 6.75 mA (ss_hot) |  |
| loop phase margin | ten mismatch samples | high | 61.2 deg (ff_cold) |  | 73.5 deg (ss_hot) | at least 50 deg |
| loop phase margin | ten mismatch samples | low | 73.9 deg (ff_cold) |  | 81.4 deg (ss_cold) | at least 50 deg |
| settling from enable | high: ten mismatch samples, also after a 150 ns disable; low: no mismatch | high | 446 ns (ss_hot) |  | 728 ns (ss_cold) | at most 1000 ns |
| settling from enable | high: ten mismatch samples, also after a 150 ns disable; low: no mismatch | low | 490 ns (tt) | 490 ns | 647 ns (ss_cold_typ) | at most 1000 ns |
| settling after a change of LG | either way, ten mismatch samples | both | 236 ns (ss_hot) |  | 324 ns (ss_hot) | at most 1000 ns |

Gain from the input pad to OUT at the band edges, from the ac bench in the same run:

| | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| gain at 170 MHz | 25.7 dB | 24.7 dB | 26.2 dB | 25.0 dB |
| gain at 900 MHz | 18.5 dB | 18.7 dB | 17.4 dB | 17.7 dB |
| tilt | 7.2 dB | 6.1 dB | 8.8 dB | 7.4 dB |

Pin levels in mission mode with no signal, from the headroom bench's operating point in the same run, over -40 to 85 C, 1.62 to 1.98 V, the choke's 0.2 to 4.8 ohm and both gain modes at every sign-off corner's process (INP is given as its drop below VDD; min is the lowest level):

| pin | min | typ (tt) | max |
|---|---|---|---|
| INN | 0.1 mV (ff_cold, -40 C, 1.62 V, choke 0.2 ohm, low gain) | 19.8 mV | 33.6 mV (ss_hot, 85 C, 1.98 V, choke 4.8 ohm) |
| INP | VDD - 29.7 mV (ss_hot, 85 C, 1.98 V, choke 4.8 ohm) | VDD - 17.3 mV | VDD - 0.1 mV (ff_cold, -40 C, 1.62 V, choke 0.2 ohm, low gain) |
| OUT | 0.504 V (ss_hot, -40 C, 1.62 V, choke 0.2 ohm) | 0.733 V | 0.973 V (ff_cold, 85 C, 1.98 V, choke 0.2 ohm) |
| IREF | 0.747 V (ff_cold, 85 C, 1.98 V, choke 0.2 ohm) | 0.781 V | 0.819 V (ss_cold, -40 C, 1.62 V, choke 0.2 ohm) |
<!-- end of performance -->

Supply current, feedback on, no signal (`signoff sim signoff/lintu.toml idd` at every corner,
commit d4f66bd, stage, loop and buffer extracted; CI takes it at tt alone):

| corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| supply current | 8.46 mA | 10.36 mA | 6.82 mA | 7.10 mA |

The limit is 9 mA at tt. The stack current rises at ss_hot because the constant-gm
core holds gm*RL. With ten mismatch samples at tt the supply current runs from 7.65 to
9.40 mA, and one sample of the ten is above 9 mA (`signoff sim` of idd with ten samples at tt,
commit d4f66bd; 7.62 to 9.22 mA at a87b3c3, before the preset's replica grew); no row holds it
with mismatch. The
stack current does not follow the chokes' series resistance: MN1's bias replica has its
source on INN too, so 0.2 ohm instead of 4.8 ohm moves the supply current at tt by
0.1 mA (row idd_board).

Outside the sign-off corners, doc/crossings.md (make crossings at 04b44db, core extracted)
takes each block's shortest bench to fast and hot at 1.62 V, slow with high passives at 85 C,
fast with low passives, typical and fast at 85 C with 1.98 V, and the skewed corners sf and
fs, and the long benches (settling, self-test, model) to the chokes' 0.2 ohm. Every row is
met there except one. The worst figures are gain 15.9 dB, S11 -10.6 dB and NF 3.82 dB, all at
fast and hot with 1.62 V, and IIP3 -9.1 dBm (model, ss_hot with 0.2 ohm chokes). The stack
keeps 73 mV above vdsat at sf and fs over -40 to 85 C and 1.62 to 1.98 V. At fast, 85 C and
1.98 V the operating-point loop left OUTD 13.9 mV above VREF there, outside the settling band of
10 mV. With the loop amplifier's pair at L=4 (e033695) high gain now settles there (8.7 mV,
594 ns), while low gain leaves 10.1 mV (scratch runs at 85 C and 1.98 V on d4f66bd's circuit,
core extracted; signoff/pending, row ff-hot-high-supply).

![gain, S11 and noise figure at tt, ss_hot and ff_cold](curves.png)

The curves are from `make plots` at commit 04b44db, with the stage, loop and buffer extracted.

## Drawn cells

| cell | size | area | DRC, LVS and own row |
|---|---|---|---|
| lintu_cg | 66.3 x 50.2 um | 3330 um2 | pass (`signoff run signoff/lintu_cg.toml`) |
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
NOFB, FB and LG (20, 20, 26 and 20 clocks, 8.6 us in all) and holds the word in result
with done set. In LG the amplifier runs in low gain with A at its first gain, and A is
compared with B's held NOFB peak.

| word | meaning |
|---|---|
| 5'b00110 | good part (bit 0 is OFF, bit 3 the second FB strobe, bit 4 the low-gain state) |
| 5'b00010 | the feedback transistor gets no signal (doc/ptest-nofb.md) |
| 5'b01110 | the feedback is too strong |
| 5'b10110 | the gain does not step down with LG (the planted fault lg_stuck) |

With the core extracted every corner reads 5'b00110 (make ptest at 8245ec1, doc/ptest.md), with
the LG window 138 to 202 mV below zero, and the copy with CF's via missing reads 5'b00010
(make ptest-nofb, doc/ptest-nofb.md). The runs with mismatch and the over-fed copies below
were made before the LG state was added and read the four bits that the word then had. With the core
extracted every corner read 4'b0110 at commit 04b44db, also in ten mismatch samples a corner, and each comparison window cleared three
sigma of the comparator's offset at tt and the window's own spread (make ptest-mc at 04b44db,
doc/ptest-mc.md, doc/selftest_upper_bound.md). At ff_cold the comparator's offset is larger,
and the OFF window does not clear three sigma of it. The upper bound (bit 3) is partial: on the
extracted core it catches only a stage with four times the design's feedback, which
oscillates in FB, and that at tt, ss_cold and ff_cold. Twice and three times the feedback,
and MF twice as wide with its degeneration kept, read 4'b0110 at every corner. The test does
not read the input match: a die with CN open (S11 near -5.3 dB) reads 4'b0110 at tt, ss_hot
and ss_cold (doc/ptest-overfed.md).
The tone at -23 dBm keeps the stage out of compression in FB.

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
signoff/lintu.toml psrr` at tt, ss_hot, ss_cold and ff_cold, stage, loop and buffer
extracted) at commit 04b44db, and doc/psrr.md holds every figure of that run. The bench drives the VDD pin
with the source's AC off, and OUT drives the 1 pF mixer load.

| VDD to OUT (dB) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 1 MHz | -1.6 | -1.7 | -2.3 | -1.7 |
| 10 MHz | +14.2 | +11.8 | +15.4 | +13.7 |
| 15 MHz | +14.7 | +11.9 | +15.7 | +15.4 |
| 100 MHz | +10.0 | +8.4 | +10.8 | +10.4 |
| 170 MHz | +9.4 | +8.0 | +10.2 | +9.7 |
| 600 MHz | +6.0 | +5.2 | +5.9 | +5.6 |
| 900 MHz | +3.6 | +3.1 | +3.3 | +3.2 |
| highest in the band, 170-900 MHz | +9.4 (170 MHz) | +8.0 (170 MHz) | +10.2 (170 MHz) | +9.7 (170 MHz) |
| highest from 1 MHz to 3 GHz | +15.3 (12.4 MHz) | +12.5 (12.1 MHz) | +16.4 (12.1 MHz) | +15.8 (12.9 MHz) |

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
| INN pad to OUT, highest | 30.7 dB (16.7 MHz) | 29.3 dB (16.7 MHz) | 31.8 dB (16.7 MHz) | 30.1 dB (16.3 MHz) |
| source EMF to OUT, highest | 18.3 dB (127 MHz) | 16.7 dB (124 MHz) | 19.1 dB (116 MHz) | 19.0 dB (136 MHz) |

The 1 nF coupling capacitor and the two 135 nH chokes form a series loop through the
supply. Near 17 MHz INP swings 1.45 times as far as INN (scratch copy at tt), and
both pads drive the stack in the same sense, so the pad gain rises to 30.7 dB at tt,
well above its value at 170 MHz. Seen from the antenna there is no peak. INN's choke
(14 ohm at 17 MHz) holds the pad to 0.12 of the EMF, and the EMF-to-OUT gain at 17 MHz
was 12.7 dB against 18.8 dB at 170 MHz (tt, scratch copy at 8f38cc0). The highest
out-of-band EMF gain lies on the band's lower skirt (119-139 MHz), close to the gain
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
| at the pin, 170-900 MHz | 0.49 nV/rtHz | 0.51 nV/rtHz | 0.45 nV/rtHz | 0.48 nV/rtHz |

Every corner is tightest at 900 MHz, because the signal gain falls across the band a
little faster than the supply gain. As an example (figures of the run at 8f38cc0, which
gave 0.48 nV/rtHz against 0.45 nV/rtHz on the extracted core at 04b44db), at ss_cold F is 2.21 dB (1.663)
there, so 0.1 dB allows (10^0.01 - 1) x 1.663 = 0.0387 of added F. Referred to the EMF that is
sqrt(0.0387) x 0.895 = 0.176 nV/rtHz. The EMF reaches OUT with 12.5 dB of gain and
the pin with 3.8 dB, 8.7 dB (2.71 times) apart, so the pin may carry 0.176 x 2.71 =
0.48 nV/rtHz. That is the thermal noise of 14 ohm at 290 K. The resistive part of the
supply's impedance at the pin must stay well under 14 ohm over the band, and any
regulator or digital noise must be filtered below 0.45 nV/rtHz, the figure of the run at 04b44db.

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

The supply gain peaks at 12.5 to 16.4 dB near 12 MHz, out of band (17.3 to 20.1 dB at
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
bench reads -1.6 to -2.3 dB). Ripple there reaches OUT at about its own size.

The psrr run takes no mismatch samples, and no transient with a ripple tone was run,
so the ripple figures are small-signal gains. The network's parts are generic models,
not measured parts.
