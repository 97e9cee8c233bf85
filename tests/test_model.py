import re
import subprocess
from pathlib import Path

import pytest

import tracker_check

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "model" / "rigtank_model.vvp"
TYPED = ROOT / "model" / "params" / "example_tt.txt"
SETTINGS = ["+power=4e-6", "+n_reso=3", "+zcd_code=4", "+osc_code=8", "+delay_code=4", "+events=4"]
FAST = ["+coarse_step_ns=100", "+fine_step_ns=2"]


@pytest.fixture(scope="module")
def model():
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True)
    return MODEL


@pytest.fixture(scope="module")
def example():
    return TYPED


def run(model, params, settings=SETTINGS):
    result = subprocess.run(["vvp", "-n", str(model), f"+params={params}", *settings],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"([a-z_0-9]+) = (\S+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, result.stdout + result.stderr


def records(output):
    return [tracker_check.parse_record(line) for line in output.splitlines() if line.startswith("record ")]


def edited(example, tmp_path, name, value):
    lines = []
    for line in example.read_text().splitlines():
        if line.split()[:1] == [name]:
            if value is None:
                continue
            line = f"{name} {value}"
        lines.append(line)
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_figures_add_up(model, example):
    code, f, output = run(model, example)
    assert code == 0, output
    assert f["net_energy_pj"] == pytest.approx(f["battery_energy_pj"] - f["supply_energy_pj"] - f["sequencer_energy_pj"], abs=0.01)
    assert f["efficiency_pct"] == pytest.approx(100 * f["net_energy_pj"] / f["received_energy_pj"], rel=1e-4)
    assert f["received_energy_pj"] == pytest.approx(f["p_in_uw"] * f["window_us"], rel=1e-4)
    assert abs(f["p_in_uw"] / 4 - 1) <= 0.01
    # four events of N = 3: 2 N + 4 transitions each, and leakage over the window
    assert f["sequencer_energy_pj"] == pytest.approx(4 * 10 * 0.457 + 0.151e-3 * f["window_us"], rel=1e-4)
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


def test_short_timer_ends_every_window(model, example, tmp_path):
    code, f, output = run(model, edited(example, tmp_path, "timer_us", "0.3"))
    assert code == 0, output
    assert f["timeouts"] == 4 and f["windows_ended_by_done"] == 0
    assert f["coil_current_at_open_ua"] > 50


def test_sequencer_energy_scales(model, example, tmp_path):
    code, f, output = run(model, edited(example, tmp_path, "sequencer_transition_pj", "0.914"))
    assert code == 0, output
    assert f["sequencer_energy_pj"] == pytest.approx(4 * 10 * 0.914 + 0.151e-3 * f["window_us"], rel=1e-4)
    code, g, output = run(model, edited(example, tmp_path, "sequencer_leakage_nw", "72.5"))
    assert code == 0, output
    assert g["sequencer_energy_pj"] == pytest.approx(4 * 10 * 0.457 + 72.5e-3 * g["window_us"], rel=1e-4)


@pytest.mark.parametrize("name, value", [
    ("rsw1_ohm", None),
    ("rsw1_ohm", "17.6x"),
    ("rsw1_ohm", ""),
    ("rsw1_ohm", "17.6 ohm"),
])
def test_bad_parameter_file_fails(model, example, tmp_path, name, value):
    code, _, output = run(model, edited(example, tmp_path, name, value))
    assert code != 0
    assert "rsw1_ohm" in output or "name value" in output


def test_unknown_or_repeated_parameter_fails(model, example, tmp_path):
    path = tmp_path / "params.txt"
    for extra in ("rsw3_ohm 10", "rsw1_ohm 17.6", "zcd_delay_ns_code4 500", "zcd_delay_ns_code16 500",
                  "zcd_delay_ns_code06 500", "ring_freq_mhz 20"):
        path.write_text(example.read_text() + extra + "\n")
        assert run(model, path)[0] != 0, extra


def test_plain_ring_names_fail_plainly(model, tmp_path):
    plain = tmp_path / "plain.txt"
    plain.write_text(TYPED.read_text().replace("ring_freq_mhz_code8 ", "ring_freq_mhz "))
    code, _, output = run(model, plain)
    assert code != 0 and "ring_freq_mhz_codeK" in output


def test_missing_file_or_code_fails(model, example, tmp_path):
    assert run(model, tmp_path / "none.txt")[0] != 0
    code, _, output = run(model, example, [s.replace("zcd_code=4", "zcd_code=6") for s in SETTINGS])
    assert code != 0 and "carries 2, 4, 8" in output
    code, _, output = run(model, example, [s.replace("osc_code=8", "osc_code=9") for s in SETTINGS])
    assert code != 0 and "carries 8" in output
    assert run(model, example, [s for s in SETTINGS if not s.startswith("+power")])[0] != 0


def test_a_code_without_its_pair_fails(model, example, tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(example.read_text() + "zcd_delay_ns_code6 480\n")
    code, _, output = run(model, path)
    assert code != 0 and "zcd_supply_na_code6" in output
    path.write_text(example.read_text() + "ring_energy_pj_per_cycle_code10 1.2\n")
    code, _, output = run(model, path)
    assert code != 0 and "ring_freq_mhz_code10" in output


def test_a_code_the_file_carries_runs(model, example, tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(example.read_text() + "zcd_delay_ns_code6 480\nzcd_supply_na_code6 100\n"
                    "ring_freq_mhz_code10 25\nring_energy_pj_per_cycle_code10 1.2\n")
    settings = [s.replace("zcd_code=4", "zcd_code=6").replace("osc_code=8", "osc_code=10") for s in SETTINGS]
    code, f, output = run(model, path, settings + FAST)
    assert code == 0, output
    window = f["window_us"] * 1e-6
    assert f["supply_energy_pj"] == pytest.approx(1e12 * (1.8 * (100 + 20.48) * 1e-9 * window + 4 * 0.171e-12), rel=1e-4)


def test_records_follow_the_window(model, example):
    settings = [s for s in SETTINGS if not s.startswith("+events")] + ["+events=6"]
    code, f, output = run(model, example, settings + FAST + ["+records"])
    assert code == 0, output
    events = records(output)
    assert [r["event"] for r in events] == list(range(1, 7))
    assert all(r["n_reso"] == 3 and r["zcd_code"] == 4 and r["done"] == 1 for r in events)
    assert all(abs(r["periods"] - 3) < 0.1 for r in events[1:])
    # each record runs from switch 1 closing to its next closing, the window's events from switch to
    # switch, so the two agree event for event on average
    later = events[1:]
    assert sum(r["received_pj"] for r in later) / len(later) == pytest.approx(f["received_energy_pj"] / 6, rel=0.03)
    assert sum(r["net_pj"] for r in later) / len(later) == pytest.approx(f["net_energy_pj"] / 6, rel=0.05)
    assert all(r["battery_pj"] > r["net_pj"] for r in events)
    # without +records the window's figures alone are printed
    assert not records(run(model, example, SETTINGS + FAST)[2])


def table(model):
    result = subprocess.run(["vvp", "-n", str(model), "+table"], capture_output=True, text=True, check=True)
    return tracker_check.read_table(result.stdout)


# the table's codes are among those the corners' parameter files carry, not the example's
CORNER = ROOT / "model" / "params" / "tt_27C_1v80.txt"


def auto(model, params, *settings):
    return run(model, params, ["+auto", "+events=9", *FAST, *settings])


def test_auto_search_reads_three_levels(model):
    listed = table(model)
    rows = listed["rows"]
    code, f, output = auto(model, CORNER, "+emf_mv=30")
    assert code == 0, output
    events = records(output)
    assert len(events) == 9 and events[0]["n_reso"] == listed["default"]
    search = []
    held = listed["default_reading"]
    for record, following in zip(events, events[1:] + [None]):
        # successive approximation: level 4, then 2 or 6, then the odd level between
        expected = (2 * int("".join(str(r["below"]) for r in search) or "0", 2) + 1) << (2 - len(search))
        assert record["pk_code"] == expected
        # the codes follow N and the last reading
        row = rows[record["n_reso"]]
        assert (record["zcd_code"], record["osc_code"], record["delay_code"]) == (
            row["zcd_code"][held], row["osc_code"][held], row["delay_code"][held])
        search.append(record)
        if len(search) < 3:
            assert record["reading"] == -1
            assert following is None or following["n_reso"] == record["n_reso"]
            continue
        reading = 4 * search[0]["below"] + 2 * search[1]["below"] + search[2]["below"]
        assert record["reading"] == reading
        held = reading
        if following is not None:
            if reading < row["band"]:
                assert following["n_reso"] == min(15, record["n_reso"] + 1)
            elif reading > row["top"]:
                assert following["n_reso"] == row["next"][reading]
            else:
                assert following["n_reso"] == record["n_reso"]
        search = []


def test_reset_takes_the_default_row(model):
    listed = table(model)
    default = listed["powers"][2.0]
    assert listed["default"] == default["n_reso"]
    first = records(auto(model, CORNER, "+emf_mv=30")[2])[0]
    assert (first["n_reso"], first["zcd_code"], first["osc_code"], first["delay_code"]) == (
        default["n_reso"], default["zcd_code"], default["osc_code"], default["delay_code"])


def test_auto_rising_takes_n_from_the_pins(model):
    rows = table(model)["rows"]
    code, _, output = run(model, CORNER, ["+pins_until_event=3", "+emf_mv=30", "+n_reso=9", "+zcd_code=4",
                                          "+osc_code=8", "+delay_code=2", "+events=7", *FAST])
    assert code == 0, output
    events = records(output)
    assert all((r["n_reso"], r["zcd_code"], r["pk_code"], r["reading"]) == (9, 4, 4, -1) for r in events[:3])
    # a new search at the pins' N, with the codes of the highest reading of its band
    upper = rows[9]["top"]
    assert (events[3]["n_reso"], events[3]["pk_code"]) == (9, 4)
    assert (events[3]["zcd_code"], events[3]["osc_code"]) == (rows[9]["zcd_code"][upper], rows[9]["osc_code"][upper])
    assert [r["reading"] for r in events[3:6]][:2] == [-1, -1]
    assert events[5]["reading"] >= 0


def test_pins_until_event_needs_the_pins_and_a_field(model):
    pins = ["+n_reso=9", "+zcd_code=4", "+osc_code=8", "+delay_code=2", "+events=4", *FAST]
    assert run(model, CORNER, ["+pins_until_event=2", *pins])[0] != 0
    assert run(model, CORNER, ["+pins_until_event=2", "+emf_mv=30", *pins[1:]])[0] != 0
    assert run(model, CORNER, ["+pins_until_event=2", "+auto", "+emf_mv=30", *pins])[0] != 0
    assert run(model, CORNER, ["+pins_until_event=-1", "+emf_mv=30", *pins])[0] != 0


def test_auto_levels_follow_the_level_error(model):
    # a trough read against levels 10% higher never reads higher
    low = records(auto(model, CORNER, "+emf_mv=30", "+level_error=-0.1")[2])
    high = records(auto(model, CORNER, "+emf_mv=30", "+level_error=0.1")[2])
    assert low[2]["reading"] >= high[2]["reading"]
    assert auto(model, CORNER, "+emf_mv=30", "+level_error=0.6")[0] != 0


def test_a_level_moved_on_its_own(model):
    # the first comparison is with level 4: moving it alone answers as a common error does, and
    # moving the others leaves it alone
    for emf in ("+emf_mv=26", "+emf_mv=30", "+emf_mv=36"):
        common = records(auto(model, CORNER, emf, "+level_error=0.3")[2])[0]
        alone = records(auto(model, CORNER, emf, "+level_moves=0,0,0,0,0.3,0,0,0")[2])[0]
        others = records(auto(model, CORNER, emf, "+level_moves=0.3,0.3,0.3,0.3,0,0.3,0.3,0.3")[2])[0]
        nominal = records(auto(model, CORNER, emf)[2])[0]
        assert common["below"] == alone["below"] and others["below"] == nominal["below"]


@pytest.mark.parametrize("moves", ["0,0,0,0,0,0,0", "0,0,0,0,0,0,0,x", "0,0,0,0,0.6,0,0,0", ""])
def test_garbled_level_moves_fail(model, moves):
    code, _, output = auto(model, CORNER, "+emf_mv=30", f"+level_moves={moves}")
    assert code != 0 and "level_moves" in output


def test_timeout_lowers_n_at_once(model, tmp_path):
    code, _, output = auto(model, edited(CORNER, tmp_path, "timer_us", "0.3"), "+emf_mv=30")
    assert code == 0, output
    events = records(output)
    assert all(r["timeout"] == 1 for r in events)
    assert [r["n_reso"] for r in events] == [max(1, events[0]["n_reso"] - k) for k in range(9)]


def test_field_step_at_an_event(model):
    code, _, output = auto(model, CORNER, "+emf_mv=20", "+step_event=3", "+step_emf_mv=60", "+return_event=6")
    assert code == 0, output
    received = [r["received_pj"] / r["periods"] for r in records(output)]
    assert min(received[3:6]) > 3 * max(received[1:3] + received[6:])


def test_auto_rejects_pins_and_needs_a_field(model, example):
    assert auto(model, CORNER)[0] != 0
    assert auto(model, CORNER, "+emf_mv=30", "+n_reso=5")[0] != 0
    assert auto(model, CORNER, "+emf_mv=30", "+power=2e-6")[0] != 0
    assert auto(model, CORNER, "+emf_mv=30", "+step_event=3")[0] != 0
    assert run(model, example, SETTINGS + ["+step_event=2", "+step_emf_mv=40"])[0] != 0


def test_fixed_field_without_a_power(model, example):
    settings = [s for s in SETTINGS if not s.startswith("+power")]
    code, f, output = run(model, example, settings + FAST + ["+emf_mv=60"])
    assert code == 0, output
    assert f["emf_mv"] == pytest.approx(60.0) and f["calibration_passes"] == 0 and f["p_in_uw"] > 0
    assert run(model, example, SETTINGS + FAST + ["+emf_mv=60"])[0] != 0
    assert run(model, example, settings + FAST + ["+emf_mv=60", "+emf_guess_mv=50"])[0] != 0
