# Settling after enable and after a short disable

The settle row (settle_ns, at most 1000 ns, with 10 mismatch samples at tt, ss_hot, ss_cold and
ff_cold) is judged by benches/settle.sp in two cases. In the start case AMP_EN rises at 100 ns
from the disabled state. In the dip case the transient starts at the enabled operating point, EN
is low from 100 to 250 ns, and the case is judged from EN's return. A case has settled when OUTD
is within 10 mV of VREF, OUT and the follower gate (xlna.xbuf.gb) are within 10 mV of their
final levels, and VGN, VCN, VBF, VGP, VMID and VREF are within 1% of theirs. The final values
are those at the end of the run, 5 us after enable or after EN's return. The figure is the
larger of settle_start_ns and settle_dip_ns. For each case the bench also prints the last exit
of OUTD, OUT, the gate and the bias group, so the log shows which node set the figure. A case
whose stack current at the end is more than 20% away from the operating point's prints its run
length (5000 or 5250 ns), so a dead start fails. tests/test_settle_bench.py runs the bench's
control block on behavioural sources with known answers: exponentials of known time constant on
each node group, late glitches that must set the figure, glitches inside the band that must not,
and dead cases.

## Follower gate

The follower's gate is AC-coupled from OUTD by XCB (2 pF) and fed from VBB, whose divider is
switched off with EN. While disabled, gb rests at VSS and OUTD near VDD at tt, so XCB's voltage
changes by up to 2.5 V between the disabled state and the operating point. With 215 kohm in the
feed (0.43 us) that charge took 2.1 to 3.6 us to flow, and OUT followed the gate. The feed is
now 21 kohm and VBB comes from a 5.7 + 30.6 kohm divider (5 kohm source, 49 uA at tt) with a
wider switch, whose ratio keeps VBB within 3 mV of its former level at every corner. The feed's
time constant with VBB's source is about 55 ns.

The smaller feed costs little. The gate's high-pass corner moves from 0.33 to 3.2 MHz, far below
the 170 MHz band edge (1.1 deg of phase there, and the same gain from OUTD to gb). XRGB's share
of the output noise at 200 MHz is 0.8% at tt and 1.1% at ss_hot (0.08% before), and the noise
figure rose by 0.01 to 0.04 dB together with the VGN change below. The feed loads OUTD with 21
kohm against RL's 480 ohm, so S11 is 0.2 to 0.27 dB worse at tt, ss_hot and ss_cold (0.25 dB
better at ff_cold), with gain within 0.06 dB. VBB's level is unchanged, and so is the follower's
swing (buf_swing 0.128 dB at ss_hot). A switch that holds gb at VBB during the preset would not
be enough by itself, because OUTD still moves for several hundred ns after the 90 ns preset
ends.

## Preset after a short disable

The preset one-shot in lintu_opl charges its timing node dly through XRDL (194 kohm) and, before
this change, discharged it through the same resistor. A 150 ns disable left dly at 0.9 to 1.3 V,
above the inverter's threshold, so the preset did not repeat and VGP had to slew down from VDD
on the OTA's 1.9 uA. A minimum nMOS (XMRA) now clears dly while EN is low, to 10% within 10 ns
at every corner. Note that the preset lasts 80 to 95 ns, not the 220 ns that the cell's comment
used to give, because the inverter trips at 0.4 VDD, where the MOS capacitor has only 0.5 to 1.3
pF.

## VGN low-pass

With the gate feed and the one-shot mended, the slow corners were limited by OUTD's own
start-up. VGP reaches VGPP within the preset, but VGN, behind 5.3 kohm and 8.4 pF, came within
1% only 220 to 260 ns after enable. Until then the nMOS branch carried less current than the
pMOS branch and OUTD swung further. XRGN is now 2.8 kohm (7 MHz), which brings VGN within 1% in
140 to 175 ns and OUTD's start at ss_cold from 590 to 490 ns. XRGN's share of the output noise
at 200 MHz rose from 1.3% to 2.0%.

## Preset level

During the preset VGP is tied to VGPP, which lintu_bias makes from a copy of MP1 under a copy
of MP2 on VCP, at MP1's density, so that the copy's drain sits at MP1's drain-source voltage.
Its sink mirrors the core's current. One part is cascoded on VCN and sets the level; the other
is bare, and its current grows with VGPP, which brings CGP down from VDD within the preset.
VCP rests at VSS while the amplifier is disabled, and its chain is fed only once the core runs,
so VCP rises to its level from below and is within 50 mV of it when the preset ends. Without
mismatch the preset ends within -30 to +37 mV of VGP's final level at tt, ss_hot, ss_cold,
ff_cold and ss_cold_typ (a probe deck of VGP at the preset's end, circuit of d4f66bd, core
extracted). Row settle_ss_typ takes settling at ss_cold_typ, slow transistors at 1.62 V and
-40 C with typical passives, over 40 mismatch samples, where the preset's error was largest
before (LINTU design notes, "Preset left VGP high at slow, cold corners").

## Results

Runs of `signoff sim signoff/lintu.toml settle --corner tt,ss_hot,ss_cold,ff_cold -j 2`. The
circuit before is commit cbb961b (the new bench on the former cells). The circuit after is
commit 52d7f13; later commits change comments and documents only.

| corner | start before | dip before | start after | dip after | worst of 10 samples after | sample, case | set by |
|---|---|---|---|---|---|---|---|
| tt | 2876 | 2573 | 432 | 328 | 478 | 4, dip | gate |
| ss_hot | 2126 | 2756 | 500 | 463 | 614 | 3, start | OUTD |
| ss_cold | 2960 | 3820 | 650 | 621 | 786 | 3, dip | gate |
| ff_cold | 3556 | 2297 | 490 | 454 | 606 | 4, start | gate |

All figures are in ns from enable or from EN's return. The first four columns are without
mismatch (`--samples 0`), the last three from `--samples 10`. Before the change, OUTD alone
settled 0.85 us (tt), 1.50 us (ss_hot) and 1.70 us (ss_cold) after the dip. In the worst sample
(ss_cold sample 3, dip) the gate leaves its band at 786 ns, OUT at 774 ns and OUTD at 738 ns,
and the run ends at the sample's operating point: stack current 4.000 mA against 4.000 mA from
.op, OUTD 6.6 mV below VREF as at DC, and OUT and gb at their DC levels.

The other benches at the four corners without mismatch, before (commit d795f8e) and after
(commit 52d7f13), from `signoff sim signoff/lintu.toml ac noise swing headroom zin loop idd
--corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2`:

| figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| gain_min_db | at least 14 | 19.80 / 19.81 | 20.10 / 20.09 | 18.43 / 18.46 | 18.79 / 18.81 |
| s11_max_db | at most -8 | -11.91 / -11.66 | -11.62 / -11.35 | -10.99 / -10.79 | -11.61 / -11.86 |
| nf_max_db | at most 4 | 2.701 / 2.728 | 3.149 / 3.168 | 2.210 / 2.220 | 2.182 / 2.219 |
| re_min_ohm | at least 0 | 2.280 / 2.276 | 2.530 / 2.528 | 2.223 / 2.220 | 2.022 / 2.018 |
| pm_deg | at least 50 | 67.79 / 67.43 | 75.39 / 74.83 | 70.19 / 69.85 | 60.13 / 60.17 |
| idd_ma | at most 9, tt | 8.213 / 8.255 | 10.38 / 10.43 | 6.577 / 6.611 | 6.843 / 6.885 |
| compression_db | at most 0.2 | 0.0155 / 0.0153 | 0.1303 / 0.1279 | 0.0770 / 0.0745 | 0.0058 / 0.0060 |
| margin_mv | at least 50 | 144.65 / 144.65 | 80.47 / 80.47 | 119.43 / 119.43 | 151.44 / 151.44 |

The idd row and the nf_typ stretch row (at most 3 dB) are judged at tt alone, where they read
8.255 mA and 2.728 dB.

The self-test was run at the same four corners without mismatch, before (commit d795f8e) and
after (commit 52d7f13), and the model after only, with `signoff sim signoff/lintu.toml ptest
model --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2`. Every corner reads 3'b110 with no
bit errors, and model_gain is 0.39 to 0.53 dB. The smallest window is still the FB window at
ss_cold (41.0 mV before, 39.4 mV after). out_nofb_pp falls from 0.515 to 0.445 V at tt, because
before the change OUT was still rising by 69 mV within the 200 ns before the NOFB strobe, 1.4 us
after enable, and that drift was read as tone. The kick benches (`signoff sim signoff/lintu.toml
kick_high kick_low`, same corners, before and after) recover within 4 ns of their former times.
These runs came before the fourth result bit and the bias core's change; doc/ptest.md,
doc/crossings.md and doc/kick.md were recorded later from the final circuit.
