# Low-gain mode

A tuner steps its LNA down when a strong channel or blocker arrives. LINTU has two
states on one pin, LG. In high gain (LG low) the stage is the one described in the
README and every locked row holds as before. In low gain (LG high) the gain at 600 MHz
drops by about 12 dB, the input stays matched, and the stage becomes far more linear.

## What switches

We keep every bias as it is and switch only inside lintu_cg. Three things change when LG
goes high.

| part | high gain | low gain |
|---|---|---|
| MN1, MP1 | all fingers conduct | the A halves conduct (8 of MN1's 20 fingers, 10 of MP1's 25) |
| MN2B, MP2B gates (vcns, vcps) | VCN and VCP through wide passes | VSS and VDD |
| MF's gate (gf) | AC-coupled from OUTD, DC from VBF | pulled to VSS by XMS2 (MF off) |
| RL shunt (XRS1-XRS5 and XMSH) | off | five unit strips and an lvt switch in parallel with RL to VMID |

MN1 and MP1 are each split by their drain strips. The A and B halves share the gate and the
sources, so they sit at one current density, and each B half has a cascode of its own (MN2B,
MP2B, split from MN2 and MP2 by their source strips). Turning the B cascodes off stops the B
halves' current without touching VGN or VGP. The A halves then carry 40% of the stack at the
density they had before, and the loop finds the same VGP. This is why no bias needs to know
the mode. VGN, VCN, VCP, VBF, VGPP, VMID and VREF keep their values in both states, and the
mode settles in about 0.6 us at the most instead of waiting for the loop to slew CGP. The
slowest node is MF's gate, which recharges through RBF after low gain. This holds for a quiet
input. With a strong tone already overloading high gain, VGP has wandered before LG rises and
the loop must slew after all (0.62 us at -5 dBm, 1.26 us at 0 dBm; signoff/pending, row
lg-blocker-settle).

LG reaches only the stage, through its own inverter pair (lgb, lgi). lintu_bias does not
switch. We considered lowering the stack current from the bias instead, through MN1's
replica, but then VGP must move by about 0.2 V, and with the loop's 1.9 uA tail into 8.4 pF
that alone takes about 1 us.

## Match and gain

With MF off the input admittance is gmT of the A halves, less the part that CN feeds back:

    Yin = gmT,A - jw CN (A(f) - 1),   A(f) = gmT,A RL,LG / (1 + jw RL,LG Cout)

gmT,A is about 27 mS at tt (40% of the stack's gm plus body effect), and RL,LG is about
130 ohm (RL in parallel with 192 ohm of strips and the switch). The pad-to-OUTD gain is near
3.5, so CN's feedback is small. It lowers Re(Yin) from 29.2 mS at 170 MHz to 23.2 mS at
870 MHz at tt (schematic, ecee2c9 with the final pull-down), and the lowest Re(Zin) up to
10 GHz is 2.3 ohm, at 7.9 GHz. At 170 MHz the chokes' susceptance (-13.2 mS) limits S11 to
about -10 dB whatever the conductance. The best conductance there would be 24 mS, so 40% of
the stack is close to the optimum.

The shunt size trades step against noise. On the schematic at tt:

| shunt units | RL,LG (ohm) | step at 600 MHz (dB) | NF in low gain (dB) |
|---|---|---|---|
| 4 | about 160 | 12.5 | 6.1 |
| 6 | about 130 | 13.8 | 6.6 |
| 8 | about 105 | 14.8 | 7.0 |

We chose six units with a w=40 switch first. (These three runs had MF's pull-down at w=1
l=0.15, which added 0.3 dB of NF; the final weak pull-down brings the six-unit case to
6.26 dB.) The model then put low-gain IIP3 at ss_cold at -0.2 dBm, under the 0 dBm row, and a
transistor two-tone agreed (-0.7 dBm). The switch's resistance follows both OUTD and VMID, whose
driver is about 265 ohm at the 10 MHz difference tone, and with the switch replaced by a linear
40 ohm resistor IIP3 at tt rose by 1.4 dB. A switch of w=80 with one unit fewer keeps the
shunt's value, so the step and the NF stay, and lifts IIP3 at ss_cold to +1.0 dBm (model,
schematic). A w=80 switch with all six units gave +0.9 dBm but 0.4 dB more NF at ss_hot, and
w=120 gave +1.6 dBm with 0.6 dB more NF. The wider switch costs high gain 0.14 dB more at
900 MHz through its drain capacitance on rs.

## Noise in low gain

At 600 MHz and tt the output noise in low gain comes from XMN1A (31%), the follower XMSF
(28%) and its sink XMSK (16%), XMP1A (10%) and the shunt switch XMSH (5%). The buffer's share
is large because the stage's gain is low. The first cut pulled MF's gate down with a w=1
device, and CF coupled that switch's noise onto OUTD (5.6% of the output noise). The pull-down
is now about 5 kohm (w=0.42, l=0.5), so its noise current into OUTD is small, and it still holds
gf at 0.04 to 0.19 V against RBF's 50 kohm from VBF (MF carries 8 nA at ss_hot). RBF was
100 kohm until the settle bench began to watch gf (review row LG-6). OUTD's step at enable
couples onto gf through CF, and with 100 kohm gf took 0.79 us to come back within 1% of VDD
at ss_cold, which put one mismatch sample of the settle row at 1.06 us. With 50 kohm it takes
0.64 us (schematic), and the low-gain NF rises by 0.03 dB.

## Loop and settling

The loop senses OUTD and drives MP1's gate. In low gain the loop gain falls with gmP,A and
with RL,LG, so its unity-gain frequency drops from about 4.6 MHz to 1.3 to 2.3 MHz and the
phase margin rises to 77 to 82 deg. Since the operating point does not move, the loop only
removes the ratio error between the N and P halves and the switching kick. The mode bench
(benches/mode.sp) changes LG at 100 ns from each state and judges the settle row's band. The
stage's switched cascode gates, VCP and MF's gate, which rest on a rail or near one in some
cases, are held to 1% of VDD instead of 1% of their value.

## Cost to high gain

The passes are wide because OUTD reaches each B cascode gate through its Cgd. With 1 um
passes (a few kohm) the gates followed OUTD and high gain lost 0.8 dB at 600 MHz and 0.18 dB
of NF. With XMCNP an lvt pMOS (w=40, l=0.35; VCN sits 1.2 to 1.4 V up, so it is strongly on)
and XMCPN an nMOS (w=8), high gain loses under 0.05 dB. The shunt's off capacitance (the
strips and XMSH's drain on node rs) hangs on OUTD through 192 ohm and costs about 0.3 dB at
900 MHz with the w=80 switch (0.2 dB with the first cut's w=40). On the schematic at tt, high gain against the stage before this change:

| figure | before (603b341) | with low-gain mode (ecee2c9) |
|---|---|---|
| gain, lowest over the band (dB) | 19.90 | 19.69 |
| gain at 600 MHz (dB) | 22.42 | 22.26 |
| NF, highest over 200-900 MHz (dB) | 2.83 | 2.85 |

## Budgets at every corner

From `signoff run signoff/lintu.toml` at commit d4f66bd (stage, loop and buffer extracted), the
worst value at each corner over the row's cases; rows with their own corner list do not run at
ss_cold_typ:

| figure | limit | tt | ss_hot | ss_cold | ff_cold | ss_cold_typ |
|---|---|---|---|---|---|---|
| step at 600 MHz (dB) | at least 10 | 11.94 | 11.92 | 11.30 | 11.39 | 12.03 |
| S11 in low gain (dB) | at most -8 | -10.00 | -10.00 | -10.00 | -10.07 | -9.95 |
| NF in low gain (dB) | at most 8 | 6.26 | 7.11 | 5.20 | 5.20 | 5.20 |
| NF in low gain, board's parts (dB) | at most 8 | 6.33 | 7.18 | 5.27 | 5.25 | 5.26 |
| lowest Re(Zin) in low gain, mismatch (ohm) | at least 0 | 1.69 | 1.73 | 1.52 | 1.57 | not run |
| IIP3 in low gain, model (dBm) | at least 0 | 4.5 | 3.5 | 0.8 | 3.5 | 1.4 |
| model gain error in low gain (dB) | at most 1 | 0.51 | 0.45 | 0.48 | 0.61 | 0.50 |
| loop phase margin in low gain, mismatch (deg) | at least 50 | 76.6 | 78.2 | 78.9 | 73.9 | not run |
| settling after a change of LG, mismatch (ns) | at most 1000 | 258 | 324 | 321 | 318 | not run |
| settling from enable in low gain (ns) | at most 1000 | 490 | 494 | 640 | 534 | 647 |
| supply current, high less low (mA) | at least 0 | 2.57 | 3.61 | 1.68 | 1.83 | 1.95 |

The tables above these, and the first figures of each section, are from the schematic as the
design went along, and each names its circuit. The step at the band edges, both modes side by
side and the pin levels are in the datasheet, from the same run. Over the datasheet's supply
and temperature range the thinnest margins in low gain are NF (7.8 dB at ff, 85 C, 1.62 V), S11
(-8.9 dB at ss_hot's process, -40 C, 1.98 V) and the step (10.8 dB at ss with high passives,
85 C, 1.62 V), from the review of the mode (doc/design_review.rst, row LG-8, on a copy of
fc43ddf, before the wider shunt switch and RBF's change).
