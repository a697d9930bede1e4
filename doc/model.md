# Model

LINTU's model (model/lintu_model.py) is the small-signal and weakly nonlinear circuit of the
complementary common-gate stage with positive feedback, as analysed in "A Noise Reduction
Technique for Wideband LNAs in Low-Power Digital TV applications" (sections 2.2 to 2.4). It takes
every parameter from ngspice at the corner that signoff sets, so it follows the cells. It is the
command bench `model` and prints `gain_600_db`, `gain_error_db`, `nf_spec_db`, `nf_full_db`,
`iip3_dbm` and `iip2_dbm` for the gain mode of the run (board.inc's `lg`, set by
`signoff sim --at lg=1`).

## Equations

The pad voltage drives both sources (Cc is 1 nF), so the two branches add their
transconductances and the pad-to-OUT gain is

    A = gmT * Zout * Abuf,   gmT = gmN + gmP,   Zout = (RL + Zvmid) || rout || 1/(jw Cout)

where Abuf is the buffer's gain into its real load. The feedback transistor does not appear in
the pad-referred gain; it sets the input impedance, Zin = 1/(gmT + gmF - gmT gmF Zout), and the
loop gain Gloop = gmT gmF Rs Zout / (1 + (gmT + gmF) Rs) (equations 1 and 2 of the reference).
The printed Zin keeps to that form. The harmonic balance below also carries CN, the capacitor
from OUTD to INN that cancels MF's lag, as a measured OUTD-to-INN admittance.

Two noise factors are printed, both with the circuit at the corner temperature and the source at
290 K. `nf_spec_db` is the specification's form (equation 7 of the reference):

    F = 1 + (g/a)/(gmT Rs) + 4/(Rs gmT^2 RL) + (g/a) gmF Rs

`nf_full_db` keeps the terms that the matched-input shortcut drops:

    F = 1 + (g/a)(1 + gmF Rs)^2/(gmT Rs) + (1 + (gmT + gmF) Rs)^2/(Rs gmT^2 RL) + (g/a) gmF Rs

We do not assume g/a. It is measured at 600 MHz as the excess noise of each device, g/a =
Sid / (4kT gm), from the noise current that the cell delivers into its held ports.

IIP3 and IIP2 come from a two-tone harmonic balance of the front end at 600 and 610 MHz on a
10 MHz grid (1024 samples a period, products up to 2.5 GHz kept). Its nodes are INN, INP, OUTD
and VMID, with the board's source, DC block, pads, chokes and Cc, and VMID's driver as the
impedance Zvmid to ground. The devices and the load are current sources with polynomial currents
about the operating point:

| current | depends on | from |
|---|---|---|
| iN, MN1/MN2 branch, OUTD to INN | v(INN), v(OUTD) | 2-D DC sweep of INN and OUTD |
| iP, MP1/MP2 branch, INP to OUTD | v(INP), v(OUTD) | 2-D DC sweep of INP and OUTD |
| iF, MF with its source resistors, VDD to INN | v(gate), v(INN) | 2-D DC sweep of VBF and INN |
| iL, RL (in low gain with the shunt and its switch), OUTD to VMID | v(OUTD), v(VMID) | 2-D DC sweep of OUTD and VMID |

The gate of MF is kF(f) v(OUTD), where kF is CF's coupling measured by AC on every grid frequency.
The rest of the cell's OUTD-to-INN transfer, Yc(f), is what the AC drive of OUTD puts into the
held INN beyond MF's channel and MN's output conductance; it is almost all CN. It enters the INN
row whole and the OUTD row as its susceptance, since a capacitor is reciprocal; CN's own share of
Cinn and Cout is in those, each measured with the other node held.
Each polynomial is a fifth-degree least-squares fit over the sweep, of which the terms up to third
order are kept. The dependence on v(OUTD) matters: OUTD swings about 24 times the pad voltage at
170 MHz, so the cascodes' output conductance (rout near 1.5 kohm at tt) adds second-order
distortion of the same order as MN1's. The harmonic balance runs at -50, -45 and -40 dBm of available power per tone, checks
slopes of 1, 2 and 3 against input power (within 0.02, 0.1 and 0.1), and extrapolates from -50 dBm.
IIP3 is the lower of the two sides (590 and 620 MHz). IIP2 is the lower of the difference
(10 MHz) and sum (1210 MHz) products, both read at OUT through the buffer's AC gain.

The buffer's own distortion is measured separately and cascaded in phase, which is the worst case:
1/IIP3^2 = 1/IIP3fe^2 + 1/IIP3buf^2 in amplitude, and 1/IIP2 = 1/IIP2fe + 1/IIP2buf. The buffer
intercepts are referred from OUTD to the source through the model's linear gain.

## What is simulated

Every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST and is written to $SIGNOFF_DIR with its
log. A corner takes about 50 s on one core.

| deck | circuit | gives |
|---|---|---|
| amplifier | the ac bench's circuit (analog top, board, tester levels in mission mode) | operating point of every lintu_cg port, transistor gain at 600 MHz |
| cg | lintu_cg alone, every port (LG too) held by a source at that operating point, 0.1 ohm noiseless senses on OUTD, VMID and VDD | gm polynomials, the load's polynomial and RL (from the VMID current), Cout, Cinn, Cinp, kF, g/a |
| buffer_ac | the ac bench with lintu_cg removed and OUTD driven | Abuf and the buffer's input admittance (added to Cout), Zvmid from a current into VMID |
| buffer_0.03, buffer_0.06 | the same, two tones of 30 and 60 mV on OUTD, 300 ns transient | buffer intercepts, slopes checked within 0.3 |

The model stops with a message and a non-zero exit when ngspice reports an error, an output file is
missing or garbled, a fit has no range, the harmonic balance does not converge, or a slope is off.
model.json in the run folder keeps the operating point, the parameters and the figures.

## Results

Bench `model` in the CI run of `signoff run signoff/lintu.toml` at commit 6a608f2 (the run that the
README's table comes from), with the stage, loop and buffer extracted and the bias of the range
and board work.

| corner | gain_600_db | transistors, dB | gain_error_db | nf_spec_db | nf_full_db | iip3_dbm | iip2_dbm |
|---|---|---|---|---|---|---|---|
| tt | 22.18 | 21.71 | 0.47 | 1.66 | 2.19 | -6.03 | 2.41 |
| ss_hot | 22.14 | 21.61 | 0.53 | 1.89 | 2.55 | -9.23 | -7.07 |
| ss_cold | 21.28 | 20.88 | 0.40 | 1.33 | 1.74 | -8.61 | -5.08 |
| ff_cold | 21.35 | 20.87 | 0.49 | 1.32 | 1.73 | -7.91 | -3.01 |

The parts of the intercepts, and the parameters behind them (Cc is CN's capacitance from the
OUTD-to-INN transfer at 600 MHz):

| corner | IIP3 front end | IIP3 buffer | IIP2 difference | IIP2 sum | gmT, mS | gmF, mS | RL, ohm | rout, ohm | Cout, fF | Cc, fF | g/a CG, MF |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -5.39 | 2.59 | 2.41 | 4.29 | 76.8 | 1.30 | 480 | 1565 | 1106 | 866 | 1.24, 1.50 |
| ss_hot | -8.71 | 0.18 | -7.07 | 4.71 | 79.9 | 1.32 | 419 | 1203 | 1055 | 788 | 1.24, 1.55 |
| ss_cold | -8.17 | 1.56 | -5.08 | 1.33 | 70.0 | 1.21 | 529 | 3126 | 1197 | 958 | 1.13, 1.48 |
| ff_cold | -7.61 | 3.85 | -3.01 | 1.26 | 74.2 | 1.30 | 537 | 1063 | 1180 | 950 | 1.18, 1.44 |

IIP3 meets the specification's -14 dBm at every corner, worst at ss_hot. IIP2 misses the stretch
row's +5 dBm at every corner but tt's +2.4 dBm is closest. gmF is MF's gate-to-current gm with its
source resistors.

## Where the model and the transistors differ

The model's gain is 0.40 to 0.53 dB above the transistors' at every corner (0.36 to 0.47 dB on the
schematics at 4ae6ff3). Most of it is the
bias lines, which the model holds as ideal RF grounds: with VGN, VGP, VCN and VBF tied to ground
(VGP to VDD) by 1 uF in a copy of the ac bench's circuit at tt, the transistors give 22.69 dB,
0.11 dB from the model (a one-off run at commit 4ae6ff3).

The noise factors leave out the buffer, the bias lines, VMID's driver and flicker noise, so they
read lower than the noise bench (2.89 dB at tt, 3.41 dB at ss_hot in the same CI run).

The model reads IIP3 higher than a transistor two-tone run does. `make two-tone`
(benches/twotone.sp through `signoff sim`, doc/twotone.md) puts a second tone source in series
with the board's, at 600 and 610 MHz and -40, -35 and -30 dBm per tone, and reads the products at
OUT by a DFT over 200 ns after 300 ns of settling; tests/test_twotone_bench.py runs the same lines
on a polynomial amplifier with known intercepts. At tt, with the stage, loop and buffer drawn
and extracted (commit d4d7efd, MN1's replica on INN and MP2 on VCP), the transistors give IIP3
-6.5 dBm (worst side) against the model's -6.0 dBm, and IIP2 +6.0 dBm (difference product)
against the model's +2.4 dBm. Before those bias changes (commit 382f49b) they gave -8.2 and
+2.0 dBm against -6.6 and +0.5 dBm, and on the schematic -9.8 and +2.8 dBm (a scratch
`signoff sim --schematic` run, which also showed that the bench's abstol of 1e-12 moves IIP3
by 0.005 dB against 1e-14). The run's IM3 slopes are 3.3 rather than 3 and
the fundamental's 0.98, so the stage is not yet purely third-order at these levels; the model's
levels (-50 to -40 dBm) were not run on transistors: a scratch run there at reltol 1e-6, made
before the record's repeated end point was dropped, read IM3 slopes of 2.6 and is not trusted. The model's polynomials are quasi-static and swept over
+-0.15 V of OUTD, while two tones of -30 dBm each swing OUTD by about 0.3 V peak at 600 MHz.

The IM2 difference product at 10 MHz includes VMID's impedance but not the operating-point loop,
whose gain there is still about 0.2. The polynomials are quasi-static; the cascode nodes' poles
are far above 1.8 GHz.

## Low-gain mode

With LG high the stage's B halves lose their cascodes, MF's gate is pulled to VSS and five unit
strips with the switch XMSH shunt RL to VMID (six strips and a w=40 switch in the first cut, whose
figures are below). The model reads the mode from the run's `lg` (0 when
the run does not set it), holds the cell's LG port at the amplifier's operating point, and stops
if LG does not sit at that mode's rail. The equations are the ones above with gmF = 0, so the
input is matched by gmT alone (Zin = 1/gmT) and the gain is still gmT Zout Abuf. MF is swept as in
high gain and must read below 1e-3 of gmT (3e-10 S at tt). Its polynomial and kF are then set to
zero, and the VDD current that is left is not counted as coupling from OUTD to INN.

The block values at tt on the schematic:

| mode | gmT, mS | gmF, mS | RL, ohm | rout, ohm | Cout, fF | Cc, fF | g/a CG | Zin, ohm |
|---|---|---|---|---|---|---|---|---|
| high gain | 76.8 | 1.30 | 480 | 1565 | 1014 | 825 | 1.26 | 14.2 - 3.7j |
| low gain | 31.0 | 0 | 141 | 3915 | 956 | 738 | 1.25 | 32.2 |

gmT in low gain is 40% of the high-gain value, as the finger split gives. RL is 480 ohm in
parallel with the first cut's six strips and its w=40 switch, about 40 ohm of which is the
switch. The high-gain
Cc holds about 77 fF that is not CN. Low gain shows it with MF off: OUTD's capacitance to VDD
(mostly the pMOS cascodes' drains in their n-well) also sends current into the VDD sense, and
high gain counts that current as MF's (see the last paragraph).

The shunt's switch added a fourth node to the harmonic balance, VMID. The switch's on-resistance
follows VMID's own swing, and at the 10 MHz difference tone VMID's driver is about 265 ohm. With
the load as a polynomial of v(OUTD) alone, the model read +6.0 dBm IIP3 in low gain at tt. With
VMID as a node and the load swept in both v(OUTD) and v(VMID), it reads +4.0 dBm. The
transistors confirm the mechanism. With XMSH replaced by a linear 40 ohm resistor, the
two-tone IIP3 at OUTD rises from +4.2 to +5.6 dBm (one-off runs of the bench's deck at tt). In
high gain RL is linear, and no figure moved by more than 0.003 dB.

Bench `model` on the schematic at commit ecee2c9 (the stage's first low-gain cut), both modes:

| corner | mode | gain_600_db | transistors, dB | gain_error_db | nf_spec_db | nf_full_db | iip3_dbm | iip2_dbm |
|---|---|---|---|---|---|---|---|---|
| tt | high | 22.74 | 22.26 | 0.48 | 1.67 | 2.21 | -7.04 | 3.07 |
| tt | low | 9.94 | 9.49 | 0.45 | 3.88 | 4.51 | 3.99 | -1.27 |
| ss_hot | high | 22.66 | 22.12 | 0.54 | 1.91 | 2.56 | -10.21 | -7.89 |
| ss_hot | low | 10.29 | 9.87 | 0.42 | 4.16 | 4.89 | 3.50 | 10.90 |
| ss_cold | high | 21.94 | 21.54 | 0.40 | 1.33 | 1.74 | -9.63 | -4.22 |
| ss_cold | low | 10.00 | 9.57 | 0.43 | 3.27 | 3.72 | -0.23 | -5.04 |
| ff_cold | high | 21.80 | 21.31 | 0.49 | 1.34 | 1.76 | -9.07 | -2.83 |
| ff_cold | low | 9.47 | 8.97 | 0.50 | 3.31 | 3.83 | 3.46 | -5.86 |

In low gain the gain error stays within 0.42 to 0.50 dB. IIP3 is lowest at ss_cold, at -0.2 dBm,
and IIP2 is set by the 10 MHz difference product at every corner but ss_hot. That first cut
missed the 0 dBm row at ss_cold, so the switch went to w=80 with one strip fewer (commit
af0f932), which keeps the shunt's value. The model then reads +1.0 dBm at ss_cold and the gain
step there falls from 11.97 to 11.72 dB (schematic). The CI run's table in the README has the
extracted figures.

The transistor two-tone bench runs in low gain at -30, -25 and -20 dBm per tone, 10 dB above the
high-gain levels, and reads the intercepts at -25 dBm. On the schematic at tt it gives IIP3
+3.7 dBm (+4.1 dBm on the upper side) against the model's +4.0 dBm, and IIP2 -1.4 dBm from the
difference product (+12.3 dBm from the sum) against -1.3 and +13.0 dBm. The slopes are 0.995 for
the tones, 3.07 and 3.06 for IM3 and 1.98 and 1.96 for IM2. Read at OUTD, the transistors give
+4.2 and +4.5 dBm against the model's front end at +4.3 and +4.5 dBm. At ss_cold they give IIP3
-0.7 dBm and IIP2 -5.3 dBm against the model's -0.2 and -5.0 dBm. In high gain at tt the schematic
gives -7.5 dBm against -7.0 dBm, with an IM2 difference slope of 1.22, so its IIP2 is not a
reliable figure.

The noise bench reads 5.90 dB at 600 MHz in low gain at tt (2.62 dB in high gain). The buffer
makes 28% of the output noise there (6% in high gain), and the stage's own devices alone would
give 4.78 dB against the model's `nf_full_db` of 4.51 dB. The band's worst point is 6.26 dB.

In high gain the VDD sense carries MF's drain current and OUTD's 77 fF to VDD together. kF is
then read with 0.23 of imaginary part at 600 MHz instead of 0.01, and Cc with the 77 fF. The INN
row is not affected, because the error cancels between MF's term and Yc. Taking the low-gain VDD
current out of the high-gain one, recomputed from the tt runs' own simulation outputs, moves IIP3
from -7.04 to -6.85 dBm and IIP2 from 3.07 to 3.04 dBm. The printed high-gain figures keep the
uncorrected reading.
