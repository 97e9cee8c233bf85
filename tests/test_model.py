import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "model" / "rigtank_model.vvp"
EXAMPLE = ROOT / "model" / "params" / "example_tt.txt"
SETTINGS = ["+power=4e-6", "+n_reso=3", "+zcd_code=4", "+osc_code=8", "+delay_code=4", "+events=4"]


@pytest.fixture(scope="module")
def model():
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True)
    return MODEL


def run(model, params, settings=SETTINGS):
    result = subprocess.run(["vvp", "-n", str(model), f"+params={params}", *settings],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"([a-z_0-9]+) = (\S+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, result.stdout + result.stderr


def edited(tmp_path, name, value):
    lines = []
    for line in EXAMPLE.read_text().splitlines():
        if line.split()[:1] == [name]:
            if value is None:
                continue
            line = f"{name} {value}"
        lines.append(line)
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_figures_add_up(model):
    code, f, output = run(model, EXAMPLE)
    assert code == 0, output
    assert f["net_energy_pj"] == pytest.approx(f["battery_energy_pj"] - f["supply_energy_pj"] - f["sequencer_energy_pj"], abs=0.01)
    assert f["efficiency_pct"] == pytest.approx(100 * f["net_energy_pj"] / f["received_energy_pj"], rel=1e-4)
    assert f["received_energy_pj"] == pytest.approx(f["p_in_uw"] * f["window_us"], rel=1e-4)
    assert abs(f["p_in_uw"] / 4 - 1) <= 0.01
    assert f["sequencer_energy_pj"] == pytest.approx(4 * 4.58, rel=1e-4)
    assert f["switching_pj_per_event"] == pytest.approx(6.00 + 0.171, rel=1e-4)
    # zero-crossing code 4 and ring bias, both on the 1.8 V supply
    window = f["window_us"] * 1e-6
    supply = 1.8 * (93.32 + 20.48 + 0) * 1e-9 * window + 4 * 0.171e-12
    assert f["supply_energy_pj"] == pytest.approx(supply * 1e12, rel=1e-4)
    assert f["windows_ended_by_done"] == 4 and f["timeouts"] == 0
    # coil current reversed when switch 2 opens, by at least the decision and driver delays
    assert -0.35 * 80 < f["coil_current_at_open_ua"] < -0.35 * (20.74 + 4.71) * 0.9
    assert abs(f["resonance_cycles_per_event"] - 3) < 0.1
    assert 40 < f["efficiency_pct"] < 80


def test_short_timer_ends_every_window(model, tmp_path):
    code, f, output = run(model, edited(tmp_path, "timer_us", "0.3"))
    assert code == 0, output
    assert f["timeouts"] == 4 and f["windows_ended_by_done"] == 0
    assert f["coil_current_at_open_ua"] > 50


def test_sequencer_energy_scales(model, tmp_path):
    code, f, output = run(model, edited(tmp_path, "sequencer_energy_pj", "9.16"))
    assert code == 0, output
    assert f["sequencer_energy_pj"] == pytest.approx(4 * 9.16, rel=1e-4)


@pytest.mark.parametrize("name, value", [
    ("rsw1_ohm", None),
    ("rsw1_ohm", "17.6x"),
    ("rsw1_ohm", ""),
    ("rsw1_ohm", "17.6 ohm"),
])
def test_bad_parameter_file_fails(model, tmp_path, name, value):
    code, _, output = run(model, edited(tmp_path, name, value))
    assert code != 0
    assert "rsw1_ohm" in output or "name value" in output


def test_unknown_or_repeated_parameter_fails(model, tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(EXAMPLE.read_text() + "rsw3_ohm 10\n")
    assert run(model, path)[0] != 0
    path.write_text(EXAMPLE.read_text() + "rsw1_ohm 17.6\n")
    assert run(model, path)[0] != 0


def test_missing_file_or_code_fails(model, tmp_path):
    assert run(model, tmp_path / "none.txt")[0] != 0
    assert run(model, EXAMPLE, [s.replace("zcd_code=4", "zcd_code=6") for s in SETTINGS])[0] != 0
    assert run(model, EXAMPLE, [s.replace("osc_code=8", "osc_code=9") for s in SETTINGS])[0] != 0
    assert run(model, EXAMPLE, [s for s in SETTINGS if not s.startswith("+power")])[0] != 0
