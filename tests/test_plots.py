"""Tests of the readers and plots of doc/plots.py on small files with known contents."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
MODEL_CSV = CASES / "model_imd3_sweep.csv"
HEADER = "state,cycle,pin_dbm,pout_dbm,gain_db,phase_deg,pdc_mw,h2_dbc,h3_dbc"

TWO_TONE_TEXT = """Written by make records-two-tone from records/records.toml.
two_tone tt: tone_out_dbm=4.0, imd3_dbc=-38.0, imd3_low_dbc=-38.0, imd3_high_dbc=-40.0, runs=2
Not a sign-off. Schematic of gain_stage, linearizer, power_stage, bias; runs in build/signoff/x/spec
two_tone fast_cold: tone_out_dbm=4.3, imd3_dbc=-28.5, imd3_low_dbc=-28.5, imd3_high_dbc=-33.0, runs=2
row imd3, met on the schematic: -28.5 dBc (at most -28) at fast_cold
two_tone tt ramp=3200n: tone_out_dbm=9.0, imd3_dbc=-20.0, imd3_low_dbc=-20.0, imd3_high_dbc=-21.0
two_tone tt: tone_out_dbm=4.31, imd3_dbc=-39.93, imd3_low_dbc=-39.93, imd3_high_dbc=-40.99, runs=2
"""

LOSS_TEXT = """Written by make records-linearizer-loss from records/records.toml.
linearizer_loss tt: ip1db_dbm=-7.5, ss_loss_db=3.2, loss_ip1db_db=0.5, loss_pin_m8_db=0.53, \
loss_pin_m28_db=3.15, loss_pin_0_db=0.08, loss_cold_pin_m28_db=3.83, loss_cold_pin_m8_db=1.22, \
loss_cold_pin_0_db=0.62, loss_pin_p2_db=0.05
Not a sign-off. Schematic of gain_stage, linearizer, power_stage, bias; runs in build/signoff/x/spec
"""


def write_cycles(path, rows=None):
    if rows is None:
        rows = []
        for state, gain in (("on", 20.0), ("off", 24.0)):
            for cycle in range(32, 52):
                pin = -30.0 + 0.5 * (cycle - 32)
                rows.append(f"{state},{cycle},{pin},{pin + gain},{gain},{170.0 + 0.1 * (cycle - 32)},80.0,-30.0,-40.0")
    path.write_text("\n".join([HEADER] + rows) + "\n")
    return path


# Compression cycles

def test_cycles_are_read_per_state(tmp_path):
    cycles = plots.read_cycles(write_cycles(tmp_path / "compression_cycles.csv"))
    assert set(cycles) == {"on", "off"}
    assert cycles["on"]["pin_dbm"][0] == -30.0
    assert cycles["off"]["gain_db"] == pytest.approx(np.full(20, 24.0))
    assert cycles["on"]["pdc_mw"][-1] == 80.0


def test_pae_is_added_power_over_dc_power():
    # 20 dBm out, 0 dBm in, 330 mW from the supply: (100 - 1) / 330 = 30 %
    table = {"pout_dbm": np.array([20.0]), "pin_dbm": np.array([0.0]), "pdc_mw": np.array([330.0])}
    assert plots.pae_pct(table)[0] == pytest.approx(30.0)


def test_ampm_is_taken_from_the_first_cycles(tmp_path):
    cycles = plots.read_cycles(write_cycles(tmp_path / "compression_cycles.csv"))
    # the phase rises by 0.1 degree a cycle, so the first ten average to 0.45 degree above the first
    assert plots.ampm_deg(cycles["on"])[0] == pytest.approx(-0.45)
    assert plots.ampm_deg(cycles["on"])[-1] == pytest.approx(1.9 - 0.45)


def test_missing_cycles_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="compression_cycles.csv: no compression cycles"):
        plots.read_cycles(tmp_path / "compression_cycles.csv")


def test_garbled_cycles_fail(tmp_path):
    path = write_cycles(tmp_path / "compression_cycles.csv", ["on,32,-30.0,-10.0,20.0,17O.0,80.0,-30.0,-40.0"])
    with pytest.raises(plots.PlotError, match="line 2: '17O.0' is not a number"):
        plots.read_cycles(path)


def test_cycles_with_a_wrong_header_fail(tmp_path):
    path = tmp_path / "compression_cycles.csv"
    path.write_text("state,cycle,pin_dbm,pout_dbm,gain_db,phase_deg\non,32,-30,-10,20,170\n")
    with pytest.raises(plots.PlotError, match="header"):
        plots.read_cycles(path)


def test_cycles_without_the_disabled_state_fail(tmp_path):
    rows = [f"on,{cycle},-30.0,-10.0,20.0,170.0,80.0,-30.0,-40.0" for cycle in range(32, 52)]
    with pytest.raises(plots.PlotError, match="state 'off' has 0 cycles"):
        plots.read_cycles(write_cycles(tmp_path / "compression_cycles.csv", rows))


def test_compression_plots_are_written(tmp_path):
    write_cycles(tmp_path / "compression_cycles.csv")
    plots.compression_plot(tmp_path, out=tmp_path)
    plots.power_sweep_plot(tmp_path, out=tmp_path)
    assert (tmp_path / "compression_tt.png").stat().st_size > 0
    assert (tmp_path / "power_sweep_tt.png").stat().st_size > 0


def test_missing_touchstone_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="pa_driver_on.s2p: no Touchstone file"):
        plots.sparams_plot(tmp_path, out=tmp_path)


def write_touchstone(folder, name):
    import skrf

    frequency = skrf.Frequency(0.1, 10, 11, unit="ghz")
    s = np.zeros((11, 2, 2), dtype=complex)
    s[:, 0, 0] = s[:, 1, 1] = 0.2
    s[:, 1, 0] = 10.0
    s[:, 0, 1] = 0.01
    skrf.Network(frequency=frequency, s=s, z0=50, name=name).write_touchstone(dir=str(folder))


def test_package_plot_is_written(tmp_path):
    write_touchstone(tmp_path, "pa_driver_on")
    for state in ("on", "off", "vctrl_zero"):
        write_touchstone(tmp_path, f"pa_driver_package_{state}")
    plots.package_plot(tmp_path, tmp_path, out=tmp_path)
    assert (tmp_path / "package_sparams_tt.png").stat().st_size > 0


def test_package_plot_without_the_disabled_state_fails(tmp_path):
    write_touchstone(tmp_path, "pa_driver_on")
    write_touchstone(tmp_path, "pa_driver_package_on")
    with pytest.raises(plots.PlotError, match="pa_driver_package_off.s2p: no Touchstone file"):
        plots.package_plot(tmp_path, tmp_path, out=tmp_path)


def test_package_plot_without_the_vctrl_zero_state_fails(tmp_path):
    write_touchstone(tmp_path, "pa_driver_on")
    for state in ("on", "off"):
        write_touchstone(tmp_path, f"pa_driver_package_{state}")
    with pytest.raises(plots.PlotError, match="pa_driver_package_vctrl_zero.s2p: no Touchstone file"):
        plots.package_plot(tmp_path, tmp_path, out=tmp_path)


def test_harmonics_row_is_read_from_the_configuration():
    assert plots.row_max(ROOT / "signoff" / "pa_driver.toml", "harmonics") == -30.0


def test_harmonics_plot_is_written(tmp_path):
    write_cycles(tmp_path / "compression_cycles.csv")
    plots.harmonics_plot(tmp_path, config_path=ROOT / "signoff" / "pa_driver.toml", out=tmp_path)
    assert (tmp_path / "harmonics_tt.png").stat().st_size > 0


def test_harmonics_plot_without_its_row_fails(tmp_path):
    write_cycles(tmp_path / "compression_cycles.csv")
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "gain"\nmin = 12\n')
    with pytest.raises(plots.PlotError, match="no harmonics row"):
        plots.harmonics_plot(tmp_path, config_path=config, out=tmp_path)


# Recorded runs

def test_latest_plain_entry_of_each_corner_is_taken(tmp_path):
    path = tmp_path / "two_tone.txt"
    path.write_text(TWO_TONE_TEXT)
    points = plots.two_tone_points(path)
    assert points == {"tt": (4.31, -39.93, -40.99), "fast_cold": (4.3, -28.5, -33.0)}


def test_garbled_record_line_fails(tmp_path):
    path = tmp_path / "two_tone.txt"
    path.write_text(TWO_TONE_TEXT.replace("imd3_high_dbc=-33.0", "imd3_high_dbc=-3#3.0"))
    with pytest.raises(plots.PlotError, match="line 4: cannot read 'imd3_high_dbc=-3#3.0'"):
        plots.two_tone_points(path)


def test_record_line_cut_by_signoff_fails(tmp_path):
    path = tmp_path / "two_tone.txt"
    path.write_text(TWO_TONE_TEXT.replace("runs=2\nNot", "runs=2 and 12 more\nNot"))
    with pytest.raises(plots.PlotError, match="line 2: cannot read 'runs=2 and 12 more'"):
        plots.two_tone_points(path)


def test_record_without_a_figure_fails(tmp_path):
    path = tmp_path / "two_tone.txt"
    path.write_text(TWO_TONE_TEXT.replace("imd3_low_dbc=-28.5, ", ""))
    with pytest.raises(plots.PlotError, match="fast_cold entry has no imd3_low_dbc"):
        plots.two_tone_points(path)


def test_records_without_an_entry_fail(tmp_path):
    path = tmp_path / "two_tone.txt"
    path.write_text("Written by make records-two-tone from records/records.toml.\n")
    with pytest.raises(plots.PlotError, match="no two_tone entry"):
        plots.two_tone_points(path)


def test_missing_records_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="two_tone.txt: no two_tone results"):
        plots.two_tone_points(tmp_path / "two_tone.txt")


def test_loss_curves_are_sorted_by_input_power(tmp_path):
    path = tmp_path / "linearizer_loss.txt"
    path.write_text(LOSS_TEXT)
    curves, ip1db = plots.loss_curves(path)
    assert ip1db == -7.5
    assert curves["driven"][0] == pytest.approx([-28, -8, 0, 2])
    assert curves["driven"][1] == pytest.approx([3.15, 0.53, 0.08, 0.05])
    assert curves["cold"][0] == pytest.approx([-28, -8, 0])
    assert curves["cold"][1] == pytest.approx([3.83, 1.22, 0.62])


def test_loss_curves_without_tt_fail(tmp_path):
    path = tmp_path / "linearizer_loss.txt"
    path.write_text(LOSS_TEXT.replace("linearizer_loss tt:", "linearizer_loss slow_hot:"))
    with pytest.raises(plots.PlotError, match="no tt entry"):
        plots.loss_curves(path)


def test_loss_curves_without_the_variant_fail(tmp_path):
    path = tmp_path / "linearizer_loss.txt"
    path.write_text(LOSS_TEXT.replace("loss_cold_pin", "gain_cold_pin"))
    with pytest.raises(plots.PlotError, match="0 cold-gate loss points"):
        plots.loss_curves(path)


def test_loss_plot_is_written(tmp_path):
    path = tmp_path / "linearizer_loss.txt"
    path.write_text(LOSS_TEXT)
    plots.linearizer_loss_plot(path, out=tmp_path)
    assert (tmp_path / "linearizer_loss_tt.png").stat().st_size > 0


# Model IMD3 sweep

def test_model_sweep_is_read_and_sorted():
    model = plots.read_model_imd3(MODEL_CSV)
    assert model["tone_out_dbm"] == pytest.approx([-2.0, 0.0, 2.0, 4.0, 6.0])
    assert model["imd3_lower_dbc"] == pytest.approx([-52.0, -48.0, -44.0, -40.0, -36.0])
    assert model["imd3_upper_dbc"] == pytest.approx([-53.0, -49.0, -45.0, -41.0, -37.0])


def test_missing_model_sweep_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no model IMD3 sweep; run the model bench"):
        plots.read_model_imd3(tmp_path / "model_imd3_sweep.csv")


def test_model_sweep_with_a_wrong_header_fails(tmp_path):
    path = tmp_path / "model_imd3_sweep.csv"
    path.write_text("tone_out_dbm,imd3_upper_dbc,imd3_lower_dbc\n0,-40,-41\n2,-36,-37\n")
    with pytest.raises(plots.PlotError, match="header"):
        plots.read_model_imd3(path)


def test_garbled_model_sweep_fails(tmp_path):
    path = tmp_path / "model_imd3_sweep.csv"
    path.write_text(MODEL_CSV.read_text().replace("-44.0", "-4 4.0"))
    with pytest.raises(plots.PlotError, match="'-4 4.0' is not a number"):
        plots.read_model_imd3(path)


def test_short_model_row_fails(tmp_path):
    path = tmp_path / "model_imd3_sweep.csv"
    path.write_text(MODEL_CSV.read_text() + "8.0,-32.0\n")
    with pytest.raises(plots.PlotError, match="line 7 has 2 fields"):
        plots.read_model_imd3(path)


def test_imd3_limit_is_the_specification_row():
    assert plots.imd3_limit(ROOT / "signoff" / "pa_driver.limits.toml") == -28.0


def write_two_tone_2mhz(tmp_path):
    path = tmp_path / "two_tone_2mhz.txt"
    path.write_text(TWO_TONE_TEXT.replace("two_tone ", "two_tone_2mhz "))
    return path


def test_imd3_plot_is_written(tmp_path):
    two_tone = tmp_path / "two_tone.txt"
    two_tone.write_text(TWO_TONE_TEXT)
    plots.imd3_plot(MODEL_CSV, two_tone, ROOT / "signoff" / "pa_driver.limits.toml", out=tmp_path,
                    model_2mhz_path=MODEL_CSV, two_tone_2mhz_path=write_two_tone_2mhz(tmp_path))
    assert (tmp_path / "imd3_tt.png").stat().st_size > 0


def write_two_tone_20(tmp_path):
    path = tmp_path / "two_tone.txt"
    path.write_text(TWO_TONE_TEXT)
    return path


def test_two_tone_points_at_2_mhz_read_their_own_bench(tmp_path):
    points = plots.two_tone_points(write_two_tone_2mhz(tmp_path), "two_tone_2mhz")
    assert points["fast_cold"] == (4.3, -28.5, -33.0)
    assert points["tt"] == (4.31, -39.93, -40.99)
    # the 20 MHz file holds no 2 MHz entry, so it must not stand in for one
    with pytest.raises(plots.PlotError, match="no two_tone_2mhz entry"):
        plots.two_tone_points(write_two_tone_20(tmp_path), "two_tone_2mhz")


def test_imd3_plot_fails_without_the_2_mhz_records(tmp_path):
    two_tone = write_two_tone_20(tmp_path)
    with pytest.raises(plots.PlotError, match="two_tone_2mhz.txt"):
        plots.imd3_plot(MODEL_CSV, two_tone, ROOT / "signoff" / "pa_driver.limits.toml", out=tmp_path,
                        model_2mhz_path=MODEL_CSV, two_tone_2mhz_path=tmp_path / "two_tone_2mhz.txt")


def test_plots_command_fails_on_a_missing_model_sweep(tmp_path, monkeypatch, capsys):
    missing = tmp_path / "model_imd3_sweep.csv"
    monkeypatch.setitem(plots.PLOTS, "imd3", lambda: plots.imd3_plot(missing, out=tmp_path))
    assert plots.main(["imd3"]) == 1
    err = capsys.readouterr().err
    assert "plots: imd3: error:" in err and "model_imd3_sweep.csv" in err


def test_plots_command_rejects_an_unknown_plot(capsys):
    with pytest.raises(SystemExit):
        plots.main(["noise"])


def write_four_port(folder, name, ports=4):
    import skrf

    frequency = skrf.Frequency(0.1, 10, 11, unit="ghz")
    s = np.zeros((11, ports, ports), dtype=complex)
    for port in range(ports):
        s[:, port, port] = 0.2
    if ports == 4:
        # antiphase gain from the input pair (1, 2) to the output pair (3, 4)
        s[:, 2, 0] = s[:, 3, 1] = 5.0
        s[:, 2, 1] = s[:, 3, 0] = -4.0
    skrf.Network(frequency=frequency, s=s, z0=50, name=name).write_touchstone(dir=str(folder))


def test_diff_sparams_plot_is_written(tmp_path):
    for state in ("on", "off", "vctrl_zero"):
        write_four_port(tmp_path, f"pa_driver_diff_{state}")
    plots.diff_sparams_plot(tmp_path, out=tmp_path)
    assert (tmp_path / "diff_sparams_tt.png").stat().st_size > 0


def test_diff_sparams_plot_without_a_state_fails(tmp_path):
    for state in ("on", "off"):
        write_four_port(tmp_path, f"pa_driver_diff_{state}")
    with pytest.raises(plots.PlotError, match="pa_driver_diff_vctrl_zero.s4p: no Touchstone file"):
        plots.diff_sparams_plot(tmp_path, out=tmp_path)


def test_diff_sparams_plot_of_a_two_port_fails(tmp_path):
    for state in ("on", "off", "vctrl_zero"):
        write_touchstone(tmp_path, f"pa_driver_diff_{state}")
        (tmp_path / f"pa_driver_diff_{state}.s2p").rename(tmp_path / f"pa_driver_diff_{state}.s4p")
    with pytest.raises(plots.PlotError):
        plots.diff_sparams_plot(tmp_path, out=tmp_path)
