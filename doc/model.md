# Model

LINTU's model (model/lintu_model.py) is the small-signal and weakly nonlinear circuit of the
complementary common-gate stage with positive feedback, as analysed in "A Noise Reduction
Technique for Wideband LNAs in Low-Power Digital TV applications" (sections 2.2 to 2.4). It takes
every parameter from ngspice at the corner that signoff sets, so it follows the cells. It is the
command bench `model` and prints `gain_600_db`, `gain_error_db`, `nf_spec_db`, `nf_full_db`,
`iip3_dbm` and `iip2_dbm`.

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
10 MHz grid (1024 samples a period, products up to 2.5 GHz kept). Its nodes are INN, INP and OUTD
with the board's source, DC block, pads, chokes and Cc. The three devices are current sources
with polynomial currents about the operating point:

| current | depends on | from |
|---|---|---|
| iN, MN1/MN2 branch, OUTD to INN | v(INN), v(OUTD) | 2-D DC sweep of INN and OUTD |
| iP, MP1/MP2 branch, INP to OUTD | v(INP), v(OUTD) | 2-D DC sweep of INP and OUTD |
| iF, MF with its source resistors, VDD to INN | v(gate), v(INN) | 2-D DC sweep of VBF and INN |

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
| cg | lintu_cg alone, every port held by a source at that operating point, 0.1 ohm noiseless senses on OUTD, VMID and VDD | gm polynomials, RL (from the VMID current), Cout, Cinn, Cinp, kF, g/a |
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
