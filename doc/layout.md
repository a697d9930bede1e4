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
| lintu_cg | 55.0 x 50.2 um | 2761 um2 | Re(Yin) at INN, 600 MHz, feedback on, 9.5 to 42 mS | drawn, in CI |

The areas are the LVS check's figure from `signoff run signoff/CELL.toml` at the commit that
merged each cell (e53e939, and 01393ce for lintu_cg).

## lintu_cg

![lintu_cg](layout_lintu_cg.png)

The input devices MN1 and MP1 sit on the pad side (left), each with its cascode beside it, and
the two drains meet at OUTD through a short met3 link to the right edge. MN1 is 20 live fingers
with a dummy at each end (gates and outer strips on VSS), MP1 25 with dummies on VDD, and MF four
fingers of w=3 l=0.5, the finger of its bias replica, with dummies on VSS. The dummies share
diffusion with live fingers, so the schematic lists them. RL's two strips and MF's four
degeneration strips are one row of identical vertical 1.41 x 2.96 um units with a dummy strip at
each end on VSS. CF's bottom plate is on OUTD and CN's on INN, the driven sides. RBF is an
eight-segment snake that extracts at 104.1 um. MP2's gate bars run in met2 past MN2 to the VCP
pin on the bottom edge. MF's gate node and its cluster (CF, MF, RBF and
the FBEN switch) sit away from the INN and OUTD wiring.

Input conductance of the stage's pins on the board, 600 MHz (row cg_gin, mS, feedback on / off;
`signoff sim signoff/lintu_cg.toml alone`, with and without `--schematic`, circuit of d4d7efd):

| corner | schematic | extracted |
|---|---|---|
| tt | 22.54 / 42.15 | 23.32 / 40.97 |
| ss_hot | 27.72 / 45.60 | 28.21 / 44.25 |
| ff_cold | 17.45 / 38.79 | 18.58 / 38.35 |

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

With the stage extracted in the whole amplifier as well, `signoff run signoff/lintu.toml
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
of strips (mf_doubled), and the layout fault, RL drawn as two chains of four short strips
(rl_short_strips), which LVS merges while the extracted netlist keeps every strip's end
resistance (doc/design_notes.rst).

## lintu_opl

![lintu_opl](layout_lintu_opl.png)

The input pair is one 10-finger lvt device of 8 um by 2 um fingers, ordered D A B B A A B B A D,
so both halves share one centroid and the tail strips. The mirror below it is D A B B A D in
2 um by 4 um fingers. The end dummies share a drain strip with a live device, so the schematic
lists them (XMID at VDD, XMLD at VSS) and LVS compares them. The sense low-passes are one
generated pair of resistors and two identical MIMs with their bottom plates on VSS, and their
outputs extract within 0.01 fF of each other (28.1 fF). CGP is three rows of eight 10 um by
4 um fingers with VGP on wide met1 between the rows, to a pin along the left edge, where the
stage sits. XRDL is eight 24.25 um segments in series; their extra heads make the preset about
4 ns longer than the schematic's.

OTA offset (row opl_offset, mV):

| corner | schematic | extracted |
|---|---|---|
| tt | 2.862 | 2.862 |
| ss_cold | 3.415 | 3.428 |
| ff_cold | 4.826 | 4.846 |

The limit is the settle row's 10 mV band less two sigma of the pair's mismatch, 1.95 mV over
30 samples of the extracted cell. At three sigma it would be 4 mV, which the schematic misses at
ff_cold, so the row holds two sigma. The bench was checked against an ideal OTA with a 3 mV
offset and a gain of 100, for which it reads 1.7 and 4.2 mV at its two VGP levels, as worked
out by hand. Extracted, the loop's unity-gain frequency falls by 4 to 6% and the phase margin
by up to 0.7 deg.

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

Wiring capacitance of the drawn cells (fF, from `signoff extract`):

| net | lintu_cg | lintu_opl | lintu_buf |
|---|---|---|---|
| OUTD | 163 (43.5 to gf and 33 to INN across the MIMs, 41 to p1, 17.5 to n1, 19 to VSS) | 1.0 | 114 (91 to gb beside the MIMs, 21.7 to VSS from the bottom plates) |
| INN | 93 | | |
| INP | 51 | | |
| gf | 53 | | |
| VGP | | 146.7 | |
| OUT | | | 62 |
| gb | | | 105 |
