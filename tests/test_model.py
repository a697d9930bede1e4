import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import lintu_model as m  # noqa: E402


# gain, input impedance, noise factor

def test_gain_of_a_resistive_load():
    zout = m.output_impedance(200.0, math.inf, 0.0, 600e6)
    assert zout == pytest.approx(200.0)
    assert abs(m.pad_gain(0.05, zout, 1.0)) == pytest.approx(10.0)
    assert abs(m.pad_gain(0.05, zout, 0.5)) == pytest.approx(5.0)


def test_output_pole_and_rout():
    rl, cout = 200.0, 1 / (2 * math.pi * 1e9 * 200.0)
    zout = m.output_impedance(rl, math.inf, cout, 1e9)
    assert abs(zout) == pytest.approx(200 / math.sqrt(2))
    assert math.degrees(np.angle(zout)) == pytest.approx(-45.0)
    assert m.output_impedance(200.0, 200.0, 0.0, 1e6) == pytest.approx(100.0)
    assert m.output_impedance(150.0, math.inf, 0.0, 1e6, z_vmid=50.0) == pytest.approx(200.0)


def test_input_impedance_and_loop_gain():
    # 40 mS + 10 mS - 40 mS * 10 mS * 100 ohm = 10 mS
    assert m.input_impedance(0.04, 0.01, 100.0) == pytest.approx(100.0)
    assert m.input_impedance(0.04, 0.0, 100.0) == pytest.approx(25.0)
    # 0.04 * 0.01 * 50 * 100 / (1 + 0.05 * 50)
    assert m.loop_gain(0.04, 0.01, 50.0, 100.0) == pytest.approx(2.0 / 3.5)


def test_noise_factor_of_the_specification():
    # 1 + 1/(0.05*50) + 4/(50*0.05^2*200) + 1*0.005*50 = 1 + 0.4 + 0.16 + 0.25
    assert m.noise_factor_spec(0.05, 0.005, 200.0, 50.0, 1.0, 1.0) == pytest.approx(1.81)
    assert m.noise_factor_spec(0.05, 0.005, 200.0, 50.0, 2.0, 0.0) == pytest.approx(1.96)
    assert m.noise_factor_spec(0.05, 0.005, 200.0, 50.0, 1.0, 1.0, temp_ratio=2.0) == pytest.approx(2.62)


def test_full_noise_factor():
    # 1 + 1.25^2/2.5 + 3.75^2/(50*0.05^2*200) + 0.25 = 1 + 0.625 + 0.5625 + 0.25
    assert m.noise_factor_full(0.05, 0.005, 200.0, 50.0, 1.0, 1.0) == pytest.approx(2.4375)
    # without feedback it is the common-gate result with its load term
    assert m.noise_factor_full(0.02, 0.0, 1e12, 50.0, 1.0, 1.0) == pytest.approx(2.0)


# low gain: the same loop with gmF = 0 and the shunted load

def test_low_gain_input_and_gain():
    zout = m.output_impedance(130.0, math.inf, 0.0, 600e6)
    # without MF the input is gmT alone, whatever the load, and the loop is open
    assert m.input_impedance(0.03, 0.0, zout) == pytest.approx(1 / 0.03)
    assert m.input_impedance(0.03, 0.0, 1e6) == pytest.approx(1 / 0.03)
    assert m.loop_gain(0.03, 0.0, 50.0, zout) == 0.0
    assert abs(m.pad_gain(0.03, zout, 1.0)) == pytest.approx(0.03 * 130.0)


def test_low_gain_noise_factors():
    # gmT Rs = 1.5, Rs gmT^2 RL = 50 * 9e-4 * 130 = 5.85
    assert m.noise_factor_spec(0.03, 0.0, 130.0, 50.0, 1.0, 1.0) == pytest.approx(1 + 1 / 1.5 + 4 / 5.85)
    assert m.noise_factor_full(0.03, 0.0, 130.0, 50.0, 1.0, 1.0) == pytest.approx(1 + 1 / 1.5 + 2.5**2 / 5.85)
    # MF's excess noise drops out with its gm
    without_mf = m.noise_factor_full(0.03, 0.0, 130.0, 50.0, 1.0, 1.0)
    assert m.noise_factor_full(0.03, 0.0, 130.0, 50.0, 1.0, 7.0) == without_mf


POLY = {(1, 0): 1.3e-3, (0, 1): -1e-4, (2, 0): 5e-4, (1, 1): -1e-3, (0, 2): 1e-4,
        (3, 0): -4e-4, (2, 1): 1e-3, (1, 2): -1e-3, (0, 3): 5e-4, (0, 0): 4e-4}


def test_feedback_branch_in_high_gain():
    current = np.full(4, 1.3e-3 * (0.97 - 0.05j))
    gf, k_feedback, mf_current = m.feedback_branch(POLY, current, 0.077, low_gain=False)
    assert gf is POLY
    assert k_feedback == pytest.approx(np.full(4, 0.97 - 0.05j))
    assert mf_current is current


def test_feedback_branch_in_low_gain():
    off = {**POLY, (1, 0): 3e-10}
    # the VDD current that is left is the pMOS drains' junctions, not MF: it must not reach INN's row
    current = np.full(4, -0.2e-3j)
    gf, k_feedback, mf_current = m.feedback_branch(off, current, 0.031, low_gain=True)
    assert set(gf) == set(POLY) and not any(gf.values())
    assert not np.any(k_feedback) and not np.any(mf_current)


def test_feedback_branch_with_mf_on_in_low_gain_fails():
    with pytest.raises(m.ModelError, match="MF is not off"):
        m.feedback_branch(POLY, np.ones(4, complex), 0.031, low_gain=True)


@pytest.mark.parametrize("value, mode", [(0.0, 0), (1.0, 1)])
def test_gain_mode(value, mode):
    assert m.gain_mode({"lg": value}) == mode


@pytest.mark.parametrize("params", [{}, {"lg": 0.5}, {"lg": 2.0}])
def test_gain_mode_that_is_not_one_fails(params):
    with pytest.raises(m.ModelError):
        m.gain_mode(params)


def test_gain_mode_from_the_run(monkeypatch):
    text = ".param lg=0 tlg=1\n" + BOARD
    monkeypatch.delenv("SIGNOFF_LG", raising=False)
    assert m.gain_mode(m.board_params(text)) == 0
    monkeypatch.setenv("SIGNOFF_LG", "1.0")
    assert m.gain_mode(m.board_params(text)) == 1


@pytest.mark.parametrize("mode, lg_volts", [("1", 0.0), ("0", 1.8), ("1", 0.9)])
def test_lg_that_does_not_select_the_mode_fails(tmp_path, monkeypatch, mode, lg_volts):
    (tmp_path / "benches").mkdir()
    (tmp_path / "cells").mkdir()
    (tmp_path / "benches/ac.sp").write_text(AC_BENCH)
    (tmp_path / "benches/board.inc").write_text(".param lg=0 tlg=1\n" + BOARD)
    (tmp_path / "cells/lintu_ana.spice").write_text(ANA)
    monkeypatch.setenv("SIGNOFF_LG", mode)
    op = {n: 0.5 for n in m.OP_NODES}
    op.update(vdd=1.8, lg=lg_volts)
    log = "".join(f"op_{n} = {v}\n" for n, v in op.items()) + "tr_gain_db = 9.5\ntr_gain_outd_db = 11.0\n"
    monkeypatch.setattr(m, "run_ngspice", lambda deck, name, workdir: log)
    env = {"header": "header.spice", "netlist": "cells.spice"}
    with pytest.raises(m.ModelError, match="does not select"):
        m.extract(env, tmp_path, tmp_path)


# intercepts

def test_available_power():
    assert m.available_power_dbm(1.0, 50.0) == pytest.approx(10 * math.log10(2.5))
    assert m.available_power_dbm(m.emf_for_power(-37.0, 50.0), 50.0) == pytest.approx(-37.0)


def test_intercept_orders():
    # IM3 60 dB below the tones at -40 dBm: IIP3 = -10 dBm; IM2 60 dB below: IIP2 = +20 dBm
    assert m.intercept_dbm(-40.0, 1.0, 1e-3, 3) == pytest.approx(-10.0)
    assert m.intercept_dbm(-40.0, 1.0, 1e-3, 2) == pytest.approx(20.0)
    with pytest.raises(m.ModelError):
        m.intercept_dbm(-40.0, 1.0, 0.0, 3)


def test_cascade():
    assert m.cascade_ip3_dbm(0.0, 0.0) == pytest.approx(-10 * math.log10(2))
    assert m.cascade_ip3_dbm(-5.0, 40.0) == pytest.approx(-5.0, abs=1e-3)
    assert m.cascade_ip3_dbm(40.0, -5.0) == pytest.approx(-5.0, abs=1e-3)
    assert m.cascade_ip2_dbm(0.0, 0.0) == pytest.approx(-20 * math.log10(2))
    assert m.cascade_ip2_dbm(3.0, 60.0) == pytest.approx(3.0, abs=0.02)


@pytest.mark.parametrize("values", [(-3.0, -8.0), (-8.0, -3.0)])
def test_worst_is_the_lowest_either_way(values):
    assert m.worst(values) == -8.0


@pytest.mark.parametrize("values", [(), (-3.0, None), (math.nan, -3.0)])
def test_worst_of_a_missing_value_fails(values):
    with pytest.raises(m.ModelError):
        m.worst(values)


def synthetic_outputs(levels, im3_low, im3_high, bins=251):
    outputs = []
    for level in levels:
        a = 10 ** (level / 20)
        v = np.zeros(bins, complex)
        v[60] = v[61] = a
        v[59], v[62] = im3_low * a**3, im3_high * a**3
        v[1], v[121] = 0.1 * a**2, 0.01 * a**2
        outputs.append(v)
    return outputs


def test_two_tone_intercepts_read_each_side():
    levels = (-50.0, -45.0, -40.0)
    result = m.two_tone_intercepts(levels, synthetic_outputs(levels, 1e-2, 1e-3), np.ones(251))
    # tone a, IM3 c a^3 with a in sqrt(mW) units: IIP3 = -10 log c
    assert result["im3_low"] == pytest.approx(20.0)
    assert result["im3_high"] == pytest.approx(30.0)
    assert result["im2_diff"] == pytest.approx(20.0)
    assert result["im2_sum"] == pytest.approx(40.0)
    swapped = m.two_tone_intercepts(levels, synthetic_outputs(levels, 1e-3, 1e-2), np.ones(251))
    assert (swapped["im3_low"], swapped["im3_high"]) == pytest.approx((30.0, 20.0))


def test_two_tone_intercepts_reject_a_wrong_slope():
    levels = (-50.0, -45.0, -40.0)
    outputs = synthetic_outputs(levels, 1e-2, 1e-2)
    for v, level in zip(outputs, levels):
        v[59] = 1e-2 * (10 ** (level / 20)) ** 2
    with pytest.raises(m.ModelError):
        m.two_tone_intercepts(levels, outputs, np.ones(251))


# harmonic balance against a closed form

def resistor(r, square=0.0, cube=0.0):
    """gL of a load between OUTD and VMID: i = v/r + square v^2 + cube v^3, v = vOUTD - vVMID."""
    poly = {(i, j): 0.0 for i in range(4) for j in range(4) if i + j <= 3}
    poly[(1, 0)], poly[(0, 1)] = 1 / r, -1 / r
    poly[(2, 0)], poly[(1, 1)], poly[(0, 2)] = square, -2 * square, square
    poly[(3, 0)], poly[(2, 1)], poly[(1, 2)], poly[(0, 3)] = cube, -3 * cube, 3 * cube, -cube
    return poly


def open_front_end(g1, g3, rl, rs=1e-9):
    """Only MN1's branch: the pad is forced by a stiff source, the load is RL alone."""
    board = {"rs": rs, "cdc": 1.0, "lch": 1e6, "rch": 0.0, "cpadn": 0.0, "cpadp": 0.0, "cc": 0.0}
    zero2 = {(i, j): 0.0 for i in range(4) for j in range(4) if i + j <= 3}
    gn = dict(zero2)
    gn[(1, 0)], gn[(3, 0)] = -g1, -g3
    gp = dict(zero2)
    gp[(1, 0)] = 1e-9
    p = {"gn": gn, "gp": gp, "gf": dict(zero2), "gl": resistor(rl), "rl": rl, "cout": 0.0, "cinn": 0.0,
         "cinp": 0.0}
    bins = m.HB_MAX_BIN + 1
    return m.FrontEnd(p, board, np.ones(bins), np.zeros(bins), np.zeros(bins))


def test_coupling_capacitor_is_reciprocal():
    # 0.5 pF from OUTD to INN at 600 MHz: -jwC in both mutual terms, none in INP's row
    front_end = open_front_end(0.05, 0.0, 300.0)
    k = 60
    admittance = 1j * 2 * math.pi * k * m.BASE * 0.5e-12
    front_end.y_coupling = np.full(m.HB_MAX_BIN + 1, admittance)
    coupled = front_end.matrix(k)
    front_end.y_coupling = np.zeros(m.HB_MAX_BIN + 1, complex)
    plain = front_end.matrix(k)
    assert coupled[0, 2] - plain[0, 2] == pytest.approx(-admittance)
    assert coupled[2, 0] - plain[2, 0] == pytest.approx(-admittance)
    assert np.all(coupled[1] == plain[1])


def test_harmonic_balance_of_a_pure_cubic():
    g1, g3, rl, a = 0.05, 0.4, 200.0, 0.02
    v_out = open_front_end(g1, g3, rl).solve(a)[2]
    assert abs(v_out[60]) == pytest.approx(rl * (g1 * a + 9 / 4 * g3 * a**3), rel=1e-6)
    assert abs(v_out[59]) == pytest.approx(rl * 3 / 4 * g3 * a**3, rel=1e-6)
    assert abs(v_out[62]) == pytest.approx(abs(v_out[59]), rel=1e-9)
    assert abs(v_out[1]) < 1e-12 * abs(v_out[60])
    # the intercept amplitude of a cubic is sqrt(4 g1 / (3 g3))
    a = 0.001
    v_out = open_front_end(g1, g3, rl).solve(a)[2]
    assert a * math.sqrt(abs(v_out[60]) / abs(v_out[59])) == pytest.approx(math.sqrt(4 * g1 / (3 * g3)), rel=1e-4)


def test_harmonic_balance_sign_of_the_gain():
    v_out = open_front_end(0.05, 0.0, 200.0).solve(0.01)[2]
    # the common-gate stage does not invert: OUTD follows the pad
    assert v_out[60] == pytest.approx(10 * 0.01)


def test_harmonic_balance_of_the_low_gain_stage():
    # both branches linear, MF off, INN and INP tied by a large Cc: the source sees 1/gmT, so the pad
    # is at vs/(1 + gmT Rs) and OUTD at gmT RL times that
    gmt, rl, rs, a = 0.03, 130.0, 50.0, 0.01
    board = {"rs": rs, "cdc": 1.0, "lch": 1e6, "rch": 0.0, "cpadn": 0.0, "cpadp": 0.0, "cc": 1e-3}
    zero2 = {(i, j): 0.0 for i in range(4) for j in range(4) if i + j <= 3}
    gn, gp = dict(zero2), dict(zero2)
    gn[(1, 0)], gp[(1, 0)] = -0.02, 0.01
    p = {"gn": gn, "gp": gp, "gf": dict(zero2), "gl": resistor(rl), "rl": rl, "cout": 0.0, "cinn": 0.0,
         "cinp": 0.0}
    bins = m.HB_MAX_BIN + 1
    volts = m.FrontEnd(p, board, np.zeros(bins), np.zeros(bins), np.zeros(bins)).solve(a)
    pad = a / (1 + gmt * rs)
    assert volts[0, 60] == pytest.approx(pad, rel=1e-6)
    assert volts[2, 60] == pytest.approx(gmt * rl * pad, rel=1e-6)


def test_vmid_node_in_series_with_rl():
    # linear: OUTD at gmT (RL + Zvmid) v(pad) and VMID at gmT Zvmid v(pad), as the lumped load
    g1, rl, a = 0.05, 200.0, 0.001
    bins = m.HB_MAX_BIN + 1
    front_end = open_front_end(g1, 0.0, rl)
    front_end.z_vmid = np.full(bins, 30.0 - 20.0j)
    volts = front_end.solve(a)
    assert volts[2, 60] == pytest.approx(g1 * (rl + 30.0 - 20.0j) * a, rel=1e-9)
    assert volts[3, 60] == pytest.approx(g1 * (30.0 - 20.0j) * a, rel=1e-9)
    assert abs(volts[2, 60]) == pytest.approx(abs(m.pad_gain(g1, m.output_impedance(rl, math.inf, 0.0, 600e6,
                                                                                      30.0 - 20.0j), 1.0) * a))


def test_harmonic_balance_of_a_cubic_load():
    # a linear branch into iL = v/RL + g3 v^3: to first order in g3 the tone at OUTD is RL g1 a
    # and each IM3 product RL (3/4) g3 (RL g1 a)^3
    g1, g3, rl, a = 0.05, 4e-3, 200.0, 0.001
    front_end = open_front_end(g1, 0.0, rl)
    front_end.p["gl"] = resistor(rl, cube=g3)
    v_out = front_end.solve(a)[2]
    tone = rl * g1 * a
    assert abs(v_out[59]) == pytest.approx(rl * 3 / 4 * g3 * tone**3, rel=1e-3)
    assert abs(v_out[62]) == pytest.approx(abs(v_out[59]), rel=1e-6)


def test_load_distortion_through_vmid():
    # a square law across RL with VMID's driver in series. With a real Zvmid equal to RL, OUTD's
    # tone doubles while the tone across RL, and so the product at OUTD, stay as they were.
    g1, g2, rl, a = 0.05, 2e-3, 200.0, 0.001
    bins = m.HB_MAX_BIN + 1
    products = []
    for z_vmid in (0.0, rl):
        front_end = open_front_end(g1, 0.0, rl)
        front_end.p["gl"] = resistor(rl, square=g2)
        front_end.z_vmid = np.full(bins, z_vmid, complex)
        v_out = front_end.solve(a)[2]
        products.append(abs(v_out[1]) / abs(v_out[60]) ** 2)
    assert products[1] / products[0] == pytest.approx(1 / 4, rel=1e-3)


def test_load_that_follows_vmid_alone():
    # a switch whose conductance follows its source, i = v/RL + c vVMID v: the product needs VMID
    # to swing, so it is gone with an ideal VMID and there with Zvmid
    g1, rl, a, c = 0.05, 200.0, 0.001, 2e-3
    bins = m.HB_MAX_BIN + 1
    products = []
    for z_vmid in (0.0, 100.0):
        front_end = open_front_end(g1, 0.0, rl)
        front_end.p["gl"][(1, 1)], front_end.p["gl"][(0, 2)] = c, -c
        front_end.z_vmid = np.full(bins, z_vmid, complex)
        products.append(abs(front_end.solve(a)[2][1]))
    assert products[0] < 1e-15
    # to first order: v = vOUTD - vVMID = g1 RL a per tone, vVMID = g1 Zvmid a, and the 10 MHz
    # current c vVMID v through the load's port, RL/(RL + Zvmid) of it at OUTD, sees RL + Zvmid
    expected = c * (g1 * 100.0 * a) * (g1 * rl * a) * rl
    assert products[1] == pytest.approx(expected, rel=1e-3)


def test_harmonic_balance_without_convergence_fails():
    with pytest.raises(m.ModelError):
        open_front_end(0.05, 50.0, 200.0, rs=50.0).solve(0.5)


# buffer two-tone fit

def buffer_records(b1, b2, b3, amplitudes, samples=8192):
    time = np.arange(samples) / (samples * m.BASE)
    records = []
    for a in amplitudes:
        x = a * (np.sin(2 * np.pi * m.F1 * time) + np.sin(2 * np.pi * m.F2 * time))
        records.append((time, b1 * x + b2 * x**2 + b3 * x**3))
    return records


def test_buffer_intercepts_of_a_polynomial():
    b1, b2, b3 = 0.8, 0.05, -0.2
    result = m.buffer_intercepts((0.03, 0.06), buffer_records(b1, b2, b3, (0.03, 0.06)))
    assert result["ip3_low_v"] == pytest.approx(math.sqrt(4 * b1 / (3 * abs(b3))), rel=0.01)
    assert result["ip3_high_v"] == pytest.approx(result["ip3_low_v"], rel=1e-6)
    assert result["ip2_diff_v"] == pytest.approx(b1 / b2, rel=0.01)
    assert result["ip2_sum_v"] == pytest.approx(b1 / b2, rel=0.01)
    assert result["gain"] == pytest.approx(b1, rel=0.01)


def test_buffer_fit_rejects_a_clipped_record():
    records = buffer_records(0.8, 0.05, -0.2, (0.03, 0.06))
    time, out = records[1]
    records[1] = (time, np.clip(out, -0.01, 0.01))
    with pytest.raises(m.ModelError):
        m.buffer_intercepts((0.03, 0.06), records)


# fits

def test_taylor_2d_keeps_cross_terms():
    x, y = np.meshgrid(np.linspace(-0.1, 0.1, 13), np.linspace(0.5, 0.9, 13))
    u, w = x.ravel(), y.ravel() - 0.7
    z = 0.05 * u - 0.002 * w + 0.3 * u * w - 0.7 * u**2 * w + 2.0 * u**3
    c = m.taylor_2d(u, y.ravel(), z, 0.0, 0.7)
    assert c[(1, 0)] == pytest.approx(0.05)
    assert c[(0, 1)] == pytest.approx(-0.002)
    assert c[(1, 1)] == pytest.approx(0.3)
    assert c[(2, 1)] == pytest.approx(-0.7)
    assert c[(1, 2)] == pytest.approx(0.0, abs=1e-9)
    assert c[(3, 0)] == pytest.approx(2.0)


def test_taylor_2d_of_a_broken_sweep_fails():
    x, y = (grid.ravel() for grid in np.meshgrid(np.linspace(-0.1, 0.1, 13), np.linspace(0.5, 0.9, 13)))
    with pytest.raises(m.ModelError):
        m.taylor_2d(x[:20], y[:20], np.ones(20), 0.0, 0.7)
    with pytest.raises(m.ModelError):
        m.taylor_2d(x, y, np.full(x.size, np.nan), 0.0, 0.7)
    with pytest.raises(m.ModelError):
        m.taylor_2d(x, np.full(x.size, 0.7), np.ones(x.size), 0.0, 0.7)


# simulation output

def test_read_vectors():
    log = "op_inn = 1.9e-02\nop_outd = 9.0e-01\nNote: something\n"
    assert m.read_vectors(log, ["op_inn", "op_outd"]) == {"op_inn": 0.019, "op_outd": 0.9}


@pytest.mark.parametrize("log", ["", "op_inn = 1.9e-02\n", "op_inn = 1.9e-02\nop_outd = nan\n",
                                 "op_inn = 1.9e-02\nop_outd = \n"])
def test_missing_or_garbled_print_fails(log):
    with pytest.raises(m.ModelError):
        m.read_vectors(log, ["op_inn", "op_outd"])


def test_read_table(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" v-sweep v(inn) i(vinn)\n 0 0.1 -1e-3\n 1 0.2 -2e-3\n")
    assert m.read_table(path, 3)[1, 2] == pytest.approx(-2e-3)


@pytest.mark.parametrize("text", [None, "", " a b\n", " a b\n 1 2 3\n", " a b\n 1 x\n", " a b\n 1 nan\n"])
def test_missing_or_garbled_table_fails(tmp_path, text):
    path = tmp_path / "t.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(m.ModelError):
        m.read_table(path, 2)


@pytest.mark.parametrize("log, code", [("Error: unknown subckt: lintu_cg\n", 0), ("ok\n", 1),
                                       ("doAnalyses: TRAN:  Timestep too small\n", 0),
                                       ("run simulation(s) aborted\n", 0)])
def test_failed_simulation_fails(log, code):
    with pytest.raises(m.ModelError):
        m.check_log(log, code, "deck.sp")


def test_clean_log_passes():
    m.check_log("Note: Simulation executed from .control section\n", 0, "deck.sp")


# netlist text

def test_spice_numbers():
    assert m.spice_number("120n") == pytest.approx(120e-9)
    assert m.spice_number("1meg") == pytest.approx(1e6)
    assert m.spice_number("0.5p") == pytest.approx(0.5e-12)
    assert m.spice_number("20f") == pytest.approx(20e-15)
    assert m.spice_number("1n") == pytest.approx(1e-9)
    with pytest.raises(m.ModelError):
        m.spice_number("{lch}")


BOARD = """.param lch=150n vtone=0 srcac=1
.param rch={2*3.14159265*170e6*lch/30}
VSRC src VSS dc 0 ac {srcac} sin(0 {vtone} 500e6)
RS src sdc 50 temp=16.85
CDC sdc INN 1n
CPADN INN VSS 0.5p
CPADP INP VSS 0.6p
CC INN INP 1n
CMIX OUT VSS 1p
"""


def test_board_values():
    board = m.board_values(BOARD)
    assert board["lch"] == pytest.approx(150e-9)
    assert board["rch"] == pytest.approx(2 * math.pi * 170e6 * 150e-9 / 30)
    assert (board["cpadn"], board["cpadp"]) == pytest.approx((0.5e-12, 0.6e-12))
    assert board["rs"] == 50.0


def test_board_without_an_element_fails():
    with pytest.raises(m.ModelError):
        m.board_values(BOARD.replace("CDC sdc INN 1n\n", ""))


ANA = """* top
.subckt lintu_ana INN INP OUT VDD VSS
XCG INN INP OUTD VMID VDD VSS lintu_cg
XBUF OUTD OUT VDD VSS lintu_buf
CWINN INN VSS 20f
CWINP2 VSS INP 5f
CWOUTD OUTD VSS 15f
.ends lintu_ana
"""


def test_wire_capacitance():
    assert m.wire_capacitance(ANA, "INN") == pytest.approx(20e-15)
    assert m.wire_capacitance(ANA, "INP") == pytest.approx(5e-15)
    assert m.wire_capacitance(ANA, "VMID") == 0.0


def test_open_analog_top():
    text = m.open_analog_top(ANA)
    assert ".subckt lintu_ana_open INN INP OUT VDD VSS OUTD VMID" in text
    assert "lintu_cg" not in text.replace("without lintu_cg", "")
    assert "XBUF OUTD OUT VDD VSS lintu_buf" in text
    assert text.rstrip().endswith(".ends lintu_ana_open")
    with pytest.raises(m.ModelError):
        m.open_analog_top("* nothing\n")


AC_BENCH = """LINTU ac: title
.include ../cells/lintu_ana.spice
.include board.inc
VDD VDD VSS {vdd}
XLNA INN INP OUT VDD VSS lintu_ana
.control
ac dec 50 100e6 2e9
.endc
.end
"""


def test_ac_bench_circuit(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/ac.sp").write_text(AC_BENCH)
    (tmp_path / "benches/board.inc").write_text(BOARD)
    for name in ("LCH", "VTONE", "SRCAC", "RCH"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    text = m.ac_bench_circuit(tmp_path)
    assert ".param lch" not in text
    monkeypatch.setenv("SIGNOFF_RCH", "0.2")
    assert m.ac_bench_circuit(tmp_path).endswith("\n.param rch=0.2")
    monkeypatch.delenv("SIGNOFF_RCH")
    assert f".include {(tmp_path / 'cells/lintu_ana.spice').resolve()}" in text
    assert "XLNA INN INP OUT VDD VSS lintu_ana" in text
    assert "title" not in text and ".control" not in text and "ac dec" not in text
    opened = m.ac_bench_circuit(tmp_path, open_top=True)
    assert "XLNA INN INP OUT VDD VSS outd vmid lintu_ana_open" in opened
    (tmp_path / "benches/ac.sp").write_text(AC_BENCH.replace("XLNA INN INP OUT VDD VSS lintu_ana\n", ""))
    with pytest.raises(m.ModelError):
        m.ac_bench_circuit(tmp_path, open_top=True)


def test_cg_deck_holds_lg(tmp_path):
    op = {n: 0.5 for n in m.OP_NODES}
    op["lg"] = 1.8
    env = {"header": "header.spice", "netlist": "cells.spice"}
    ports = ["INN", "INP", "OUTD", "VMID", "VGN", "VGP", "VCN", "VCP", "VBF", "FBEN", "LG", "VDD", "VSS"]
    deck = m.cg_deck(env, op, ports, tmp_path)
    assert "XCG inn inp outd vmid vgn vgp vcn vcp vbf fben lg vdd_cell 0 lintu_cg" in deck
    assert "VLG lg 0 dc 1.8" in deck
    with pytest.raises(m.ModelError, match="does not know"):
        m.cg_deck(env, op, ports[:-1] + ["TRIM", "VSS"], tmp_path)


def test_subckt_ports():
    assert m.subckt_ports(ANA, "lintu_ana") == ["INN", "INP", "OUT", "VDD", "VSS"]
    with pytest.raises(m.ModelError):
        m.subckt_ports(ANA, "lintu_cg")


def test_without_signoff_environment(monkeypatch, capsys):
    for key in ("HEADER", "NETLIST", "DIR", "TEMP", "CORNER"):
        monkeypatch.delenv(f"SIGNOFF_{key}", raising=False)
    assert m.main() == 2
    assert "signoff" in capsys.readouterr().err


def test_ac_bench_circuit_reads_the_bench_includes(tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "ac.sp").write_text("title\nVEN en_t VSS 1\n.include mission.inc\n.control\nac dec 1 1 2\n.endc\n")
    (benches / "mission.inc").write_text(".include board.inc\nXLNA INN INP OUT lintu_ana\n")
    (benches / "board.inc").write_text("")
    text = m.ac_bench_circuit(tmp_path, open_top=True)
    assert "XLNA INN INP OUT outd vmid lintu_ana_open" in text
    assert f".include {(benches / 'board.inc').resolve()}" in text
    assert "ac dec" not in text


def test_ac_bench_circuit_without_the_top_fails(tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "ac.sp").write_text("title\nVEN en_t VSS 1\n.control\n.endc\n")
    with pytest.raises(m.ModelError):
        m.ac_bench_circuit(tmp_path, open_top=True)


def test_board_pads_from_a_parameter_and_the_run(monkeypatch):
    text = BOARD.replace(".param lch=150n", ".param cpad=0.5p\n.param lch=150n").replace(
        "CPADN INN VSS 0.5p", "CPADN INN VSS {cpad}").replace("CPADP INP VSS 0.6p", "CPADP INP VSS {cpad}")
    monkeypatch.delenv("SIGNOFF_CPAD", raising=False)
    monkeypatch.delenv("SIGNOFF_RCH", raising=False)
    assert m.board_values(text)["cpadn"] == pytest.approx(0.5e-12)
    monkeypatch.setenv("SIGNOFF_CPAD", "0.4p")
    monkeypatch.setenv("SIGNOFF_RCH", "0.2")
    board = m.board_values(text)
    assert (board["cpadn"], board["cpadp"], board["rch"]) == pytest.approx((0.4e-12, 0.4e-12, 0.2))
    with pytest.raises(m.ModelError):
        m.board_values(text.replace(".param cpad=0.5p\n", ""))
