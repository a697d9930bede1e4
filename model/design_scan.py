#!/usr/bin/env python3
"""Joint design scan of the front end: NF at ss_hot, S11 at 170 and 900 MHz and the FB/NOFB
ratio at every corner, IIP3 at ff_cold, stack headroom at ss_hot and supply current at tt.

Lumped equations of the stage with MF's lag cancelled by CN (section 2.2 of "A Noise
Reduction Technique for Wideband LNAs in Low-Power Digital TV applications", with the
full first-order noise factor). Device figures scale from the schematic runs of the built
point, which the ANCHOR table holds; `python3 model/design_scan.py > doc/design_scan.md`
writes the committed table.
"""

import itertools
import math
import sys

RS = 50.0
T0 = 290.0
F_LOW, F_HIGH = 170e6, 900e6
PADS_F = 1.04e-12
CHOKE_Q = 30.0
# MF's feedback per unit of its gm, OUTD to INN: kF with the cascodes' and CN's share, fitted so that
# the first built point (gmF 1.89 mS) gives its measured 28 mS input conductance
K_FEEDBACK = 1.31
ROUT = 1.5e3
S11_LIMIT_DB = -9.0
NF_LIMIT_DB = 3.9
IIP3_LIMIT_DBM = -12.0
HEADROOM_MV = 50.0
RATIO_MIN = 1.45
IDD_LIMIT_MA = 8.8

# first built point at tt (model and .noise runs): stack 3.56 mA, RL 320 ohm, MF degenerated, CN 0.58 pF.
# Device widths stay as built, so gm and vdsat go with the square root of the stack current.
ANCHOR = {"stack_ma": 3.56, "gmt": 76.5e-3, "c_dev_in": 0.385e-12, "c_out": 0.19e-12,
          "iip3_ff_cold_dbm": -7.4, "gain_ff_cold": 26.2, "buffer_ma": 3.3, "other_ma": 0.86}

# per corner: VDD, temperature, stack current, gmT, gmF and RL against tt; g/a of the pair and of MF;
# noise outside the first-order form (follower, bias, cascodes) as an excess of F; vdsat sums at
# the anchor's current (nMOS side, pMOS side)
CORNERS = {
    "tt": dict(vdd=1.8, temp=27, current=1.0, gmt=1.0, gmf=1.0, rl=1.0, gamma_t=1.26, gamma_f=1.46,
               rest=0.22, vdsat_n=0.279, vdsat_p=0.520),
    "ss_hot": dict(vdd=1.62, temp=85, current=1.49, gmt=1.061, gmf=1.053, rl=0.872, gamma_t=1.25, gamma_f=1.50,
                   rest=0.31, vdsat_n=0.402, vdsat_p=0.695),
    "ss_cold": dict(vdd=1.62, temp=-40, current=0.64, gmt=0.889, gmf=0.915, rl=1.103, gamma_t=1.14, gamma_f=1.44,
                    rest=0.16, vdsat_n=0.194, vdsat_p=0.379),
    "ff_cold": dict(vdd=1.98, temp=-40, current=0.70, gmt=0.956, gmf=0.963, rl=1.119, gamma_t=1.19, gamma_f=1.40,
                    rest=0.17, vdsat_n=0.181, vdsat_p=0.399),
}
CHOKE_RESONANCE = math.sqrt(F_LOW * F_HIGH)


def noise_factor(gmt, gmf, rl, gamma_t, gamma_f, temp_ratio, rest):
    """Full first-order F at the corner temperature, plus the rest of the circuit's noise."""
    excess = (gamma_t * (1 + gmf * RS) ** 2 / (gmt * RS)
              + (1 + (gmt + gmf) * RS) ** 2 / (RS * gmt**2 * rl)
              + gamma_f * gmf * RS)
    return 1 + temp_ratio * excess + rest


def input_admittance(freq, gmt, gmf, rl, c_out, c_n, c_in, choke):
    """Yin = gmT + gmF + jw(Cin + CN) - (gmF kF + jw CN) gmT Zout, with the chokes in parallel."""
    jw = 2j * math.pi * freq
    z_out = 1 / (1 / rl + 1 / ROUT + jw * c_out)
    y = gmt + gmf + jw * (c_in + c_n) - (gmf * K_FEEDBACK + jw * c_n) * gmt * z_out
    r_choke = 2 * math.pi * F_LOW * choke / CHOKE_Q
    return y + 2 / (r_choke + jw * choke)


def dc_load(rl):
    """OUTD's resistance at low frequency: RL against the cascodes' output resistance."""
    return 1 / (1 / rl + 1 / ROUT)


def s11_db(y):
    gamma = (1 / RS - y) / (1 / RS + y)
    return 20 * math.log10(abs(gamma))


def design(stack_ma, rl, g_target):
    """Sizes at tt for a stack current, RL and input conductance: gmF from the match, CN from the lag."""
    gmt = ANCHOR["gmt"] * math.sqrt(stack_ma / ANCHOR["stack_ma"])
    z_out = dc_load(rl)
    loop = K_FEEDBACK * gmt * z_out
    if loop <= 1 or gmt <= g_target:
        return None
    gmf = (gmt - g_target) / (loop - 1)
    c_out0 = ANCHOR["c_out"]
    feedback = gmf * K_FEEDBACK * z_out
    if feedback >= 1:
        return None
    c_n = feedback * c_out0 / (1 - feedback)
    c_in = PADS_F + ANCHOR["c_dev_in"]
    c_total = c_in + c_n
    choke = 2 / ((2 * math.pi * CHOKE_RESONANCE) ** 2 * c_total)
    return dict(stack_ma=stack_ma, rl=rl, g=g_target, gmt=gmt, gmf=gmf, c_n=c_n, c_out=c_out0 + c_n,
                c_in=c_in, choke=choke)


def evaluate(point, buffer_ma):
    rows = {}
    scale = point["stack_ma"] / ANCHOR["stack_ma"]
    follower = ANCHOR["buffer_ma"] / buffer_ma
    for name, c in CORNERS.items():
        gmt, gmf, rl = point["gmt"] * c["gmt"], point["gmf"] * c["gmf"], point["rl"] * c["rl"]
        f = noise_factor(gmt, gmf, rl, c["gamma_t"], c["gamma_f"], (c["temp"] + 273.15) / T0,
                         c["rest"] * (0.5 + 0.5 * follower))
        s11 = max(s11_db(input_admittance(freq, gmt, gmf, rl, point["c_out"], point["c_n"], point["c_in"],
                                          point["choke"])) for freq in (F_LOW, F_HIGH))
        g_in = gmt + gmf - gmf * K_FEEDBACK * gmt * dc_load(rl)
        ratio = (1 + RS * gmt) / (1 + RS * g_in)
        vdsat_n = c["vdsat_n"] * math.sqrt(scale)
        vdsat_p = c["vdsat_p"] * math.sqrt(scale)
        # OUTD at 0.4 VDD, nMOS pair below and pMOS pair above, each pair's room split evenly
        choke_drop = 2 * math.pi * F_LOW * point["choke"] / CHOKE_Q * point["stack_ma"] * c["current"] * 1e-3
        margin = min(0.4 * c["vdd"] - choke_drop - vdsat_n, 0.6 * c["vdd"] - choke_drop - vdsat_p) / 2 * 1000
        rows[name] = dict(nf=10 * math.log10(f), s11=s11, ratio=ratio, margin=margin,
                          gain=gmt * rl)
    iip3 = ANCHOR["iip3_ff_cold_dbm"] - 20 * math.log10(rows["ff_cold"]["gain"] / ANCHOR["gain_ff_cold"])
    mf_ma = 0.7 * point["gmf"] / 1.89e-3
    idd = point["stack_ma"] + mf_ma + buffer_ma + ANCHOR["other_ma"]
    return rows, iip3, idd


def verdict(rows, iip3, idd):
    misses = []
    if rows["ss_hot"]["nf"] > NF_LIMIT_DB:
        misses.append("nf")
    if max(r["s11"] for r in rows.values()) > S11_LIMIT_DB:
        misses.append("s11")
    if iip3 < IIP3_LIMIT_DBM:
        misses.append("iip3")
    if rows["ss_hot"]["margin"] < HEADROOM_MV:
        misses.append("headroom")
    if min(r["ratio"] for r in rows.values()) < RATIO_MIN:
        misses.append("ratio")
    if idd > IDD_LIMIT_MA:
        misses.append("idd")
    return misses


def main():
    print("# Front-end design scan")
    print()
    print("Generated by model/design_scan.py (`python3 model/design_scan.py > doc/design_scan.md`); "
          "do not edit by hand.")
    print()
    print("Each row is one design point at tt: stack current, RL and the input conductance G that the "
          "feedback is sized for, and the follower's current. gmF follows from the match, CN from the lag "
          "(CN = gmF kF RL Cout), and the chokes resonate the input near 391 MHz. NF is the full "
          "first-order form at the corner temperature plus the rest of the circuit's noise measured on "
          "the built point; IIP3 scales the model's ff_cold figure for the built point with the gain to "
          "OUTD. The figures are estimates from lumped equations, not simulations.")
    print()
    print(f"Targets: NF at ss_hot <= {NF_LIMIT_DB} dB, S11 <= {S11_LIMIT_DB} dB at 170 and 900 MHz at every "
          f"corner, IIP3 >= {IIP3_LIMIT_DBM} dBm at ff_cold, stack margin >= {HEADROOM_MV:.0f} mV at ss_hot, "
          f"FB/NOFB ratio >= {RATIO_MIN} at every corner, supply current <= {IDD_LIMIT_MA} mA at tt.")
    print()
    print("| stack mA | RL ohm | G mS | follower mA | gmF mS | CN pF | choke nH | NF ss_hot dB | worst S11 dB "
          "| IIP3 ff_cold dBm | margin ss_hot mV | least ratio | Idd tt mA | misses |")
    print("|" + "---|" * 14)
    feasible = 0
    for stack_ma, rl, g, buffer_ma in itertools.product((3.0, 3.56, 4.0, 4.5), (192.0, 240.0, 320.0, 480.0, 640.0),
                                                       (20e-3, 25e-3, 30e-3, 35e-3), (2.5, 3.3)):
        point = design(stack_ma, rl, g)
        if point is None:
            continue
        rows, iip3, idd = evaluate(point, buffer_ma)
        misses = verdict(rows, iip3, idd)
        feasible += not misses
        print(f"| {stack_ma:.2f} | {rl:.0f} | {g * 1e3:.0f} | {buffer_ma:.1f} | {point['gmf'] * 1e3:.2f} "
              f"| {point['c_n'] * 1e12:.2f} | {point['choke'] * 1e9:.0f} | {rows['ss_hot']['nf']:.2f} "
              f"| {max(r['s11'] for r in rows.values()):.1f} | {iip3:.1f} | {rows['ss_hot']['margin']:.0f} "
              f"| {min(r['ratio'] for r in rows.values()):.2f} | {idd:.2f} | {', '.join(misses) or 'none'} |")
    print()
    print(f"{feasible} points meet every target.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
