#!/usr/bin/env python3
"""LINTU's behavioural model: gain, noise factor, IIP3 and IIP2 from block simulations at one corner.

The equations follow "A Noise Reduction Technique for Wideband LNAs in Low-Power Digital TV
applications" (Mehrjoo, Ansari Bozorg, Yavari), sections 2.2 to 2.4. Every parameter is taken
from ngspice at the corner that signoff sets: the common-gate cell alone with its ports held at
the whole amplifier's operating point, and the buffer in the rest of the analog top.
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
F1 = 600e6
F2 = 610e6
BASE = 10e6
SWEEP_CG = 0.06
SWEEP_GATE = 0.15
SWEEP_OUT = 0.15
SENSE_OHM = 0.1
HB_SAMPLES = 1024
HB_MAX_BIN = 250
HB_LEVELS_DBM = (-50.0, -45.0, -40.0)
BUFFER_TONES_V = (0.03, 0.06)
LG_TOLERANCE_V = 0.05
MF_OFF_FRACTION = 1e-3


class ModelError(Exception):
    pass


# small-signal formulas

def output_impedance(rl, rout, cout, freq, z_vmid=0.0):
    """Zout = (RL + Zvmid) || rout || 1/(j w Cout)."""
    admittance = 1.0 / (rl + z_vmid) + 1j * 2 * math.pi * freq * cout
    if math.isfinite(rout):
        admittance += 1.0 / rout
    return 1.0 / admittance


def loop_gain(gmt, gmf, rs, zout):
    """Gloop = gmT gmF Rs Zout / (1 + (gmT + gmF) Rs), section 2.2, equation (1)."""
    return gmt * gmf * rs * zout / (1 + (gmt + gmf) * rs)


def input_impedance(gmt, gmf, zout):
    """Zin = 1 / (gmT + gmF - gmT gmF Zout), section 2.2, equation (2)."""
    return 1.0 / (gmt + gmf - gmt * gmf * zout)


def pad_gain(gmt, zout, buffer_gain):
    """Pad to OUT: the pad voltage drives both sources, so v(OUTD) = gmT Zout v(pad)."""
    return gmt * zout * buffer_gain


def noise_factor_spec(gmt, gmf, rl, rs, gamma_t, gamma_f, temp_ratio=1.0):
    """F = 1 + g/(a gmT Rs) + 4/(Rs gmT^2 RL) + (g/a) gmF Rs, section 2.3, equation (7).

    gamma_t and gamma_f are the excess-noise coefficients g/a of the common-gate pair and of MF.
    temp_ratio scales the circuit's noise from 290 K to the corner temperature.
    """
    excess = gamma_t / (gmt * rs) + 4.0 / (rs * gmt**2 * rl) + gamma_f * gmf * rs
    return 1.0 + temp_ratio * excess


def noise_factor_full(gmt, gmf, rl, rs, gamma_t, gamma_f, temp_ratio=1.0):
    """First-order F without the matched-input shortcut of equation (7).

    F = 1 + (g/a)(1 + gmF Rs)^2/(gmT Rs) + (1 + (gmT + gmF) Rs)^2/(Rs gmT^2 RL) + (g/a) gmF Rs
    """
    excess = (gamma_t * (1 + gmf * rs) ** 2 / (gmt * rs)
              + (1 + (gmt + gmf) * rs) ** 2 / (rs * gmt**2 * rl)
              + gamma_f * gmf * rs)
    return 1.0 + temp_ratio * excess


def db10(value):
    return 10.0 * math.log10(value)


def db20(value):
    return 20.0 * math.log10(abs(value))


# intercepts

def available_power_dbm(v_emf_peak, rs):
    """Power available from a source of peak EMF v into a matched load: v^2 / (8 Rs)."""
    return db10(v_emf_peak**2 / (8 * rs) / 1e-3)


def emf_for_power(p_dbm, rs):
    return math.sqrt(8 * rs * 1e-3 * 10 ** (p_dbm / 10))


def intercept_dbm(p_in_dbm, fundamental, product, order):
    """IIPn = Pin + (Pfund - Pprod)/(n - 1), both read at one output node."""
    if order < 2:
        raise ModelError(f"intercept order {order} is not a distortion order")
    if fundamental == 0 or product == 0:
        raise ModelError("intercept of a zero tone")
    return p_in_dbm + (db20(fundamental) - db20(product)) / (order - 1)


def slope(levels_dbm, amplitudes):
    powers = [db20(a) for a in amplitudes]
    return float(np.polyfit(np.asarray(levels_dbm), np.asarray(powers), 1)[0])


def cascade_ip3_dbm(ip3_a_dbm, ip3_b_dbm):
    """Two intercepts at one reference plane, adding in phase: 1/A^2 = 1/A1^2 + 1/A2^2."""
    total = 1.0 / (1.0 / 10 ** (ip3_a_dbm / 10) + 1.0 / 10 ** (ip3_b_dbm / 10))
    return db10(total)


def cascade_ip2_dbm(ip2_a_dbm, ip2_b_dbm):
    """Second order adds in amplitude: 1/A = 1/A1 + 1/A2."""
    total = 1.0 / (10 ** (-ip2_a_dbm / 20) + 10 ** (-ip2_b_dbm / 20))
    return 20.0 * math.log10(total)


def worst(values):
    """Lowest intercept of several products; any missing one is an error."""
    values = list(values)
    if not values or any(v is None or not math.isfinite(v) for v in values):
        raise ModelError(f"an intercept could not be computed: {values}")
    return min(values)


# polynomial fits

def taylor_2d(x, y, z, x0, y0, fit_degree=5):
    """Coefficients c[i, j] of z = sum c[i, j] u^i w^j about (x0, y0), for i + j <= 3."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    z = np.asarray(z, float)
    terms = [(i, j) for i in range(fit_degree + 1) for j in range(fit_degree + 1 - i)]
    if x.size < 2 * len(terms) or not np.all(np.isfinite(z)):
        raise ModelError("2-D sweep too short or not finite")
    scale_x = float(np.max(np.abs(x - x0)))
    scale_y = float(np.max(np.abs(y - y0)))
    if scale_x == 0 or scale_y == 0:
        raise ModelError("2-D sweep has no range")
    u = (x - x0) / scale_x
    w = (y - y0) / scale_y
    basis = np.column_stack([u**i * w**j for i, j in terms])
    solution = np.linalg.lstsq(basis, z, rcond=None)[0]
    return {(i, j): solution[n] / (scale_x**i * scale_y**j)
            for n, (i, j) in enumerate(terms) if i + j <= 3}


# two-tone harmonic balance of the front end

def to_time(phasors, samples):
    """Phasors X_k (x(t) = sum Re X_k e^(j k w t)) to one period of samples."""
    spectrum = np.zeros(phasors.shape[:-1] + (samples // 2 + 1,), complex)
    spectrum[..., :phasors.shape[-1]] = phasors * samples / 2
    spectrum[..., 0] = phasors[..., 0] * samples
    return np.fft.irfft(spectrum, samples)


def to_phasors(signal, bins):
    samples = signal.shape[-1]
    spectrum = np.fft.rfft(signal)[..., :bins] * 2 / samples
    spectrum[..., 0] /= 2
    return spectrum


class FrontEnd:
    """Lumped front end of section 2.2: nodes INN, INP, OUTD and VMID.

    Signal currents, with the polynomials from the DC sweeps:
      iN = gN(vINN, vOUTD)     from OUTD into INN (MN1/MN2)
      iP = gP(vINP, vOUTD)     from INP into OUTD (MP1/MP2)
      iF = gF(vgate, vINN)     from VDD into INN (MF), vgate = kF(f) vOUTD
      iL = gL(vOUTD, vVMID)    from OUTD into VMID (RL, and in low gain the shunt and its switch)
    In low gain only the A halves carry iN and iP, and MF is off: gF and kF are zero, so the same
    rows hold with gmF = 0 and the shunted load.
    KCL, currents leaving each node:
      INN:  (ys + yN + jwCc + jwCinn) vINN - jwCc vINP - iN - iF = ys vs
      INP:  (yP + jwCc + jwCinp) vINP - jwCc vINN + iP = 0
      OUTD: jwCout vOUTD + iN - iP + iL = 0
      VMID: vVMID / Zvmid - iL = 0, written times Zvmid so that an ideal VMID (Zvmid = 0) holds
    VMID is a node because the switch's on-resistance follows VMID's own swing, which at the
    10 MHz difference tone is large (Zvmid is a few hundred ohms there).
    The branches' dependence on vOUTD is the cascodes' output conductance, 1/rout = diN/dv - diP/dv.
    Yc(f) is the rest of the cell's OUTD-to-INN transfer, mainly the neutralising capacitor CN: it
    enters the INN row whole and the OUTD row as its susceptance, since a capacitor is reciprocal.
    Cinn and Cout hold CN's own share, each measured with the other node held.
    """

    def __init__(self, p, board, k_feedback, z_vmid, y_coupling):
        self.p = p
        self.board = board
        self.k_feedback = np.asarray(k_feedback, complex)
        self.z_vmid = np.asarray(z_vmid, complex)
        self.y_coupling = np.asarray(y_coupling, complex)

    def source_admittance(self, freq):
        b = self.board
        return 1.0 / (b["rs"] + 1.0 / (1j * 2 * math.pi * freq * b["cdc"]))

    def matrix(self, k):
        p, b = self.p, self.board
        freq = k * BASE
        jw = 1j * 2 * math.pi * freq
        choke = 1.0 / (b["rch"] + jw * b["lch"])
        ys = self.source_admittance(freq)
        gn, gno = p["gn"][(1, 0)], p["gn"][(0, 1)]
        gp, gpo = p["gp"][(1, 0)], p["gp"][(0, 1)]
        gfg, gfs = p["gf"][(1, 0)], p["gf"][(0, 1)]
        gl, glm = p["gl"][(1, 0)], p["gl"][(0, 1)]
        kf = self.k_feedback[k]
        yc = self.y_coupling[k]
        z = self.z_vmid[k]
        return np.array([
            [ys + choke + jw * (b["cpadn"] + b["cc"] + p["cinn"]) - gn - gfs, -jw * b["cc"], -gfg * kf - gno - yc, 0],
            [-jw * b["cc"], choke + jw * (b["cpadp"] + b["cc"] + p["cinp"]) + gp, gpo, 0],
            [gn - 1j * yc.imag, -gp, jw * p["cout"] + gl + gno - gpo, glm],
            [0, 0, -z * gl, 1 - z * glm],
        ])

    def distortion(self, v_inn, v_inp, v_out, v_vmid, v_gate):
        """Currents of order two and three, as time samples."""
        def terms(poly, x, y):
            return sum(c * x**i * y**j for (i, j), c in poly.items() if i + j >= 2)
        p = self.p
        return (terms(p["gn"], v_inn, v_out), terms(p["gp"], v_inp, v_out), terms(p["gf"], v_gate, v_inn),
                terms(p["gl"], v_out, v_vmid))

    def solve(self, v_emf, bins=(round(F1 / BASE), round(F2 / BASE)), iterations=60, tolerance=1e-12):
        """Fixed-point harmonic balance: V = M^-1 (source + distortion(V)), DC held by the bias."""
        nb = HB_MAX_BIN + 1
        if min(self.k_feedback.size, self.z_vmid.size, self.y_coupling.size) < nb:
            raise ModelError("feedback, coupling or VMID response does not cover the harmonic-balance grid")
        inverse = np.zeros((nb, 4, 4), complex)
        for k in range(1, nb):
            inverse[k] = np.linalg.inv(self.matrix(k))
        source = np.zeros((4, nb), complex)
        for k in bins:
            source[0, k] = self.source_admittance(k * BASE) * v_emf
        volts = np.einsum("kij,jk->ik", inverse, source)
        for _ in range(iterations):
            v_inn, v_inp, v_out, v_vmid = to_time(volts, HB_SAMPLES)
            v_gate = to_time(self.k_feedback[:nb] * volts[2], HB_SAMPLES)
            with np.errstate(over="ignore", invalid="ignore"):
                d_n, d_p, d_f, d_l = self.distortion(v_inn, v_inp, v_out, v_vmid, v_gate)
                extra = to_phasors(np.array([d_n + d_f, -d_p, d_p - d_n - d_l, d_l]), nb)
                extra[3] *= self.z_vmid[:nb]
                extra[:, 0] = 0
                updated = np.einsum("kij,jk->ik", inverse, source + extra)
                change = np.max(np.abs(updated - volts)) / np.max(np.abs(updated))
            if not np.isfinite(change):
                break
            volts = updated
            if change < tolerance:
                return volts
        raise ModelError(f"harmonic balance did not converge at {v_emf:.3g} V EMF")


def two_tone_intercepts(levels_dbm, outputs, buffer_gain):
    """IIP3 (both sides) and IIP2 (difference, sum) from HB outputs at OUT, slopes checked.

    outputs: per level, phasors at OUTD indexed by bin; buffer_gain: complex gain per bin.
    """
    b1, b2 = round(F1 / BASE), round(F2 / BASE)
    products = {"im3_low": (2 * b1 - b2, b1, 3), "im3_high": (2 * b2 - b1, b2, 3),
                "im2_diff": (b2 - b1, b1, 2), "im2_sum": (b1 + b2, b1, 2)}
    at_out = [np.asarray(v) * np.asarray(buffer_gain)[: len(v)] for v in outputs]
    fund_slope = slope(levels_dbm, [abs(v[b1]) for v in at_out])
    if abs(fund_slope - 1) > 0.02:
        raise ModelError(f"fundamental slope {fund_slope:.3f}, not 1: not small-signal")
    result = {}
    for name, (k, kf, order) in products.items():
        s = slope(levels_dbm, [abs(v[k]) for v in at_out])
        if abs(s - order) > 0.1:
            raise ModelError(f"{name} slope {s:.3f} against {order}: not small-signal")
        result[name] = intercept_dbm(levels_dbm[0], abs(at_out[0][kf]), abs(at_out[0][k]), order)
        result[name + "_slope"] = s
    return result


# buffer two-tone

def tone_phasor(time, signal, freq):
    """Phasor at freq over a whole number of periods of the uniformly sampled signal."""
    return 2 * np.mean(signal * np.exp(-1j * 2 * math.pi * freq * time))


def buffer_intercepts(amplitudes, records):
    """Input-referred (at OUTD) intercepts of the buffer, in volts peak, from transient records.

    records: per amplitude, (time, v(OUT)) over whole periods of f2 - f1.
    """
    fund, im3_low, im3_high, im2_diff, im2_sum = [], [], [], [], []
    for time, out in records:
        fund.append(abs(tone_phasor(time, out, F1)))
        im3_low.append(abs(tone_phasor(time, out, 2 * F1 - F2)))
        im3_high.append(abs(tone_phasor(time, out, 2 * F2 - F1)))
        im2_diff.append(abs(tone_phasor(time, out, F2 - F1)))
        im2_sum.append(abs(tone_phasor(time, out, F1 + F2)))
    levels = [db20(a) for a in amplitudes]
    checks = {"fund": (fund, 1, 0.05), "im3_low": (im3_low, 3, 0.3), "im3_high": (im3_high, 3, 0.3),
              "im2_diff": (im2_diff, 2, 0.3), "im2_sum": (im2_sum, 2, 0.3)}
    for name, (values, order, tolerance) in checks.items():
        s = slope(levels, values)
        if abs(s - order) > tolerance:
            raise ModelError(f"buffer {name} slope {s:.2f} against {order}")
    a, g = amplitudes[0], fund[0]
    return {"ip3_low_v": a * math.sqrt(g / im3_low[0]), "ip3_high_v": a * math.sqrt(g / im3_high[0]),
            "ip2_diff_v": a * g / im2_diff[0], "ip2_sum_v": a * g / im2_sum[0], "gain": g / a}


# SPICE text

def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ModelError(f"not a SPICE number: {text!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
             "n": 1e-9, "p": 1e-12, "f": 1e-15, None: 1.0}[match.group(2)]
    return float(match.group(1)) * scale


def subckt_ports(text, name):
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            return fields[2:]
    raise ModelError(f"no .subckt {name}")


def wire_capacitance(ana_text, node):
    """Sum of the marked wire capacitors from node to VSS in the analog top."""
    total = 0.0
    for line in ana_text.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "cC" and {fields[1].upper(), fields[2].upper()} == {node, "VSS"}:
            total += spice_number(fields[3])
    return total


def open_analog_top(ana_text):
    """The analog top without lintu_cg, with OUTD and VMID brought out as ports."""
    lines, inside = [], False
    for line in ana_text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" and fields[1].lower() == "lintu_ana":
            inside = True
            lines.append("* lintu_ana without lintu_cg")
            lines.append(" ".join([".subckt lintu_ana_open"] + fields[2:] + ["OUTD", "VMID"]))
            continue
        if inside and fields and fields[0][0] in "xX" and fields[-1].lower() == "lintu_cg":
            continue
        if fields and fields[0].lower() == ".ends":
            lines.append(".ends lintu_ana_open")
            inside = False
            continue
        if inside:
            lines.append(line)
    if not lines or lines[-1] != ".ends lintu_ana_open":
        raise ModelError("lintu_ana not found in the analog top")
    return "\n".join(lines)


def read_vectors(text, names):
    """'name = number' lines of ngspice's print; every name must be there, finite."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.()#@\[\],-]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [n for n in names if n.lower() not in values or not math.isfinite(values[n.lower()])]
    if missing:
        raise ModelError(f"ngspice printed no value for {', '.join(missing)}")
    return {n: values[n.lower()] for n in names}


def read_table(path, columns):
    """wrdata table with a header line; the number of columns is checked."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"no simulation output {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise ModelError(f"simulation output {path.name} is empty")
    header = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ModelError(f"simulation output {path.name} is garbled: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header) or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise ModelError(f"simulation output {path.name} has the wrong shape or is not finite")
    return data


def run_ngspice(deck, name, workdir):
    path = Path(workdir) / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True,
                                timeout=600)
    except subprocess.TimeoutExpired:
        raise ModelError(f"ngspice timed out on {path.name}") from None
    log = result.stdout + result.stderr
    (Path(workdir) / f"{name}.log").write_text(log)
    check_log(log, result.returncode, path.name)
    return log


def check_log(log, returncode, name):
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*error|error:|aborted|timestep too small|singular matrix|no such vector", line, re.I)]
    if returncode != 0 or bad:
        raise ModelError(f"ngspice failed on {name}: {bad[:3] or returncode}")


# decks

OP_NODES = ["inn", "inp", "outd", "vmid", "vgn", "vgp", "vcn", "vcp", "vbf", "fben", "lg", "vdd"]


def ac_bench_circuit(root, open_top=False):
    """The ac bench's circuit (analog top, board, tester levels in mission mode), without its analyses.

    The bench's own include files (mission.inc) are read in; the cells and the board stay includes.
    With open_top, the analog top is the copy without lintu_cg, with OUTD and VMID as its last ports.
    """

    def bench_lines(path, skip_title):
        for line in path.read_text().splitlines()[skip_title:]:
            if line.strip().lower().startswith(".control"):
                return
            fields = line.split()
            if fields and fields[0].lower() == ".include":
                target = (path.parent / fields[1]).resolve()
                if target.parent == (root / "benches").resolve() and target.name != "board.inc":
                    yield from bench_lines(target, 0)
                    continue
                line = f".include {target}"
            elif open_top and fields and fields[0][0] in "xX" and fields[-1].lower() == "lintu_ana":
                line = " ".join(fields[:-1] + ["outd", "vmid", "lintu_ana_open"])
            yield line

    lines = list(bench_lines(root / "benches/ac.sp", 1))
    if open_top and not any(line.endswith("lintu_ana_open") for line in lines):
        raise ModelError("the ac bench has no lintu_ana instance")
    # board parameters set for the run (signoff's SIGNOFF_<NAME>) must follow board.inc's own .param
    overrides = board_overrides((root / "benches/board.inc").read_text())
    lines += [f".param {name}={value}" for name, value in sorted(overrides.items())]
    return "\n".join(lines)


def amplifier_deck(env, root):
    probes = {"inn": "v(inn)", "inp": "v(inp)", "fben": "v(fben)", "lg": "v(lg)", "vdd": "v(vdd)"}
    lets = "\n".join(f"let op_{n} = {probes.get(n, f'v(xlna.{n})')}" for n in OP_NODES)
    return f"""LINTU model: amplifier operating point and 600 MHz gain
.include {env['header']}
.include {env['netlist']}
{ac_bench_circuit(root)}
.control
op
{lets}
print {' '.join('op_' + n for n in OP_NODES)}
ac lin 1 {F1} {F1}
let tr_gain_db = db(v(out)/v(inn))
let tr_gain_outd_db = db(v(xlna.outd)/v(inn))
print tr_gain_db tr_gain_outd_db
.endc
.end
"""


def cg_deck(env, op, ports, workdir):
    """lintu_cg alone, every port held at the amplifier's operating point."""
    nodes = {"INN": "inn", "INP": "inp", "OUTD": "outd", "VMID": "vmid", "VGN": "vgn", "VGP": "vgp",
             "VCN": "vcn", "VCP": "vcp", "VBF": "vbf", "FBEN": "fben", "LG": "lg", "VDD": "vdd_cell", "VSS": "0"}
    unknown = [p for p in ports if p.upper() not in nodes]
    if unknown:
        raise ModelError(f"lintu_cg has ports that the model does not know: {unknown}")
    inst = "XCG " + " ".join(nodes[p.upper()] for p in ports) + " lintu_cg"
    w = workdir
    inn, inp, outd, vmid, vbf = op["inn"], op["inp"], op["outd"], op["vmid"], op["vbf"]
    return f"""LINTU model: lintu_cg at its operating point
.include {env['header']}
.include {env['netlist']}
{inst}
VINN inn 0 dc {inn} ac 0
VINP inp 0 dc {inp} ac 0
VOUTD outd_s 0 dc {outd} ac 0
ROUTD outd_s outd {SENSE_OHM} noisy=0
VVMID vmid_s 0 dc {vmid}
RVMID vmid_s vmid {SENSE_OHM} noisy=0
VVDD vdd_s 0 dc {op['vdd']}
RVDD vdd_s vdd_cell {SENSE_OHM} noisy=0
VVGN vgn 0 dc {op['vgn']}
VVGP vgp 0 dc {op['vgp']}
VVCN vcn 0 dc {op['vcn']}
VVCP vcp 0 dc {op['vcp']}
VVBF vbf 0 dc {vbf}
VFBEN fben 0 dc {op['fben']}
VLG lg 0 dc {op['lg']}
.control
set wr_singlescale
set wr_vecnames
dc vinp {inp - SWEEP_CG} {inp + SWEEP_CG} {SWEEP_CG / 8} voutd {outd - SWEEP_OUT} {outd + SWEEP_OUT} {SWEEP_OUT / 8}
wrdata {w}/cg_inp.txt v(inp) v(outd) i(vinp)
dc vinn {inn - SWEEP_CG} {inn + SWEEP_CG} {SWEEP_CG / 8} voutd {outd - SWEEP_OUT} {outd + SWEEP_OUT} {SWEEP_OUT / 8}
wrdata {w}/cg_inn.txt v(inn) v(outd) i(vinn) i(vvdd)
dc vinn {inn - SWEEP_CG} {inn + SWEEP_CG} {SWEEP_CG / 6} vvbf {vbf - SWEEP_GATE} {vbf + SWEEP_GATE} {SWEEP_GATE / 6}
wrdata {w}/cg_mf.txt v(inn) v(vbf) i(vvdd)
dc voutd {outd - SWEEP_OUT} {outd + SWEEP_OUT} {SWEEP_OUT / 6} vvmid {vmid - SWEEP_OUT} {vmid + SWEEP_OUT} {SWEEP_OUT / 6}
wrdata {w}/cg_load.txt v(outd) v(vmid) i(vvmid)
alter @voutd[acmag] = 1
ac lin {HB_MAX_BIN} {BASE} {HB_MAX_BIN * BASE}
wrdata {w}/cg_ac_outd.txt v(outd) i(voutd) i(vvdd) i(vinn)
alter @voutd[acmag] = 0
alter @vinn[acmag] = 1
ac lin 1 {F1} {F1}
wrdata {w}/cg_ac_inn.txt v(inn) i(vinn)
alter @vinn[acmag] = 0
alter @vinp[acmag] = 1
ac lin 1 {F1} {F1}
wrdata {w}/cg_ac_inp.txt v(inp) i(vinp)
noise v(outd_s, outd) vinp lin 1 {F1} {F1}
let cg_noise_outd = onoise_spectrum
print cg_noise_outd
noise v(vmid_s, vmid) vinp lin 1 {F1} {F1}
let cg_noise_vmid = onoise_spectrum
print cg_noise_vmid
noise v(vdd_s, vdd_cell) vinp lin 1 {F1} {F1}
let cg_noise_vdd = onoise_spectrum
print cg_noise_vdd
.endc
.end
"""


def buffer_deck(env, root, op, open_top, analysis, workdir):
    """The ac bench without lintu_cg: OUTD driven, the buffer into its real load."""
    if analysis == "ac":
        outd_source = f"VOUTD outd 0 dc {op['outd']} ac 1"
        control = f"""ac lin {HB_MAX_BIN} {BASE} {HB_MAX_BIN * BASE}
wrdata {workdir}/buf_ac.txt v(out) v(outd) i(voutd)
alter @voutd[acmag] = 0
alter @ivmid[acmag] = 1
ac lin {HB_MAX_BIN} {BASE} {HB_MAX_BIN * BASE}
wrdata {workdir}/buf_vmid.txt v(vmid)"""
    else:
        amplitude = float(analysis)
        outd_source = (f"VOUTD outd tone2 dc {op['outd']} sin({op['outd']} {amplitude} {F1})\n"
                       f"VTONE2 tone2 0 dc 0 sin(0 {amplitude} {F2})")
        step = 1 / (BASE * 8192)
        control = f"""tran {step} {3 / BASE} {1 / BASE} {step}
linearize v(out)
wrdata {workdir}/buf_tran_{analysis}.txt v(out)"""
    return f"""LINTU model: buffer in the analog top, {analysis}
.include {env['header']}
.include {env['netlist']}
{open_top}
{ac_bench_circuit(root, open_top=True)}
.options reltol=1e-5 vntol=1e-8 abstol=1e-13
IVMID VSS vmid dc 0 ac 0
{outd_source}
.control
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


# extraction

def complex_columns(data, first):
    return data[:, first] + 1j * data[:, first + 1]


def feedback_branch(gf, vdd_current, gmt, low_gain):
    """MF's polynomial, its gate's share kF of v(OUTD), and its drain current per volt of OUTD.

    vdd_current is the cell's VDD current per volt of OUTD, which in high gain is MF's drain
    current. In low gain MF's gate is pulled to VSS: MF must read off, and is then left out whole.
    """
    if not low_gain:
        return gf, vdd_current / gf[(1, 0)], vdd_current
    if abs(gf[(1, 0)]) > MF_OFF_FRACTION * gmt:
        raise ModelError(f"MF is not off in low gain: gmF {gf[(1, 0)] * 1e3:.3f} mS")
    none = np.zeros_like(vdd_current)
    return {term: 0.0 for term in gf}, none, none


def gain_mode(params):
    """The run's gain mode from the board's lg: 0 high gain, 1 low gain."""
    if "lg" not in params:
        raise ModelError("board has no lg parameter")
    if params["lg"] not in (0.0, 1.0):
        raise ModelError(f"lg = {params['lg']:g} is not a gain mode (0 high, 1 low)")
    return int(params["lg"])


def extract(env, root, workdir):
    board_text = (root / "benches/board.inc").read_text()
    ana_text = (root / "cells/lintu_ana.spice").read_text()
    low_gain = gain_mode(board_params(board_text)) == 1

    log = run_ngspice(amplifier_deck(env, root), "amplifier", workdir)
    values = read_vectors(log, [f"op_{n}" for n in OP_NODES])
    op = {n: values[f"op_{n}"] for n in OP_NODES}
    transistor = read_vectors(log, ["tr_gain_db", "tr_gain_outd_db"])
    if abs(op["lg"] - low_gain * op["vdd"]) > LG_TOLERANCE_V:
        raise ModelError(f"LG at {op['lg']:.3f} V does not select {'low' if low_gain else 'high'} gain")

    board = board_values(board_text)
    board["cpadn"] += wire_capacitance(ana_text, "INN")
    board["cpadp"] += wire_capacitance(ana_text, "INP")

    netlist_text = Path(env["netlist"]).read_text()
    cg_log = run_ngspice(cg_deck(env, op, subckt_ports(netlist_text, "lintu_cg"), workdir), "cg", workdir)
    p = {}

    # gm polynomials
    data = read_table(Path(workdir) / "cg_inp.txt", 4)
    p["gp"] = taylor_2d(data[:, 1], data[:, 2], -data[:, 3], op["inp"], op["outd"])
    data = read_table(Path(workdir) / "cg_inn.txt", 5)
    i_f = -data[:, 4]
    p["gn"] = taylor_2d(data[:, 1], data[:, 2], data[:, 3] - i_f, op["inn"], op["outd"])
    data = read_table(Path(workdir) / "cg_mf.txt", 4)
    p["gf"] = taylor_2d(data[:, 2], data[:, 1], -data[:, 3], op["vbf"], op["inn"])
    p["gmn"], p["gmp"] = -p["gn"][(1, 0)], p["gp"][(1, 0)]
    p["gmt"] = p["gmn"] + p["gmp"]
    p["gmf_swept"] = p["gf"][(1, 0)]

    # the load's polynomial, RL, and rout from the branches
    data = read_table(Path(workdir) / "cg_load.txt", 4)
    p["gl"] = taylor_2d(data[:, 1], data[:, 2], data[:, 3], op["outd"], op["vmid"])
    if p["gl"][(1, 0)] <= 0:
        raise ModelError("RL read from VMID is not positive")
    p["rl"] = 1 / p["gl"][(1, 0)]
    g_out = p["gn"][(0, 1)] - p["gp"][(0, 1)]
    p["rout"] = 1 / g_out if g_out > 0 else math.inf

    # capacitances and MF's gate coupling
    w1 = 2 * math.pi * F1
    data = read_table(Path(workdir) / "cg_ac_outd.txt", 9)
    v_out = complex_columns(data, 1)
    y_out = -complex_columns(data, 3) / v_out
    vdd_current = -complex_columns(data, 5) / v_out
    p["gf"], k_feedback, mf_current = feedback_branch(p["gf"], vdd_current, p["gmt"], low_gain)
    p["gmf"] = p["gf"][(1, 0)]
    # OUTD to INN beyond MF's channel and MN's output conductance: the neutralising capacitor
    y_coupling = complex_columns(data, 7) / v_out - mf_current - p["gn"][(0, 1)]
    k600 = round(F1 / BASE) - 1
    p["cout_cg"] = y_out[k600].imag / w1
    for port in ("inn", "inp"):
        data = read_table(Path(workdir) / f"cg_ac_{port}.txt", 5)
        y_in = -complex_columns(data, 3)[0] / complex_columns(data, 1)[0]
        p[f"c{port}"] = y_in.imag / w1

    # excess noise coefficients g/a
    noise = read_vectors(cg_log, ["cg_noise_outd", "cg_noise_vmid", "cg_noise_vdd"])
    temp = float(env["temp"]) + 273.15
    four_kt = 4 * BOLTZMANN * temp
    s_outd = (noise["cg_noise_outd"] / SENSE_OHM) ** 2
    s_vmid = (noise["cg_noise_vmid"] / SENSE_OHM) ** 2
    s_vdd = (noise["cg_noise_vdd"] / SENSE_OHM) ** 2
    p["gamma_t"] = (s_outd - s_vmid) / (four_kt * p["gmt"])
    p["gamma_f"] = s_vdd / (four_kt * p["gmf"]) if p["gmf"] else 0.0
    p["rl_noise_ratio"] = s_vmid / (four_kt / p["rl"])
    p["temp_ratio"] = temp / T0

    # buffer and VMID
    open_top = open_analog_top(ana_text)
    run_ngspice(buffer_deck(env, root, op, open_top, "ac", workdir), "buffer_ac", workdir)
    data = read_table(Path(workdir) / "buf_ac.txt", 7)
    buffer_gain = complex_columns(data, 1) / complex_columns(data, 3)
    y_buffer = -complex_columns(data, 5) / complex_columns(data, 3)
    p["cout"] = p["cout_cg"] + y_buffer[k600].imag / w1
    data = read_table(Path(workdir) / "buf_vmid.txt", 3)
    z_vmid = complex_columns(data, 1)
    records = []
    for amplitude in BUFFER_TONES_V:
        run_ngspice(buffer_deck(env, root, op, open_top, f"{amplitude:g}", workdir), f"buffer_{amplitude:g}", workdir)
        data = read_table(Path(workdir) / f"buf_tran_{amplitude:g}.txt", 2)
        keep = data[:, 0] >= 1 / BASE
        time, out = data[keep, 0], data[keep, 1]
        count = 2 * 8192
        if time.size < count:
            raise ModelError("buffer transient shorter than two periods of f2 - f1")
        records.append((time[:count], out[:count]))
    p["buffer"] = buffer_intercepts(BUFFER_TONES_V, records)

    # bins 0..: response arrays start at 10 MHz, so bin k is index k - 1
    zeros = np.zeros(1, complex)
    p["c_coupling"] = y_coupling[k600].imag / w1
    grids = {"k_feedback": np.concatenate([zeros, k_feedback]),
             "y_coupling": np.concatenate([zeros, y_coupling]),
             "z_vmid": np.concatenate([zeros, z_vmid]),
             "buffer_gain": np.concatenate([zeros, buffer_gain])}
    p["low_gain"] = low_gain
    return op, board, p, grids, transistor


def board_declared(text):
    """Name -> value text of every .param of the board file."""
    declared = {}
    for line in text.splitlines():
        if line.strip().lower().startswith(".param"):
            for name, value in re.findall(r"\b(\w+)\s*=\s*(\S+)", line):
                declared[name.lower()] = value
    return declared


def board_overrides(text):
    """Name -> value text of the board's parameters that this run sets (signoff's SIGNOFF_<NAME>)."""
    return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in board_declared(text)
            if f"SIGNOFF_{name.upper()}" in os.environ}


def board_params(text):
    """Values of the board's parameters: each set for this run, or the file's own where it is a number."""
    params = {name: spice_number(value) for name, value in board_declared(text).items()
              if not value.startswith("{")}
    params.update((name, spice_number(value)) for name, value in board_overrides(text).items())
    return params


def board_values(text):
    """Board elements and choke from the bench's board file."""
    params = board_params(text)
    if "lch" not in params:
        raise ModelError("board has no lch parameter")
    lch = params["lch"]
    values = {"lch": lch, "rch": params.get("rch", 2 * math.pi * 170e6 * lch / 30)}
    wanted = {"RS": "rs", "CDC": "cdc", "CPADN": "cpadn", "CPADP": "cpadp", "CC": "cc"}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].upper() in wanted:
            name = re.fullmatch(r"\{(\w+)\}", fields[3])
            if name and name.group(1).lower() not in params:
                raise ModelError(f"{fields[0]} takes parameter {name.group(1)}, which the board does not set")
            values[wanted[fields[0].upper()]] = params[name.group(1).lower()] if name else spice_number(fields[3])
    missing = [v for v in wanted.values() if v not in values]
    if missing:
        raise ModelError(f"board element missing: {missing}")
    if "2*3.14159265*170e6*lch/30" not in text.replace(" ", ""):
        raise ModelError("board choke resistance is no longer Q = 30 at 170 MHz")
    return values


# figures

def figures(op, board, p, grids, transistor):
    k600 = round(F1 / BASE)
    buffer_gain = grids["buffer_gain"]
    zout = output_impedance(p["rl"], p["rout"], p["cout"], F1, grids["z_vmid"][k600])
    gain = pad_gain(p["gmt"], zout, buffer_gain[k600])
    rs = board["rs"]
    out = {"gain_600_db": db20(gain)}
    out["gain_error_db"] = abs(out["gain_600_db"] - transistor["tr_gain_db"])
    out["nf_spec_db"] = db10(noise_factor_spec(p["gmt"], p["gmf"], p["rl"], rs, p["gamma_t"], p["gamma_f"],
                                               p["temp_ratio"]))
    out["nf_full_db"] = db10(noise_factor_full(p["gmt"], p["gmf"], p["rl"], rs, p["gamma_t"], p["gamma_f"],
                                               p["temp_ratio"]))
    zin = input_impedance(p["gmt"], p["gmf"] * abs(grids["k_feedback"][k600]), zout)

    front_end = FrontEnd(p, board, grids["k_feedback"], grids["z_vmid"], grids["y_coupling"])
    outputs = [front_end.solve(emf_for_power(level, rs))[2] for level in HB_LEVELS_DBM]
    fe = two_tone_intercepts(HB_LEVELS_DBM, outputs, buffer_gain[: HB_MAX_BIN + 1])

    # buffer intercepts referred from OUTD to the source's available power
    source_to_outd = abs(outputs[0][k600]) / emf_for_power(HB_LEVELS_DBM[0], rs)
    buf = p["buffer"]
    to_dbm = lambda v_outd: available_power_dbm(v_outd / source_to_outd, rs)
    out["iip3_frontend_dbm"] = worst([fe["im3_low"], fe["im3_high"]])
    out["iip3_buffer_dbm"] = worst([to_dbm(buf["ip3_low_v"]), to_dbm(buf["ip3_high_v"])])
    out["iip3_low_dbm"] = cascade_ip3_dbm(fe["im3_low"], to_dbm(buf["ip3_low_v"]))
    out["iip3_high_dbm"] = cascade_ip3_dbm(fe["im3_high"], to_dbm(buf["ip3_high_v"]))
    out["iip3_dbm"] = worst([out["iip3_low_dbm"], out["iip3_high_dbm"]])
    out["iip2_diff_dbm"] = cascade_ip2_dbm(fe["im2_diff"], to_dbm(buf["ip2_diff_v"]))
    out["iip2_sum_dbm"] = cascade_ip2_dbm(fe["im2_sum"], to_dbm(buf["ip2_sum_v"]))
    out["iip2_dbm"] = worst([out["iip2_diff_dbm"], out["iip2_sum_dbm"]])
    details = {"zin_600_ohm": [zin.real, zin.imag], "zout_600_ohm": [zout.real, zout.imag],
               "loop_gain_600": abs(loop_gain(p["gmt"], p["gmf"], rs, zout)),
               "source_to_outd": source_to_outd, "frontend": fe}
    return out, details


def main():
    try:
        env = {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("header", "netlist", "dir", "temp", "corner")}
    except KeyError as missing:
        print(f"lintu_model: {missing} is not set; run it through signoff", file=sys.stderr)
        return 2
    root = Path.cwd()
    workdir = Path(env["dir"])
    try:
        op, board, p, grids, transistor = extract(env, root, workdir)
        out, details = figures(op, board, p, grids, transistor)
    except (ModelError, OSError, np.linalg.LinAlgError) as error:
        print(f"lintu_model: {error}", file=sys.stderr)
        return 1

    record = {"corner": env["corner"], "op": op, "transistor": transistor, "figures": out, "details": details,
              "parameters": {k: v for k, v in p.items() if k not in ("gn", "gp", "gf", "gl")},
              "polynomials": {name: {f"{i}{j}": c for (i, j), c in p[name].items()}
                              for name in ("gn", "gp", "gf", "gl")}}
    (workdir / "model.json").write_text(json.dumps(record, indent=1, default=float))
    mf = f"{p['gamma_f']:.2f} (MF)" if p["gmf"] else "(MF off)"
    print(f"parameters, {'low' if p['low_gain'] else 'high'} gain: gmN {p['gmn']*1e3:.2f} mS, "
          f"gmP {p['gmp']*1e3:.2f} mS, gmF {p['gmf']*1e3:.2f} mS, RL {p['rl']:.1f} ohm, "
          f"rout {p['rout']/1e3:.2f} kohm, Cout {p['cout']*1e15:.0f} fF, g/a {p['gamma_t']:.2f} (CG) {mf}, "
          f"transistor gain {transistor['tr_gain_db']:.2f} dB")
    for name in ("gain_600_db", "gain_error_db", "nf_spec_db", "nf_full_db", "iip3_dbm", "iip2_dbm",
                 "iip3_low_dbm", "iip3_high_dbm", "iip2_diff_dbm", "iip2_sum_dbm"):
        print(f"{name} = {out[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
