# Front end, second plan: match and noise at every corner

The first circuit matched the input only to 19-26 ohm, and its noise figure was 4.76 dB
at ss_hot against a noiseless source. This page is the changed plan for the stage, its
bias and the loop. It was written before the change was committed, and it is what the
second design review read. Figures marked "first cut" are from main at 0c6d542; the
others are from schematic runs of the changed cells (`signoff sim`, no mismatch unless
stated).

## What limited the first cut

MF's gate follows OUTD, whose pole (RL against Cout) lags the input by 8 deg at 200 MHz
and 20 deg at 900 MHz. The feedback admittance is -P/(1 + jw tau) with
P = gmT gmF kF RL and tau = RL Cout, so for small angles it removes P of conductance
and adds P tau of capacitance. The first cut had gmT = 80 mS, so P had to be about
60 mS for a 20 mS input, and P tau came to about 3 pF on top of 1.6 pF of pads and
devices. The chokes can resonate a fixed capacitance at one frequency only, and
inside the -9 dB circle the input susceptance must stay within about +-15 mS from
170 to 900 MHz, which bounds the whole input capacitance near 3.2 pF. A larger MF
therefore made S11 worse at 900 MHz.

The noise factor does not depend on the match. Solving the three nodes with the
source at Gs gives, for any loop gain,

    F - 1 = (g/a)(1 + gmF Rs)^2/(gmT Rs) + (1 + (gmT + gmF) Rs)^2/(Rs gmT^2 RL) + (g/a)F gmF Rs

scaled by T/T0 at the corner temperature. RL's term is about Rs/RL once gmT Rs >> 1,
so RL (192 ohm in the first cut) is the lever that is left, and a larger RL makes tau
and the lag worse.

## Changes

| block | first cut | changed plan | reason |
|---|---|---|---|
| lintu_cg, RL | 192 ohm, five units | 320 ohm, three units of the same 961 ohm strip | RL's noise term falls from 0.45 to 0.27 |
| lintu_cg, CN | none | 0.58 pF MIM from OUTD to INN | its current leads by 90 deg and cancels MF's lag: with CN = gmF kF tau the feedback is a real conductance P and CN adds only its own 0.6 pF at the input |
| lintu_cg, MF | 16/0.5 lvt, 0.5 mA, source on INN | 24/0.5 lvt, 0.7 mA, 240 ohm of RL's strip in its source | with the larger OUTD swing the plain device gave IIP3 of -14.5 dBm at ff_cold; degeneration halves its gm to 2 mS and cuts its square and cubic terms by more |
| lintu_cg, MP2 | lvt 200/0.35, gate from a replica (VCP) | standard 240/0.15, gate at VSS | at ss_hot (5.5 mA, 1.62 V) MP2 had 0.44 V against a vdsat of 0.56 V; the standard device has less vdsat and drain capacitance, and its own Vsg (1.06-1.17 V over corners) places p1 |
| lintu_bias, VREF | VDD/2, loop and detector A | 0.4 VDD for the loop; a new tap VRD = VDD/2 for the detectors | OUTD at 0.4 VDD splits the stack's room evenly at ss_hot; the self-test keeps its VDD/2 reference and dTH |
| lintu_bias, VMID | class-AB lvt pair at VDD/2 | lvt follower with a 0.2 mA mirror sink at 0.4 VDD | the pMOS half's level shifter would end below 50 mV at ss_cold |
| lintu_opl, tail | 2.5 uA | 1.9 uA | RL at 320 ohm raises the loop gain by 1.7 times; PM at ff_cold fell to 55 deg nominal |
| board, chokes | 120 nH | 135 nH | resonates the new input capacitance near the band's geometric centre |

The budgets of the blocks not named here are unchanged.

## Budgets at the four corners

| quantity | tt | ss_hot | ss_cold | ff_cold | limit or target |
|---|---|---|---|---|---|
| gmN + gmP (mS) | 49.5 + 27.0 | 52.1 + 29.1 | 43.9 + 24.1 | 48.2 + 24.9 | |
| gmF, degenerated (mS) | 1.89 | 1.99 | 1.73 | 1.82 | |
| RL (ohm) | 320 | 279 | 353 | 358 | |
| Cout including CN (fF) | 875 | 840 | 949 | 932 | |
| input G at 170 / 900 MHz (mS) | 29.6 / 27.4 | 33.4 / 32.7 | 27.8 / 23.5 | 23.1 / 22.4 | 9.5-42 mS inside -9 dB with B = 0 |
| input B at 170 / 900 MHz (mS) | -9.0 / +9.2 | -7.8 / +10.5 | -10.2 / +8.3 | -9.1 / +10.0 | +-15 mS |
| S11, worst over 170-900 MHz (dB) | -11.7 | -10.3 | -11.6 | -12.6 | <= -9 target, -8 limit |
| NF from .noise, worst over 200-900 MHz (dB) | 3.10 | 3.64 | 2.52 | 2.51 | <= 3.9 target, 4.0 limit |
| first-order F (model, dB) | 2.59 | 3.01 | 2.09 | 2.05 | leaves 0.6-0.9 dB for the rest |
| IIP3 (model, dBm) | -5.4 | -8.1 | -7.7 | -7.4 | >= -12 target, -14 limit |
| least vds - vdsat in the stack (mV) | 144 | 79 | 120 | 151 | >= 50 |
| supply current (mA) | 8.42 | 10.7 | 6.7 | 7.0 | <= 8.8 at tt |

The FB/NOFB ratio for the self-test is about (1 + Rs gmT)/(1 + Rs G): 1.9 at tt and 1.7 at
ss_hot, above the 1.45 that the detector's efficiency, k = 0.85 and the comparator's offsets
need.

## Risks we know of

- The cancellation holds only while CN tracks gmF kF RL Cout. gmF RL moves about +-8 % over
  corners with the constant-gm core, so the residual lag or lead is a few mS of susceptance
  and a slope of G with frequency (G falls by 2.2 mS from 170 to 900 MHz at tt and by 4.3 mS at ss_cold).
- CN is a positive-feedback capacitor. Above the band the feedback becomes jw CN A/(1 + jw tau),
  whose real part is negative and tends to -gmT CN/Cout, about -0.66 gmT. Re(Zin) must stay
  positive to 10 GHz with mismatch.
- OUTD's pole falls to about 0.6 GHz (RL with 0.9 pF). The pad-to-OUTD gain is 24 dB at low
  frequency and 2 to 3 dB lower at 900 MHz, which the gain row carries; the follower's noise
  share rises at 900 MHz.
- MP2's gate at VSS ties p1 to MP2's Vsg, so MP2's margin shrinks where VDD is high and Vsg
  low (ff_cold, 151 mV) and MP1's where VDD is low and the current high (ss_hot).
- The loop's reference now differs from the detector's rest level, so a wrong connection
  between VREF and VRD shows up only in the self-test.
