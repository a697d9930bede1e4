# Front end, second plan: match and noise at every corner

The first circuit matched the input only to 19-26 ohm, and its noise figure was 4.76 dB
at ss_hot against a noiseless source. This page is the changed plan for the stage, its
bias and the loop. A reviewer with no part in the design read its first version (RL at
320 ohm, commit ee75d29) against the specification; the findings, and what was done
about each, are rows RV-1 to RV-8 of doc/design_review.rst. The sizes and figures below
are those of the built circuit after the review. Figures marked "first cut" are from main
at 0c6d542; the others come from `signoff run` at commit 4ae6ff3 and from `signoff sim`
runs of the same schematics, without mismatch unless stated.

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
and the lag worse. The joint scan (doc/design_scan.md, from model/design_scan.py) puts
numbers on the trade: with the lag cancelled, RL of 320 to 480 ohm meets every target,
and IIP3 sets the upper end.

## Changes

| block | first cut | changed plan | reason |
|---|---|---|---|
| lintu_cg, RL | 192 ohm, five units | 480 ohm, two units of the same 961 ohm strip | RL's noise term falls from 0.45 to about 0.17 |
| lintu_cg, CN | none | 0.72 pF MIM from OUTD to INN | its current leads by 90 deg and cancels MF's lag: with CN = gmF kF tau the feedback is a real conductance P and CN adds only its own 0.72 pF at the input |
| lintu_cg, MF | 16/0.5 lvt, 0.5 mA, source on INN | 12/0.5 lvt, 0.43 mA, 240 ohm of RL's strip in its source | with the larger OUTD swing a plain device gave IIP3 of -14.5 dBm at ff_cold; degeneration takes its gm from 2.1 to 1.3 mS and cuts its square and cubic terms by more |
| lintu_cg, MP2 | lvt 200/0.35, gate from a replica (VCP) | standard 240/0.15, gate at VSS | at ss_hot (5.5 mA, 1.62 V) MP2 had 0.44 V against a vdsat of 0.56 V; the standard device has less vdsat and drain capacitance, and its own Vsg (1.0-1.17 V over corners) places p1 |
| lintu_bias, VREF | VDD/2, loop and detector A | 0.4 VDD for the loop; a new tap VRD = VDD/2 for the detectors | OUTD at 0.4 VDD splits the stack's room at ss_hot; the self-test keeps its VDD/2 reference and dTH |
| lintu_bias, VMID | class-AB lvt pair at VDD/2 | lvt follower with a 0.2 mA mirror sink at 0.4 VDD | the pMOS half's level shifter would end below 50 mV at ss_cold |
| lintu_bias, VBF | replica of MF at 46 uA | replica of MF and its degeneration at 115 uA, a quarter of MF | keeps MF's current tracking with the resistor in its source |
| lintu_opl, sense | 15 kohm, 25 MHz | 10 kohm, 37 MHz | RL at 480 ohm raises the loop gain 2.5 times and the UGF with it; the sense pole moves up to keep PM at ff_cold above 55 deg with mismatch |
| lintu_opl, tail | 2.5 uA | 1.9 uA | a smaller tail for the larger loop gain; 1.25 uA kept the phase margin but slewed VGP too slowly back from a rail |
| board, chokes | 120 nH | 135 nH | resonates the new input capacitance near the band's geometric centre |

The budgets of the blocks not named here are unchanged.

## Budgets at the four corners

| quantity | tt | ss_hot | ss_cold | ff_cold | limit or target |
|---|---|---|---|---|---|
| gmN + gmP (mS) | 50.0 + 27.2 | 52.4 + 29.2 | 44.2 + 24.2 | 48.7 + 25.1 | |
| gmF, degenerated (mS) | 1.30 | 1.34 | 1.19 | 1.29 | |
| RL (ohm) | 480 | 419 | 529 | 537 | |
| Cout including CN (fF) | 1003 | 950 | 1094 | 1077 | |
| pad to OUTD at 170 / 900 MHz (dB) | 27.7 / 21.4 | 26.7 / 21.8 | 28.1 / 20.0 | 26.9 / 20.4 | |
| input G at 170 / 900 MHz (mS) | 25.3 / 22.2 | 29.1 / 27.3 | 24.1 / 18.6 | 18.5 / 17.9 | 9.5-42 mS inside -9 dB with B = 0 |
| input B at 170 / 900 MHz (mS) | -10.5 / +9.3 | -9.4 / +10.2 | -12.3 / +8.8 | -9.9 / +10.3 | +-15 mS |
| S11, worst over 170-900 MHz (dB) | -11.9 | -11.6 | -11.0 | -11.6 | <= -9 target, -8 limit |
| first-order F (model, dB) | 2.20 | 2.54 | 1.77 | 1.74 | leaves 0.5-0.6 dB for the rest |
| NF from .noise, worst over 200-900 MHz (dB) | 2.70 | 3.15 | 2.21 | 2.18 | <= 3.9 target, 4.0 limit |
| IIP3 (model, dBm) | -7.8 | -10.7 | -9.8 | -9.8 | >= -12 target, -14 limit |
| least vds - vdsat in the stack (mV) | 145 | 80 | 119 | 151 | >= 50 |
| supply current (mA) | 8.21 | 10.4 | 6.6 | 6.8 | <= 8.8 at tt |
| OUT in FB over OUT in NOFB, self-test tone | 1.39 | 1.32 | 1.48 | 1.54 | FB bit needs about 1.13 |

The pad-to-OUTD gain falls by 6 to 8 dB from 170 to 900 MHz, because OUTD's pole (RL
against 1 pF) is near 330 MHz; the pad-to-OUT gain is still 18.4 dB or more.

## Risks we know of

- The cancellation holds only while CN tracks gmF kF RL Cout. gmF RL moves about +-8 % over
  corners with the constant-gm core, so the residual lag or lead is a few mS of susceptance
  and a slope of G with frequency (G falls by 3 mS from 170 to 900 MHz at tt and 5.5 mS at
  ss_cold).
- CN is a positive-feedback capacitor. Above the band the feedback becomes jw CN A/(1 + jw tau),
  whose real part is negative. Re(Zin) must stay positive to 10 GHz with mismatch.
- MP2's gate at VSS ties p1 to MP2's Vsg, so MP2's margin shrinks where VDD is high and Vsg
  low (fast and hot at 1.98 V) and MP1's where VDD is low and the current high (ss_hot).
  MP2's gate has since moved to VCP, which holds p1 a fixed drop below VDD (doc/design_notes.rst,
  review case R4-2).
- CN stays in circuit when FBEN turns MF off, so the self-test's NOFB state has part of the
  feedback, and the FB/NOFB ratio is 1.32 to 1.54 rather than (1 + Rs gmT)/(1 + Rs G).
- The loop's reference now differs from the detector's rest level, so a wrong connection
  between VREF and VRD shows up only in the self-test.
