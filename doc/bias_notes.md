# Stack current with mismatch

MN1's gate (VGN) comes from MNA2, a copy of the constant-gm core's MNA at MN1's current density,
so the stack's current follows the core's current. The core sets that current by balancing the
gate-source difference of MNA and MNB against the drop on RB. A threshold offset between MNA and
MNB adds straight to that difference, and a threshold offset between MNA2 and MN1 adds to MN1's
gate drive. With the kit's mismatch on, both were large. MNA was 1.5 um wide at L=0.15 (11.5 mV
sigma), MNB 6 um, MNA2 6 um, and RB carried only 71 mV, so a mV between MNA and MNB moved MN1 by
1.6%.

## Cause

We found each device's share from operating points at tt. The deck that headroom writes at tt
(`signoff sim signoff/lintu.toml headroom --corner tt --samples 0`) was rerun in ngspice with a
1 mV source in series with each gate in turn, and the change in MN1's current was scaled by the
kit's threshold sigma for the device's area. The shares below are one sigma of MN1's current,
at dae23ec (before) and 7e54753 (after). The script that did this lives under build/ and is not
kept.

| device | before | after |
|---|---|---|
| MNA | 18.0 % | 3.3 % |
| MNB | 9.6 % | 1.1 % |
| MNA2 | 5.0 % | 3.2 % |
| MPB | 2.6 % | 1.7 % |
| MPA | 1.5 % | 0.3 % |
| MN1 | 0.9 % | 0.9 % |
| MPA2 | 0.4 % | 0.3 % |
| root sum of squares | 21.2 % | 5.1 % |

The core pair dominated. MNA2 came next, and the pMOS mirror matters little.

## Fix

The core now runs its two branches at different currents. MPA is four times MPB, so MNA (now
6 um) carries 146 uA at MN1's density while MNB's branch and MPB stay at 37 uA. MPB is the
reference of every copy off vpc (MPA2, MPF, MPC), so those copies keep their currents. MNB is
66 um wide, at 1/44 of MNA's density, and RB is five units of RL's strip in series, so the core
balances at 176 mV on RB. That cuts the core's sensitivity to 0.6% per mV, and the wider MNA has
half the offset. MNA2 is 15 um (MPA2 160 um), the same density as before. The gate voltage of the
core (vgc, 0.747 V at tt) is unchanged, so the start-up devices and MNG need no change.

Every device stays lvt at L=0.15, the flavour and length of MN1, so the core still tracks MN1
over the corners. The tracking is not exactly the old one. The stack's current without samples
moves by -0.7% at tt, -7.4% at ss_hot, +4.2% at ss_cold and +5.4% at ff_cold, and gm(MN1) by
-0.4%, -3.5%, +2.9% and +3.7%. The gain, S11, NF and Re(Zin) below stay within their limits.

## Results

The figures are from the cell at commit 7e54753 against the tree at dae23ec (before). The spread
runs use a configuration under build/ that includes signoff/lintu.toml and adds two rows with 10
samples at tt and ss_hot, one on idd.idd_ma and one on headroom.margin_mv:

```
signoff sim build/mc/mc.toml idd headroom --corner tt,ss_hot -j 2
signoff sim build/mc/mc.toml headroom --corner ss_cold,ff_cold -j 2
```

MN1's current over the ten samples, from headroom's stack_ma:

| corner | before, nominal | before, samples | after, nominal | after, samples |
|---|---|---|---|---|
| tt | 3.619 mA | 2.609 to 5.434 mA (-28 %, +50 %) | 3.593 mA | 3.223 to 3.863 mA (-10.3 %, +7.5 %) |
| ss_hot | 5.382 mA | 4.295 to 6.976 mA (-20 %, +30 %) | 4.983 mA | 4.631 to 5.257 mA (-7.1 %, +5.5 %) |
| ss_cold | 2.297 mA | 1.281 to 4.001 mA (-44 %, +74 %) | 2.394 mA | 2.059 to 2.656 mA (-14.0 %, +10.9 %) |
| ff_cold | 2.546 mA | 1.728 to 4.214 mA (-32 %, +66 %) | 2.684 mA | 2.319 to 2.924 mA (-13.6 %, +9.0 %) |

With the same samples the supply current at tt spans 8.01 to 9.17 mA (7.07 to 10.64 mA before),
and the least stack margin is 79 mV at ss_hot (-14 mV before, MP1 in triode in sample 3) and
111 mV at ss_cold (57 mV before). The supply current at tt without samples is 8.55 mA (8.25 mA
before). Of the 0.30 mA added, MNA2 takes 0.22 mA and MNA's branch 0.11 mA, less a little in the
stack.

Every row without samples, from

```
signoff sim signoff/lintu.toml ac noise zin loop settle idd swing headroom kick_high kick_low model --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2
```

| figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| gain (dB) | at least 14 | 19.81 / 19.78 | 20.09 / 19.95 | 18.46 / 18.68 | 18.81 / 19.06 |
| nf (dB) | at most 4 | 2.728 / 2.725 | 3.168 / 3.218 | 2.220 / 2.193 | 2.219 / 2.177 |
| s11 (dB) | at most -8 | -11.66 / -11.64 | -11.35 / -10.98 | -10.79 / -10.91 | -11.86 / -11.87 |
| re_min_ohm | at least 0 | 2.276 / 2.275 | 2.528 / 2.512 | 2.220 / 2.225 | 2.018 / 2.029 |
| pm (deg) | at least 50 | 67.4 / 67.4 | 74.8 / 73.4 | 69.8 / 69.9 | 60.2 / 60.7 |
| settle (ns) | at most 1000 | 432 / 432 | 500 / 532 | 650 / 654 | 490 / 490 |
| idd (mA) | at most 9 at tt | 8.255 / 8.552 | 10.43 / 10.39 | 6.61 / 6.94 | 6.88 / 7.29 |
| compression (dB) | at most 0.2 | 0.015 / 0.015 | 0.128 / 0.128 | 0.075 / 0.075 | 0.006 / 0.006 |
| stack margin (mV) | at least 50 | 144.6 / 144.5 | 80.5 / 89.4 | 119.4 / 130.6 | 151.4 / 152.0 |
| model gain error (dB) | at most 1 | 0.467 / 0.467 | 0.525 / 0.518 | 0.393 / 0.391 | 0.490 / 0.487 |
| iip3 (dBm) | at least -14 | -7.86 / -7.84 | -10.79 / -10.39 | -9.92 / -9.82 | -9.90 / -9.91 |
| kick_high recover (ns) | | 751 / 747 | 1441 / 1355 | 1658 / 1682 | 342 / 353 |
| kick_low recover (ns) | | 3214 / 3218 | 2296 / 2379 | 2353 / 2327 | 3805 / 3790 |

Each cell gives before / after. Both kick benches end with stack_ratio 1 at every corner (1.005
for kick_low at ff_cold, before and after). The rows with samples, from

```
signoff sim signoff/lintu.toml zin loop settle --corner tt,ss_hot,ss_cold,ff_cold -j 2
```

| row | limit | before, worst | after, worst |
|---|---|---|---|
| zin_real | at least 0 ohm | 1.946 (ff_cold sample 1) | 1.998 (ff_cold sample 5) |
| loop_pm | at least 50 deg | 57.2 (ff_cold sample 1) | 56.8 (ff_cold sample 4) |
| settle | at most 1000 ns | 786 (ss_cold sample 3) | 756 (ss_cold sample 8) |

The self-test, from `signoff sim signoff/lintu.toml ptest --corner tt,ss_hot,ss_cold,ff_cold
--samples 0 -j 2`, still returns word 6 with no bit errors at every corner. Its narrowest
window, window_fb_mv at ss_cold, is 38.8 mV (40.3 mV before), and no window moves by more than
2.3 mV. With 10 mismatch samples at ss_hot (a configuration under build/ with the make
ptest-mc row narrowed to ss_hot, `signoff sim build/ptest-mc/lintu_mc.toml ptest --corner ss_hot
-j 2`) every sample returns word 6, and window_fb_mv spans 40.4 to 73.6 mV. That run was not
repeated on the old core.

## Attempts

The first cut had MNA2 at 18 um (MPA2 192 um). It spread MN1 by -10.1 to +7.3% at tt and -7.0 to
+5.3% at ss_hot, but drew 8.62 mA at tt. At 15 um the spread is within 0.3% of that and the
supply current is 8.55 mA, so 15 um was kept. RB of four units (MNB 28 um) gave 6.0% sigma at
tt, and six units needed MNB at about 150 um and raised gm(MN1) at ss_cold by 11% over the old
core, so five units were kept. Those two were judged on operating points only.

The planted fault vcn_decap_missing still applies (11 lines lower) and still fails its row. On a
patched copy, `signoff sim signoff/lintu.toml model --corner tt --samples 0` gives a model gain
error of 2.613 dB.

## Replica on INN

MNA2 now has its source on INN, like MN1, and is a 1:45 replica (4.4 um, about 80 uA) instead
of 1:13 (15 um): a larger replica on INN passes more of XMPA2's noise into the input (doc/design_notes.rst,
review case R4-1). With ten mismatch samples at tt (`signoff sim signoff/lintu.toml idd headroom
--corner tt --samples 10`, circuit of f0cc373, core extracted):

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| stack current (mA) | 3.50 | 3.20 | 3.61 | 3.30 | 3.33 | 3.42 | 4.13 | 3.17 | 3.64 | 3.86 |
| supply current (mA) | 8.46 | 8.24 | 8.65 | 7.97 | 8.03 | 7.83 | 8.78 | 7.80 | 8.01 | 8.63 |
| stack margin (mV) | 178 | 210 | 182 | 187 | 194 | 172 | 187 | 177 | 172 | 150 |

Without mismatch the stack carries 3.60 mA and the supply 8.36 mA. The stack's spread is now -12
to +15 %, against -10 to +8 % with the 15 um replica on VSS, and the supply current stays under
9 mA in every sample. No row holds the supply current with mismatch.
