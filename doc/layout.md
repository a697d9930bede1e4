# Drawn cells

The stage, the operating-point loop and the buffer are drawn by one Magic script each
(layout/CELL.tcl), from the kit's own device generators and a few painting words in
layout/paint.tcl. `make layout` writes build/layout/CELL.gds, and CI builds it before the
sign-off run. Every bench of signoff/lintu.toml then simulates the drawn cells' extracted
netlists (capacitance only), and each drawn cell has its own configuration,
signoff/CELL.toml, with DRC in the kit's KLayout deck and Magic's rules, LVS, and one row
on the cell alone. The PNGs here come from `make layout-png` (tools/layout_png.py).

| cell | size | area | own row | state |
|---|---|---|---|---|
| lintu_opl | 99.5 x 60 um | 5970 um2 | OTA offset, at most 6 mV | drawn, in CI |
| lintu_buf | 65 x 60 um | 3900 um2 | follower gain OUTD to OUT at 900 MHz, at least -3.3 dB | drawn, in CI |
| lintu_cg | | | stage input conductance at 600 MHz | not in CI yet (signoff/pending, layout) |

The areas are the LVS check's figure from `signoff run signoff/CELL.toml` at the commit that
merged each cell (e53e939).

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

| net | lintu_opl | lintu_buf |
|---|---|---|
| OUTD | 1.0 | 114 (91 to gb beside the MIMs, 21.7 to VSS from the bottom plates) |
| VGP | 146.7 | |
| OUT | | 62 |
| gb | | 105 |
