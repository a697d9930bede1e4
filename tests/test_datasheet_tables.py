import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import datasheet_tables  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return datasheet_tables.read_values(path)


def every_row(extra=()):
    """One figure at tt for each datasheet row, and the lines given."""
    return [f"{name},tt,1.0,dB,schematic" for name, *_ in datasheet_tables.ROWS if name != "gain"] + list(extra)


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0), (2, 0, 3, 1)])
def test_extremes_and_typical_in_any_order(tmp_path, order):
    gain = [("tt", 19.0), ("ss_hot", 19.5), ("ss_cold", 17.8), ("ff_cold", 18.4)]
    lines = [f"gain,{gain[i][0]},{gain[i][1]},dB,schematic" for i in order]
    table = datasheet_tables.performance_table(values_file(tmp_path, every_row(lines)), {"gain": "at least 14 dB"})
    row = next(line for line in table.splitlines() if line.startswith("| voltage gain, pad to OUT | 170"))
    assert row == "| voltage gain, pad to OUT | 170-900 MHz, lowest in the band | 17.80 dB (ss_cold) | 19.00 dB | 19.50 dB (ss_hot) | at least 14 dB |"


def test_a_swept_row_takes_typical_at_the_nominal_conditions(tmp_path):
    lines = ["stack_headroom,tt rch=4.8 temp=27 vdd=1.8,180,mV,schematic", "stack_headroom,tt rch=0.2 temp=85 vdd=1.98,170,mV,schematic",
             "stack_headroom,ss_hot rch=4.8 temp=85 vdd=1.62,94,mV,schematic"]
    values = values_file(tmp_path, [line for line in every_row(["gain,tt,19,dB,schematic"]) if not line.startswith("stack_headroom")] + lines)
    row = next(line for line in datasheet_tables.performance_table(values, {}).splitlines() if "stack margin" in line)
    assert "| 94 mV (ss_hot rch=4.8 temp=85 vdd=1.62) | 180 mV | 180 mV (tt rch=4.8 temp=27 vdd=1.8) |" in row


def test_samples_name_their_corner_and_leave_typical_empty(tmp_path):
    lines = ["gain,tt,19,dB,schematic", "zin_real,tt sample 1,2.2,ohm,schematic", "zin_real,ff_cold sample 8,1.88,ohm,schematic",
             "zin_real,ss_hot sample 3,2.4,ohm,schematic"]
    values = values_file(tmp_path, [line for line in every_row() if not line.startswith("zin_real,")] + lines)
    row = next(line for line in datasheet_tables.performance_table(values, {}).splitlines() if "Re(Zin)" in line)
    assert "| 1.88 ohm (ff_cold) |  | 2.40 ohm (ss_hot) |" in row


def test_a_missing_row_fails(tmp_path):
    values = values_file(tmp_path, [line for line in every_row(["gain,tt,19,dB,schematic"]) if not line.startswith("nf,")])
    with pytest.raises(ValueError):
        datasheet_tables.performance_table(values, {})


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("a,b\n1,2\n")
    with pytest.raises(ValueError):
        datasheet_tables.read_values(path)


def test_limit_words(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[[spec]]\nname = "gain"\nmin = 14.0\nunit = "dB"\n'
                      '[[spec]]\nname = "idd"\nmax = 9.0\nunit = "mA"\ncorners = ["tt"]\n'
                      '[[spec]]\nname = "iip2"\nmin = 5.0\nunit = "dBm"\nstretch = true\n')
    words = datasheet_tables.limits([config])
    assert words == {"gain": "at least 14 dB", "idd": "at most 9 mA at tt", "iip2": "stretch: at least 5 dBm"}


CONDITIONS = ("tt_rch_4.8_temp_27_vdd_1.8", "ss_hot_rch_4.8_temp_85_vdd_1.62", "ss_cold_rch_0.2_temp_-40_vdd_1.98",
              "ff_cold_rch_0.2_temp_85_vdd_1.62")


def headroom_logs(tmp_path, skip=None, garble=None):
    for index, name in enumerate(CONDITIONS):
        if name == skip:
            continue
        folder = tmp_path / "spec" / "headroom" / name
        folder.mkdir(parents=True)
        text = f"inn_mv = {10 + index}\ninp_drop_mv = {20 + index}\nout_v = 0.{5 + index}\niref_v = 0.8\n"
        if name == garble:
            text = text.replace("out_v", "out")
        (folder / "run.log").write_text("margin_mv = 1\n" + text)


def test_pin_levels(tmp_path):
    headroom_logs(tmp_path)
    table = datasheet_tables.pin_table(datasheet_tables.pin_levels(tmp_path))
    assert "| INN | 10.0 mV (tt, 27 C, 1.8 V, choke 4.8 ohm) | 10.0 mV | 13.0 mV (ff_cold, 85 C, 1.62 V, choke 0.2 ohm) |" in table
    assert "| INP | VDD - 23.0 mV (ff_cold, 85 C, 1.62 V, choke 0.2 ohm) | VDD - 20.0 mV | VDD - 20.0 mV (tt, 27 C, 1.8 V, choke 4.8 ohm) |" in table
    assert "| OUT | 0.500 V (tt, 27 C, 1.8 V, choke 4.8 ohm) | 0.500 V | 0.800 V (ff_cold, 85 C, 1.62 V, choke 0.2 ohm) |" in table


@pytest.mark.parametrize("skip, garble", [(CONDITIONS[0], None), (None, CONDITIONS[3])])
def test_missing_typical_or_garbled_pin_log_fails(tmp_path, skip, garble):
    headroom_logs(tmp_path, skip, garble)
    with pytest.raises(ValueError):
        datasheet_tables.pin_table(datasheet_tables.pin_levels(tmp_path))


def test_no_headroom_runs_fail(tmp_path):
    with pytest.raises(ValueError):
        datasheet_tables.pin_levels(tmp_path)


def test_tilt_needs_every_corner(tmp_path):
    for corner in datasheet_tables.CORNERS:
        folder = tmp_path / "spec" / "ac" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("gain_170_db = 25.8\ngain_900_db = 19.0\ntilt_db = 6.8\n")
    assert "| tilt | 6.8 dB | 6.8 dB | 6.8 dB | 6.8 dB |" in datasheet_tables.tilt_table(tmp_path)
    (tmp_path / "spec" / "ac" / "ss_cold" / "run.log").unlink()
    with pytest.raises(ValueError):
        datasheet_tables.tilt_table(tmp_path)


# gain modes

def test_a_low_gain_row_takes_typical_in_low_gain(tmp_path):
    lines = ["s11_board,tt cpad=0.4p lg=1.0 rch=0.2,-9.9,dB,schematic", "s11_board,ss_hot cpad=0.6p lg=0.0 rch=4.8,-11.4,dB,schematic"]
    values = values_file(tmp_path, [line for line in every_row(["gain,tt,19,dB,schematic"]) if not line.startswith("s11_board,")] + lines)
    row = next(line for line in datasheet_tables.performance_table(values, {}).splitlines() if "both gain modes, chokes" in line
               and "S11" in line)
    assert "| -11.40 dB (ss_hot cpad=0.6p lg=0.0 rch=4.8) |  | -9.90 dB (tt cpad=0.4p lg=1.0 rch=0.2) |" in row
    assert datasheet_tables.is_typical("tt lg=1.0", low_gain=True)
    assert not datasheet_tables.is_typical("tt lg=1.0")
    assert datasheet_tables.is_typical("tt lg=0.0 rch=4.8 temp=27 vdd=1.8")


def test_folder_names_with_the_mode():
    assert datasheet_tables.where_of("tt_lg_1.0_rch_4.8_temp_27_vdd_1.8") == "tt lg=1.0 rch=4.8 temp=27 vdd=1.8"
    assert datasheet_tables.condition("ss_hot_lg_1.0_rch_0.2_temp_85_vdd_1.62") == "ss_hot, 85 C, 1.62 V, choke 0.2 ohm, low gain"
    assert datasheet_tables.condition("ss_hot_lg_0.0_rch_0.2_temp_85_vdd_1.62") == "ss_hot, 85 C, 1.62 V, choke 0.2 ohm"
    assert datasheet_tables.condition("ss_hot_rch_0.2_temp_85_vdd_1.62") == "ss_hot, 85 C, 1.62 V, choke 0.2 ohm"


def modes_run(tmp_path):
    """A run folder with step and idd_lg logs at the four corners."""
    for bench, figures in (("step", {"gain_high_db": (22.3, 22.1, 21.5, 21.3), "gain_low_db": (9.5, 9.9, 9.6, 9.0),
                                     "step_170_db": (15.0, 15.1, 15.2, 14.9), "step_900_db": (10.3, 10.1, 9.7, 10.0)}),
                           ("idd_lg", {"idd_high_ma": (8.4, 10.3, 6.8, 7.0), "idd_low_ma": (5.8, 6.6, 5.1, 5.2)})):
        for index, corner in enumerate(datasheet_tables.CORNERS):
            log = tmp_path / "spec" / bench / f"{corner}" / "run.log"
            log.parent.mkdir(parents=True, exist_ok=True)
            log.write_text("".join(f"{name} = {values[index]}\n" for name, values in figures.items()))
    return tmp_path


def modes_values(tmp_path, drop=None):
    tmp_path.mkdir(parents=True, exist_ok=True)
    lines = []
    for name in ("nf", "lg_nf", "s11", "lg_s11", "iip3", "lg_iip3", "loop_pm", "lg_loop_pm", "settle", "lg_settle", "lg_step",
                 "lg_enable_settle", "nf_board", "lg_nf_board"):
        where = "{} lg=1.0" if name.startswith("lg_") and name != "lg_step" else "{}"
        for index, corner in enumerate(datasheet_tables.CORNERS):
            lines.append(f"{name},{where.format(corner)},{index + 1.0},dB,schematic")
    for name in ("zin_real", "lg_zin_real"):
        for corner in datasheet_tables.CORNERS:
            lines.append(f"{name},{corner} sample 1,2.0,ohm,schematic")
    return values_file(tmp_path, [line for line in lines if not (drop and line.startswith(drop + ","))])


UNITS = {"gain_high_db": "dB", "gain_low_db": "dB", "step_170_db": "dB", "step_900_db": "dB", "idd_high_ma": "mA",
         "idd_low_ma": "mA"}


def test_modes_table_reads_rows_and_logs(tmp_path):
    table = datasheet_tables.modes_table(modes_values(tmp_path / "v"), modes_run(tmp_path / "run"), {"lg_nf": "at most 8 dB"}, UNITS)
    lines = table.splitlines()
    assert "| gain at 600 MHz, pad to OUT |  | low | 9.00 dB (ff_cold) | 9.50 dB | 9.90 dB (ss_hot) |  |" in lines
    assert "| supply current | feedback on, no signal | high | 6.80 mA (ss_cold) | 8.40 mA | 10.30 mA (ss_hot) |  |" in lines
    assert "| noise figure | 200-900 MHz, highest in the band | low | 1.00 dB (tt) | 1.00 dB | 4.00 dB (ff_cold) | at most 8 dB |" in lines
    step = [line for line in lines if line.startswith("| gain step")]
    assert len(step) == 3 and all("| both |" in line for line in step)
    assert "| gain step, high less low | 900 MHz | both | 9.70 dB (ss_cold) | 10.30 dB | 10.30 dB (tt) |  |" in lines
    zin = next(line for line in lines if line.startswith("| lowest Re(Zin)") and "| low |" in line)
    assert "|  |" in zin


def test_modes_table_fails_without_a_row_or_a_log(tmp_path):
    with pytest.raises(ValueError):
        datasheet_tables.modes_table(modes_values(tmp_path / "v", drop="lg_settle"), modes_run(tmp_path / "run"), {}, UNITS)
    run = modes_run(tmp_path / "run2")
    (run / "spec" / "idd_lg" / "ss_cold" / "run.log").unlink()
    with pytest.raises(ValueError):
        datasheet_tables.modes_table(modes_values(tmp_path / "v2"), run, {}, UNITS)
