# Drawn cells

The stage, the operating-point loop and the buffer are drawn by one Magic script each
(layout/CELL.tcl), from the kit's own device generators and a few painting words in
layout/paint.tcl. `make layout` writes build/layout/CELL.gds, and CI builds it before the
sign-off run. Every bench of signoff/lintu.toml simulates the extracted netlists (capacitance
only) of all three. Each drawn cell has its own configuration, signoff/CELL.toml, with DRC in
the kit's KLayout deck and Magic's rules, LVS, and one row on the cell alone. The PNGs here
come from `make layout-png` (tools/layout_png.py).

| cell | size | area | own row | state |
|---|---|---|---|---|
| lintu_opl | 99.5 x 60 um | 5970 um2 | OTA offset, at most 6 mV | drawn, in CI |
| lintu_buf | 65 x 60 um | 3900 um2 | follower gain OUTD to OUT at 900 MHz, at least -3.3 dB | drawn, in CI |
| lintu_cg | 66.3 x 50.2 um | 3330 um2 | Re(Yin) at INN, 600 MHz, feedback on, 9.5 to 42 mS | drawn, in CI |

The areas are the LVS check's figure from `signoff run signoff/CELL.toml`, at e353b4a for
lintu_opl (drawn with the L=4 pair), at the commit that merged lintu_buf (e53e939) and at
af0f932 for lintu_cg.

## lintu_cg

![lintu_cg](layout_lintu_cg.png)

The input devices MN1 and MP1 sit on the pad side (left), each with its cascode beside it. The
cascode drains meet at OUTD in a short met3 link between the two rows, and MP2's drain bar carries
OUTD on to CF's bottom plate, which reaches the OUTD pin on the right edge in met3. MN1 is 20 live
fingers with a dummy at each end (gates and outer strips on VSS), MP1 25 with dummies on VDD, and
MF four fingers of w=3 l=0.5, the finger of its bias replica, with dummies on VSS. The dummies
share diffusion with live fingers, so the schematic lists them.

The schematic's A and B halves are not separate devices in the drawing. Each of MN1, MN2, MP1 and
MP2 is one generated device, and the halves are groups of its fingers, told apart only by the
strips and gates that the wiring joins. MN1's A half (n1a) is the eight fingers on drain strips 7,
9, 13 and 15, placed symmetrically about the centre, so its centroid is MN1's. MP1's A half is the
ten fingers on drain strips 8, 10, 14, 16 and 20, whose centroid is within a tenth of a finger of
MP1's. The cascodes split the same way, with MN2's fingers 5 to 8 on VCN and MP2's fingers 13 to
22 on VCP, and the other fingers' gates on vcns and vcps. The cascodes' halves are plain groups
of adjacent fingers, because the input devices set each half's current. Both halves of an input
device share its diffusion, poly pitch and end dummies, so with A on the device's centroid a
linear gradient across it shifts A and B alike.

The low-gain switches stand in a column between MN2 and the unit row, under MP2. The cascode
passes are at the top, XMCNP (an lvt pMOS whose n-well joins MP2's across the corridor) and XMCPN
with its pull-up XMCPO. Below them are XMCNO and the two inverters that make lgb and lgi from LG
(XMLN and XMLP, then XMLQ and XMLR). vcns and vcps reach the B gates along a met1 corridor between
the device rows. LG enters on met2 at the bottom edge (x = 24.2 um), between the VCN and VCP pins,
and goes only to the first inverter's gates. lgi leaves the column in met3 at y = 18 um for the
shunt switch XMSH and for MF's pull-down XMS2, which sits beside RBF. MP2's A gate bars run in met2
down the right side of the column to the VCP pin.

RL, its shunt and MF's degeneration are one row of 14 identical vertical 1.41 x 2.96 um strips.
From the left these are a dummy, RL1 and RL2, RS1 to RS5, a dummy, RF1 to RF4 and a dummy. Every
dummy has both heads on the guard ring (VSS), so LVS drops it. The middle one separates the
shunt's strips from RF's and gives every live strip a strip on each side. The tops of RL and RS
share one met2 bar on OUTD, which reaches CF's bottom plate in met3 above RL. RL's bottoms go to
VMID and RS's to a met2 bar on node rs. RF's bottoms sit on the INN met3 wire under the row.

XMSH is 16 lvt fingers of 5 um, centred under RS. Node rs is on its eight inner drain strips, each
shared by two fingers, and VMID on the nine source strips, including the two outer ones. This puts
the least drain junction on rs, which hangs on OUTD through the shunt strips in high gain. rs
rises in one straight met2 wire to RS's bottom bar, and the gates are joined down the left side
inside the ring. OUTD's wiring is 0.5 fF lower than in the drawing of d13538d, since its top
bar now ends at RS5.

CF's bottom plate is on OUTD and CN's on INN, the driven sides. RBF is an eight-segment snake
that extracts at 52.05 um. MF's gate node and its cluster (CF, MF, RBF and the FBEN switch) sit
away from the INN and OUTD wiring.

Input conductance of the stage's pins on the board, 600 MHz (row cg_gin, mS, feedback on / off;
`signoff sim signoff/lintu_cg.toml alone`, with and without `--schematic`, circuit of af0f932):

| corner | schematic | extracted |
|---|---|---|
| tt | 23.80 / 42.21 | 25.31 / 41.25 |
| ss_hot | 28.76 / 45.56 | 29.93 / 44.42 |
| ff_cold | 18.69 / 38.91 | 20.57 / 38.64 |

The limits are the conductances for which S11 stays at -9 dB or better against 50 ohm with the
susceptance tuned out, 1 dB inside the s11 row. The bench (benches/lintu_cg_alone.sp) places the
cell with the schematic bias block, operating-point loop and buffer on the board of
benches/board.inc. The figure is the current into the cell's INN and INP pins over the INN
voltage, read through 0 V probes, so the pads, chokes and CC stay out of it. Both pins are
needed because with feedback on INN alone carries about 1 mS at tt and INP the rest. The
buffer moves the figure by 1.8 mS at tt through its load on OUTD, so it is kept. A 50 ohm
resistor in the cell's place reads 20 mS at tt and ff_cold (tests/test_cg_alone_bench.py).

On the circuit of 1135ea3, before MP2's gate moved to VCP, the same deck with the loop and
buffer extracted as well (a scratch configuration that includes signoff/lintu.toml) read 24.51, 29.03 and 20.36 mS at tt, ss_hot and ff_cold, within 0.02 mS
of the stage's share of the pad admittance in the whole amplifier read with the same probes.
Under signoff/lintu_cg.toml those two blocks are schematics, which read 0.9 to 1.1 mS lower.
The previous bench, with an ideal clamped loop, 1 H chokes and INP tied to INN by 1 F, read
21.10, 25.86 and 16.95 mS on the extracted cell.

At af0f932 the whole amplifier with the stage extracted reads as follows (`signoff sim
signoff/lintu.toml ac noise step --corner tt,ss_cold --samples 0`, and the same with
`--at lg=1`, dB). The lowest gain, S11 and NF are the worst over the band.

| corner | mode | gain at 600 MHz | lowest gain | S11 | NF |
|---|---|---|---|---|---|
| tt | high gain | 21.28 | 18.50 | -11.31 | 2.97 |
| tt | low gain | 9.41 | 8.22 | -9.99 | 6.23 |
| ss_cold | high gain | 20.42 | 17.35 | -11.92 | 2.40 |
| ss_cold | low gain | 9.19 | 7.68 | -9.99 | 5.17 |

The gain step at 600 MHz is 11.88 dB at tt and 11.24 dB at ss_cold. Against the drawing of
d13538d, with six shunt strips and a w=40 switch, high gain at tt is 0.15 dB lower at 600 MHz
and 0.17 dB lower at its lowest point (900 MHz). On the schematics the same change costs
0.14 dB at 900 MHz, so the drawing adds about 0.03 dB. With that drawing the step was 12.28 dB
at tt and the low-gain NF 6.32 dB.

When the stage was first extracted in the whole amplifier, `signoff run signoff/lintu.toml
--only spec` at commit d9fcf10 met every row; the README's table has the CI run's figures.
Against the earlier run with only the loop and buffer drawn (README at 2b8d43f), the lowest
gain in the band fell from 18.38 to 17.82 dB (ss_cold), the worst NF rose from 3.25 to
3.29 dB (ss_hot), and the worst S11 moved from -11.11 to -11.07 dB (ss_hot). About a third of
the gain loss at 600 MHz is capacitance that Magic puts between the MIMs' plates (32.5 fF for
a bare 19 um MIM, about 0.09 fF/um2), which the kit's MIM model may already hold; about as
much is OUTD's load from the cascodes' finger strips (85 fF), and the rest the extracted
junctions and input strips. The pre-layout loads of INN, INP, OUTD and VGP are gone from
cells/lintu_ana.spice and benches/loop.sp.

The stage's planted faults patch this script: the via3 from CF's top plate to MF's gate left
out (cf_via_missing, the schematic carries the same open plate), a second MF with its own row
of strips (mf_doubled), the LG pin cut off from the first inverter, whose input is tied to VSS
(lg_stuck), and the layout fault, RL drawn as two chains of four short strips right of CF
(rl_short_strips), which LVS merges while the extracted netlist keeps every strip's end
resistance (doc/design_notes.rst).

## lintu_opl

![lintu_opl](layout_lintu_opl.png)

The input pair is one 10-finger lvt device of 8 um by 4 um fingers, ordered D A B B A A B B A D,
so both halves share one centroid and the tail strips. It runs along the top edge from CGP to
x = 85.4 um, with the tail XMT and its reference XMTD to its right. The mirror under the pair's
left half is D A B B A D in 2 um by 4 um fingers. The end dummies share a drain strip with a
live device, so the schematic lists them (XMID at VDD, XMLD at VSS) and LVS compares them. IBO
rises from its pin in met3 and crosses to XMT's gate in met2 at y = 47 um, below the pair's well.
The sense low-passes are one generated pair of resistors and two identical MIMs with their
bottom plates on VSS. Their outputs extract at 37.5 fF (sp) and 36.8 fF (sn), because the gate
tracks now run the pair's whole length and sp's runs beside the VDD rail. The difference is
under 0.1% of either node's load with the pair's gates, so the two low-passes still match. With
the L=2 pair both read 28.1 fF. CGP is three rows of eight 10 um by 4 um fingers with VGP on
wide met1 between the rows, to a pin along the left edge, where the stage sits. XRDL is eight
24.25 um segments in series; their extra heads make the preset about 4 ns longer than the
schematic's.

OTA offset (row opl_offset, mV, circuit of e353b4a; `signoff run signoff/lintu_opl.toml` and
`signoff sim signoff/lintu_opl.toml alone --schematic`):

| corner | schematic | extracted |
|---|---|---|
| tt | 1.820 | 1.820 |
| ss_cold | 2.161 | 2.169 |
| ff_cold | 3.025 | 3.037 |

With the L=2 pair (circuit and drawing of 89ffb63) the extracted cell read 2.862, 3.428 and
4.846 mV. The longer channel weakens the pair's DIBL, which turns the drain imbalance between
VGP and dl into offset, and the figure falls by 36 to 37% at every corner.

The limit is the settle row's 10 mV band less two sigma of the pair's mismatch, taken as 1.95 mV
from 30 samples of the extracted L=2 cell. At e353b4a, 30 samples of the extracted cell
(`--samples 30`, default seed) give an offset sigma of 1.68 mV at tt and 1.66 mV at ff_cold,
where the L=2 drawing gives 1.99 and 1.98 mV. The 6 mV limit thus leaves 2.4 sigma of the
band for mismatch, and a three-sigma limit (about 5.0 mV) would still pass at every corner. In
the whole amplifier at ff_cold, the settle bench's 10 mismatch samples leave OUTD 1.8 to 7.5 mV
from VREF, inside the 10 mV band (`signoff sim signoff/lintu.toml settle --corner ff_cold`,
e353b4a).

The bench was checked against an ideal OTA with a 3 mV offset and a gain of 100 (a behavioural
source in the cell's place), for which it reads 1.7 and 4.2 mV at its two VGP levels at all
three corners, as worked out by hand. The check was repeated at e353b4a.

With only this cell extracted, against the schematics, the loop bench's unity-gain frequency
falls by 2.3 to 6.1% over tt, ss_cold, ff_cold and the board cases, and the phase margin by up
to 1.7 deg (ff_cold, high gain, 0.2 ohm chokes). The L=2 drawing, with its own schematic in
the same tree, lost 2.2 to 6.2% and up to 2.1 deg on the same bench. The longer pair costs
margin in the schematic itself, where the lowest margin over these cases fell from 69.3 to
63.0 deg. With all three cells extracted at e353b4a the lowest is 61.8 deg (tt, high gain,
0.2 ohm chokes), against the loop_pm_board row's 50 deg.

## lintu_buf

![lintu_buf](layout_lintu_buf.png)

The follower is 14 fingers of 10 um with a dummy at each end (gate, source and drain on OUT,
dropped by LVS), over its sink of 14 fingers at the same width. The sink's diode stays one 1 um
finger, since IBB is fixed at 20 uA; against 10 um fingers its narrow-width shift makes the
mirror about 180:1 instead of 140:1 at tt, which the schematic's 3.3 mA already holds. The
divider's strips sit side by side at one width and orientation. The coupling capacitor is two
22.35 um MIMs with their bottom plates on OUTD.

Follower gain into 1.2 pF at 900 MHz (row buf_gain, dB):

| corner | schematic | extracted |
|---|---|---|
| tt | -1.576 | -1.644 |
| ss_hot | -1.735 | -1.820 |
| ff_cold | -1.613 | -1.667 |

The limit gives the buffer half of what the gain row leaves over the stage's lowest
pad-to-OUTD gain at 900 MHz (14 dB against 20.7 dB). With a 1 kohm resistor in the buffer's
place the bench reads -16.725 dB at 900 MHz, as computed by hand.

Wiring capacitance of the drawn cells (fF, from `signoff extract`, lintu_cg at af0f932 and
lintu_opl at e353b4a):

| net | lintu_cg | lintu_opl | lintu_buf |
|---|---|---|---|
| OUTD | 168 (43.7 to gf and 33.1 to INN across the MIMs, 42 to p1, 17.8 to n1, 16.7 to VSS) | 1.0 | 114 (91 to gb beside the MIMs, 21.7 to VSS from the bottom plates) |
| INN | 97 | | |
| INP | 52 | | |
| gf | 54 | | |
| rs | 21 (14 to VMID between XMSH's strips, 0.3 to OUTD) | | |
| VGP | | 148.6 | |
| OUT | | | 62 |
| gb | | | 105 |
