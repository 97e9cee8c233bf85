import math
import subprocess
import types
from pathlib import Path

import pytest

import model
import waveforms as wf

STUB = Path(__file__).parent / "cases" / "model_stub.sv"


CODES = {"zcd": [2, 4], "osc": [8]}


def full_parameters():
    return {name: float(index + 1) for index, name in enumerate(model.parameter_names(CODES))}


def test_values_are_read_in_the_unit_of_their_name():
    assert model.parse_value("close_delay_ns", "6.2") == pytest.approx(6.2)
    assert model.parse_value("close_delay_ns", "6.2 ns") == pytest.approx(6.2)
    assert model.parse_value("close_delay_ns", "6.2e-9 s") == pytest.approx(6.2)
    assert model.parse_value("timer_us", "1870 ns") == pytest.approx(1.87)
    assert model.parse_value("ring_freq_mhz", "20.5 MHz") == pytest.approx(20.5)
    assert model.parse_value("ring_freq_mhz", "20500 kHz") == pytest.approx(20.5)
    assert model.parse_value("rsw2_ohm", "0.355 kohm") == pytest.approx(355.0)
    assert model.parse_value("static_vbat_na", "280 pA") == pytest.approx(0.28)
    assert model.parse_value("coil_current_at_open_ua", "-7e-6 A") == pytest.approx(-7.0)
    assert model.parse_value("tank_capacitance_f", "1.4 nF") == pytest.approx(1.4e-9)
    assert model.parse_value("ring_energy_pj_per_cycle", "1.5e-12 J") == pytest.approx(1.5)
    assert model.parse_value("zcd_delay_ns_code4", "0.567 us") == pytest.approx(567.0)
    assert model.parse_value("temp_c", "27 C") == pytest.approx(27.0)
    assert model.parse_value("efficiency_error_pp", "-2.5 pp") == pytest.approx(-2.5)
    assert model.parse_value("windows_ended_by_done", "10") == 10.0


@pytest.mark.parametrize("name, text", [
    ("close_delay_ns", "6.2n"),
    ("tank_capacitance_f", "3f"),
    ("close_delay_ns", "6.2 pJ"),
    ("temp_c", "27 mC"),
    ("windows_ended_by_done", "10 ns"),
    ("close_delay_ns", "abc"),
    ("close_delay_ns", "nan"),
    ("close_delay_ns", "inf"),
    ("close_delay_ns", "6.2.1"),
    ("close_delay_ns", ""),
])
def test_garbled_values_fail(name, text):
    with pytest.raises(wf.MeasureError):
        model.parse_value(name, text)


def test_figures_are_picked_from_an_ngspice_log():
    log = ("Circuit: one charging event\n"
           "idle_logic          =  -8.087711e-09 from=  5.0e-08 to=  1.9e-07\n"
           "rsw1_ohm = 17.5103\n"
           "Note: Simulation executed from .control section\n"
           "close_delay_ns = 6.3803\n")
    assert model.parse_figures(log, ["rsw1_ohm", "close_delay_ns"]) == {
        "rsw1_ohm": pytest.approx(17.5103), "close_delay_ns": pytest.approx(6.3803)}


def test_a_missing_or_repeated_figure_fails():
    with pytest.raises(wf.MeasureError):
        model.parse_figures("rsw1_ohm = 17.5\n", ["rsw1_ohm", "rsw2_ohm"])
    with pytest.raises(wf.MeasureError):
        model.parse_figures("rsw1_ohm = 17.5\nrsw1_ohm = 18.0\n", ["rsw1_ohm"])
    with pytest.raises(wf.MeasureError):
        model.parse_figures("", ["rsw1_ohm"])


def test_every_figure_line_must_read_without_a_name_list():
    assert model.parse_figures("pass 1 of 3\nefficiency_pct = 63.9\n") == {"efficiency_pct": 63.9}
    with pytest.raises(wf.MeasureError):
        model.parse_figures("efficiency_pct = 63.9 percent\n")
    with pytest.raises(wf.MeasureError):
        model.parse_figures("timeouts = x\n")


def test_parameter_file_round_trip():
    values = full_parameters()
    values["rsw2_ohm"] = 355.379123
    values["tank_capacitance_f"] = 1.4e-9
    values["det_offset_mv"] = -0.25
    text = model.format_parameters(values, ["at tt_27C_1v80"])
    lines = text.splitlines()
    assert lines[0] == "# at tt_27C_1v80"
    assert [line.split()[0] for line in lines[1:]] == model.parameter_names(CODES)
    assert "rsw2_ohm 355.379123" in lines
    read = model.read_parameters(text)
    assert read == pytest.approx(values, rel=1e-9)


def test_parameter_file_refuses_missing_unknown_and_non_finite_values():
    values = full_parameters()
    del values["timer_us"]
    with pytest.raises(wf.MeasureError):
        model.format_parameters(values)
    values = full_parameters()
    values["timer_ms"] = 1.0
    with pytest.raises(wf.MeasureError):
        model.format_parameters(values)
    for bad in (math.nan, math.inf):
        values = full_parameters()
        values["rsw1_ohm"] = bad
        with pytest.raises(wf.MeasureError):
            model.format_parameters(values)


def test_codes_are_read_from_the_names():
    names = model.parameter_names({"zcd": [8, 2, 11], "osc": [4, 12]})
    assert model.codes_in(names) == {"zcd": [2, 8, 11], "osc": [4, 12]}
    assert model.codes_in(names[::-1]) == {"zcd": [2, 8, 11], "osc": [4, 12]}
    assert "zcd_supply_na_code11" in names and "ring_energy_pj_per_cycle_code4" in names


def test_a_code_without_both_figures_or_no_code_fails():
    values = full_parameters()
    del values["zcd_supply_na_code4"]
    with pytest.raises(wf.MeasureError):
        model.format_parameters(values)
    values = full_parameters()
    for name in [name for name in values if name.startswith("ring_")]:
        del values[name]
    with pytest.raises(wf.MeasureError):
        model.format_parameters(values)


def test_garbled_parameter_files_fail():
    text = model.format_parameters(full_parameters())
    with pytest.raises(wf.MeasureError):
        model.read_parameters(text.replace("rsw1_ohm 9", "rsw1_ohm 9 ohm extra"))
    with pytest.raises(wf.MeasureError):
        model.read_parameters(text + "rsw1_ohm 9\n")
    with pytest.raises(wf.MeasureError):
        model.read_parameters("\n".join(line for line in text.splitlines() if not line.startswith("timer_us")))
    with pytest.raises(wf.MeasureError):
        model.read_parameters(text.replace("rsw1_ohm 9", "rsw1_ohm nine"))


def test_sequencer_energy_counts_both_edges_and_leaks_over_n_periods(monkeypatch):
    monkeypatch.setattr(model.receiver, "sequencer_energy", lambda corner: (0.5e-12, 1e-9))
    # zc twice a cycle, charge and done twice an event: 10 transitions at N = 3, 14 at N = 5
    assert model.sequencer_energy_per_event("tt", 3) == pytest.approx(10 * 0.5e-12 + 1e-9 * 60e-6)
    assert model.sequencer_energy_per_event("tt", 5) == pytest.approx(14 * 0.5e-12 + 1e-9 * 100e-6)


def canned_block_runs(folder, name, settings, names, timing, run_name=None):
    figures = {name: 0.0 for name in names}
    if name == "zero_cross":
        figures.update(zcd_delay_ns=1000.0 / settings["zcd_code"], zcd_supply_na=10.0 * settings["zcd_code"])
    if name == "ring_codes":
        figures.update(ring_freq_mhz=2.5 * settings["osc_code"], ring_energy_pj_per_cycle=1.0)
    if name == "charge_event":
        figures.update(rsw1_ohm=17.5, start_delay_ns_code0=6.0, start_delay_ns=446.0, ring_freq_mhz=20.9,
                       driver_energy_vbat_pj=6.5, timer_energy_pj=1.4, clocked_overhead_pj=0.8,
                       driver_energy_vdd_pj=0.2, ring_enable_energy_vdd_pj=1.2, core_static_vdd_na=0.01,
                       driver_static_vbat_na=0.08, ring_static_vbat_na=0.04, det_static_vbat_na=0.09,
                       timer_static_vbat_na=0.02, switch_static_vbat_na=0.05)
    if name == "arm_levels":
        assert settings == {"zcd_code": 4}
    if name == "charge_event":
        assert settings == {"delay_code": 4, "osc_code": 8}
    return figures


def test_block_parameters_are_composed_from_the_block_runs(monkeypatch):
    monkeypatch.setattr(model, "run_deck", canned_block_runs)
    monkeypatch.setattr(model.receiver, "sequencer_energy", lambda corner: (0.5e-12, 0.0))
    args = types.SimpleNamespace(cycles=3, zcd_code=4, osc_code=8, delay_code=4, zcd_codes=[], osc_codes=[])
    values, extra = model.block_parameters(None, "tt", 1.8, 2.5, 27.0, args, {})
    assert values["gate_energy_vbat_pj"] == pytest.approx(6.5 + 1.4 + 0.8)
    assert values["gate_energy_vdd_pj"] == pytest.approx(0.2 + 1.2)
    assert values["start_delay_ns_per_code"] == pytest.approx(110.0)
    assert values["static_vbat_na"] == pytest.approx(0.28)
    assert values["static_vdd_na"] == pytest.approx(0.01)
    assert values["sequencer_energy_pj"] == pytest.approx(5.0)
    assert (values["sequencer_transition_pj"], values["sequencer_leakage_nw"]) == pytest.approx((0.5, 0.0))
    assert (values["vdd_v"], values["vbat_v"], values["coil_resistance_ohm"]) == (1.8, 2.5, 44.4)
    assert extra["start_delay_ns_code4"] == 446.0
    assert model.codes_in(values) == {"zcd": [4], "osc": [8]}
    assert values["zcd_delay_ns_code4"] == pytest.approx(250.0)
    assert values["ring_freq_mhz_code8"] == pytest.approx(20.9)
    model.format_parameters(values)


def test_further_codes_come_from_their_own_runs(monkeypatch):
    monkeypatch.setattr(model, "run_deck", canned_block_runs)
    monkeypatch.setattr(model.receiver, "sequencer_energy", lambda corner: (0.5e-12, 0.0))
    args = types.SimpleNamespace(cycles=3, zcd_code=4, osc_code=8, delay_code=4, zcd_codes=[2, 4, 11],
                                 osc_codes=[6, 8, 12])
    values, _ = model.block_parameters(None, "tt", 1.8, 2.5, 27.0, args, {})
    assert model.codes_in(values) == {"zcd": [2, 4, 11], "osc": [6, 8, 12]}
    assert values["zcd_delay_ns_code11"] == pytest.approx(1000.0 / 11)
    assert values["ring_freq_mhz_code12"] == pytest.approx(30.0)
    # the run's own ring code is the charging event's
    assert values["ring_freq_mhz_code8"] == pytest.approx(20.9)


@pytest.fixture
def stub_model(tmp_path, monkeypatch):
    built = tmp_path / "model_stub.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(built), str(STUB)], check=True)
    monkeypatch.setattr(model, "MODEL", built)
    return tmp_path


def run_stub(folder, power):
    args = types.SimpleNamespace(power=power, cycles=3, zcd_code=4, osc_code=8, delay_code=4)
    return model.run_model(folder, folder / "model_params.txt", args)


def test_model_figures_are_read(stub_model):
    figures = run_stub(stub_model, 4e-6)
    assert figures["efficiency_pct"] == pytest.approx(63.9)
    assert figures["coil_current_at_open_ua"] == pytest.approx(-11.5)
    assert set(model.MODEL_FIGURES) <= set(figures)
    assert "+power=4e-06 +n_reso=3 +zcd_code=4 +osc_code=8 +delay_code=4" in (stub_model / "model.log").read_text()


@pytest.mark.parametrize("power, message", [(1e-6, "run failed"), (2e-6, "did not print"),
                                            (3e-6, "cannot read")])
def test_a_failed_or_incomplete_model_run_fails(stub_model, power, message):
    with pytest.raises(wf.MeasureError, match=message):
        run_stub(stub_model, power)


def test_a_model_that_was_not_built_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "MODEL", tmp_path / "rigtank_model.vvp")
    with pytest.raises(wf.MeasureError, match="make model"):
        model.check_model_built()
