import math

import pytest

import sweep
import tracker_check


def point(power, corner, n, efficiency, zcd=8, osc=8, status="ok", limits=(), done=10, timeouts=0, trough=None,
          emf=30.0):
    result = {"power_uw": power, "corner": corner, "n_reso": n, "zcd_code": zcd, "osc_code": osc, "delay_code": 2,
              "status": status, "limits": list(limits)}
    if status in sweep.RUN_STATUSES:
        result.update(efficiency_pct=efficiency, p_in_uw=power, emf_mv=emf, supply_current_na=150.0,
                      vc_at_switch_mv=60.0, coil_current_at_open_min_ua=-20.0, coil_current_at_open_max_ua=-10.0,
                      trough_mv=trough if trough is not None else 400.0, windows_ended_by_done=done,
                      timeouts=timeouts, calibration_passes=2)
    return result


def test_best_setting_by_worst_corner():
    # N = 2 has the best single corner, N = 3 the best worst corner
    points = [point(4, "tt", 2, 60.0), point(4, "ss", 2, 50.0),
              point(4, "tt", 3, 55.0), point(4, "ss", 3, 54.0)]
    choice = sweep.choose(points)[4]
    assert (choice["n_reso"], choice["worst_efficiency_pct"], choice["worst_corner"]) == (3, 54.0, "ss")
    assert sweep.choose(points[::-1])[4]["n_reso"] == 3


def test_codes_chosen_in_both_orders():
    first = [point(2, "tt", 5, 40.0, zcd=4), point(2, "tt", 5, 41.0, zcd=8)]
    second = [point(2, "tt", 5, 41.0, zcd=4), point(2, "tt", 5, 40.0, zcd=8)]
    assert sweep.choose(first)[2]["zcd_code"] == 8
    assert sweep.choose(first[::-1])[2]["zcd_code"] == 8
    assert sweep.choose(second)[2]["zcd_code"] == 4
    assert sweep.choose(second[::-1])[2]["zcd_code"] == 4
    swapped = [point(1, "tt", 3, 30.0, osc=6), point(1, "ff", 3, 20.0, osc=6),
               point(1, "tt", 3, 21.0, osc=10), point(1, "ff", 3, 25.0, osc=10)]
    choice = sweep.choose(swapped)[1]
    assert (choice["osc_code"], choice["worst_efficiency_pct"], choice["worst_corner"]) == (10, 21.0, "tt")


@pytest.mark.parametrize("failed", [
    point(4, "ss", 2, None, status="calibration_failed"),
    point(4, "ss", 2, None, status="no_event"),
    point(4, "ss", 2, None, status="error"),
    point(4, "ss", 2, 70.0, status="timeouts", done=9, timeouts=1),
    point(4, "ss", 2, 70.0, status="all_timeouts", done=0, timeouts=10),
    point(4, "ss", 2, 70.0, status="not_n_cycles"),
    point(4, "ss", 2, 70.0, limits=["vc_at_switch"]),
    point(4, "ss", 2, 70.0, limits=["open_current"]),
    point(4, "ss", 2, 70.0, limits=["supply"]),
])
def test_failed_point_never_chosen(failed):
    points = [point(4, "tt", 2, 70.0), failed, point(4, "tt", 3, 40.0), point(4, "ss", 3, 41.0)]
    assert sweep.choose(points)[4]["n_reso"] == 3
    assert sweep.choose([point(4, "tt", 2, 70.0), failed])[4] is None


def test_closest_names_what_it_misses():
    points = [point(4, "tt", 2, 70.0, limits=["vc_at_switch"]), point(4, "ss", 2, 60.0),
              point(4, "tt", 3, 80.0, limits=["vc_at_switch"]), point(4, "ss", 3, 75.0, status="not_n_cycles")]
    closest = sweep.closest(points, 4)
    assert closest["n_reso"] == 2 and closest["missed"] == ["vc_at_switch at tt"]


def test_point_missing_at_a_corner_never_chosen():
    points = [point(4, "tt", 2, 70.0), point(4, "tt", 3, 40.0), point(4, "ss", 3, 41.0)]
    assert sweep.choose(points)[4]["n_reso"] == 3


def test_candidates_rank_clean_runs_first():
    points = [point(1, "tt", n, e) for n, e in ((7, 20.0), (8, 22.0), (9, 21.0), (10, 19.0))]
    points.append(point(1, "tt", 11, 30.0, status="not_n_cycles"))
    assert sweep.candidates(points, 1, ["tt"]) == [8, 9, 7]
    assert sweep.candidates(points[::-1], 1, ["tt"]) == [8, 9, 7]


def test_neighbours():
    assert sweep.neighbours([2, 4, 8], 4) == [2, 8]
    assert sweep.neighbours([2, 4, 8], 2) == [4]
    assert sweep.neighbours([8], 8) == []


def test_carried_codes():
    text = ("zcd_delay_ns_code2 800\nzcd_supply_na_code2 65\nzcd_delay_ns_code12 300\n"
            "ring_freq_mhz_code8 20\nring_energy_pj_per_cycle_code8 1\nring_freq_mhz_code10 25\n")
    assert sweep.carried_codes(text) == ({2}, {8})


def test_codes_at_every_corner(tmp_path):
    (tmp_path / "tt.txt").write_text("zcd_delay_ns_code2 1\nzcd_supply_na_code2 1\nzcd_delay_ns_code4 1\n"
                                     "zcd_supply_na_code4 1\nring_freq_mhz_code8 1\nring_energy_pj_per_cycle_code8 1\n")
    (tmp_path / "ss.txt").write_text("zcd_delay_ns_code4 1\nzcd_supply_na_code4 1\n"
                                     "ring_freq_mhz_code8 1\nring_energy_pj_per_cycle_code8 1\n")
    assert sweep.codes_at_every_corner(sweep.corner_files(tmp_path)) == ([4], [8])
    (tmp_path / "ss.txt").write_text("zcd_delay_ns_code6 1\nzcd_supply_na_code6 1\n")
    with pytest.raises(sweep.SweepError):
        sweep.codes_at_every_corner(sweep.corner_files(tmp_path))


def output(n=3, periods=None, figures=None):
    values = {"p_in_uw": 4.0, "emf_mv": 57.0, "efficiency_pct": 62.8, "supply_current_na": 150.0,
              "vc_at_switch_mv": 60.0, "coil_current_at_open_min_ua": -25.0, "coil_current_at_open_max_ua": -5.0,
              "windows_ended_by_done": 10, "timeouts": 0, "calibration_passes": 2}
    values.update(figures or {})
    text = "".join(f"{name} = {value}\n" for name, value in values.items())
    for event in range(1, 11):
        fields = {"event": event, "n_reso": n, "zcd_code": 8, "osc_code": 8, "delay_code": 2, "pk_code": 4,
                  "below": 0, "reading": -1, "timeout": 0, "done": 1,
                  "periods": (periods or {}).get(event, n + 0.04), "trough_mv": 500.0 + event,
                  "vc_switch_mv": 60.0, "open_ua": -10.0, "received_pj": 300.0, "battery_pj": 200.0, "net_pj": 180.0}
        text += "record " + " ".join(f"{k}={v}" for k, v in fields.items()) + "\n"
    return text


def test_classify_model_output():
    good = sweep.classify(0, output(), 3, "tt_27C_1v80")
    assert good["status"] == "ok" and good["limits"] == []
    assert good["trough_mv"] == pytest.approx(sum(500 + k for k in range(2, 11)) / 9)
    assert sweep.classify(0, output(figures={"windows_ended_by_done": 7, "timeouts": 3}), 3, "tt")["status"] == "timeouts"
    assert sweep.classify(0, output(figures={"windows_ended_by_done": 0, "timeouts": 10}), 3, "tt")["status"] == "all_timeouts"
    # one event of N + 1 cycles, the first event from rest excepted
    assert sweep.classify(0, output(periods={6: 4.05}), 3, "tt")["status"] == "not_n_cycles"
    assert sweep.classify(0, output(periods={1: 4.05}), 3, "tt")["status"] == "ok"
    assert sweep.classify(0, output(figures={"windows_ended_by_done": 9}), 3, "tt")["status"] == "error"
    assert sweep.classify(0, output().replace("efficiency_pct = 62.8\n", ""), 3, "tt")["status"] == "error"
    assert sweep.classify(1, "FATAL: calibration failed: P_IN 3.9 uW", 3, "tt")["status"] == "calibration_failed"
    assert sweep.classify(1, "FATAL: no switch into charging within 23 periods", 3, "tt")["status"] == "no_event"
    assert sweep.classify(1, output(), 3, "tt")["status"] == "error"


def test_classify_limits():
    assert sweep.classify(0, output(figures={"vc_at_switch_mv": 80.5}), 3, "ss")["limits"] == ["vc_at_switch"]
    assert sweep.classify(0, output(figures={"coil_current_at_open_min_ua": -31}), 3, "ss")["limits"] == ["open_current"]
    assert sweep.classify(0, output(figures={"coil_current_at_open_max_ua": 30.5}), 3, "ss")["limits"] == ["open_current"]
    # the supply limit holds at the typical corner alone
    assert sweep.classify(0, output(figures={"supply_current_na": 301}), 3, "tt_27C_1v80")["limits"] == ["supply"]
    assert sweep.classify(0, output(figures={"supply_current_na": 301}), 3, "ff_70C_1v98")["limits"] == []


def test_csv_round_trip(tmp_path):
    points = [point(4, "tt", 3, 62.8, limits=["vc_at_switch"]), point(4, "tt", 4, None, status="calibration_failed")]
    path = tmp_path / "points.csv"
    sweep.write_csv(path, sweep.POINT_FIELDS, [sweep.point_row(p) for p in points], ["generator: test"])
    read = sweep.read_points(path)
    assert read[0]["efficiency_pct"] == 62.8 and read[0]["limits"] == ["vc_at_switch"]
    assert read[1]["status"] == "calibration_failed" and "efficiency_pct" not in read[1]


def written(tmp_path, rows, columns=",".join(sweep.POINT_FIELDS)):
    path = tmp_path / "points.csv"
    path.write_text("# generator: test\n" + columns + "\n" + "".join(row + "\n" for row in rows))
    return path


GOOD = "4,tt,3,8,8,2,ok,,62.8,4.0,57.0,150.0,60.0,-20.0,-10.0,500.0,10,0,2"


def test_good_row_reads(tmp_path):
    assert sweep.read_points(written(tmp_path, [GOOD]))[0]["trough_mv"] == 500.0


@pytest.mark.parametrize("row", [
    GOOD.rsplit(",", 1)[0],
    GOOD.replace("62.8", ""),
    GOOD.replace("62.8", "62.8%"),
    GOOD.replace(",ok,", ",fine,"),
    GOOD.replace(",ok,,", ",ok,too_hot,"),
    "4,tt,3,8,8,2,no_event,,62.8,,,,,,,,,,",
])
def test_missing_or_garbled_row_fails(tmp_path, row):
    with pytest.raises(sweep.SweepError):
        sweep.read_points(written(tmp_path, [row]))


def test_empty_or_wrong_columns_fail(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.read_points(written(tmp_path, []))
    with pytest.raises(sweep.SweepError):
        sweep.read_points(written(tmp_path, [GOOD], columns=",".join(sweep.POINT_FIELDS[:-1])))


def test_band_centred_on_the_trough():
    # V_L(3) = 424 mV is the centre of the band of readings 2 and 3
    assert sweep.band_of(424.0) == 2
    assert sweep.band_of(560.0) == 3
    assert sweep.band_of(100.0) == 0
    assert sweep.band_of(3000.0) == 6


def choices(pairs):
    return {p: {"n_reso": n, "zcd_code": 8, "osc_code": 8, "delay_code": 2, "worst_efficiency_pct": 20.0,
                "worst_corner": "ff"} for p, n in pairs}


def test_powers_of_n_known_answer():
    power = sweep.powers_of_n(choices([(1.0, 9), (4.0, 5)]))
    assert power[9] == pytest.approx(1.0) and power[5] == pytest.approx(4.0)
    assert power[7] == pytest.approx(2.0)
    assert power[11] == pytest.approx(0.5) and power[3] == pytest.approx(8.0)


def test_powers_of_n_that_rise_with_power_fail():
    with pytest.raises(sweep.SweepError):
        sweep.powers_of_n(choices([(1.0, 5), (4.0, 9)]))
    with pytest.raises(sweep.SweepError):
        sweep.powers_of_n(choices([(1.0, 5), (4.0, 5)]))


def test_codes_between_rows_take_the_larger():
    rows = choices([(1.0, 9), (4.0, 5)])
    rows[1.0]["zcd_code"], rows[4.0]["osc_code"] = 4, 10
    codes = sweep.codes_of_n(rows)
    assert codes[9] == (4, 8, 2) and codes[5] == (8, 10, 2)
    assert codes[7] == (8, 10, 2)
    assert codes[12] == (4, 8, 2) and codes[2] == (8, 10, 2)


def build_up(n, power):
    """Field and V_N of a build-up from rest over N periods, tau = 9.7 periods, P_IN given."""
    x = n / 9.7
    share = 1 - (1 - math.exp(-x)) / x
    emf = 20.0 * math.sqrt(power / share)
    return emf, 30.0 * emf * (1 - math.exp(-x))


def table_inputs():
    rows = choices([(0.7, 12), (1.0, 9), (2.0, 5), (4.0, 3)])
    points = []
    for n in range(1, 16):
        for power in sweep.POWERS:
            emf, trough = build_up(n, power)
            points.append(point(power, "tt", n, 20.0, trough=trough, emf=emf))
    return rows, points


def test_log_linear_known_answer():
    values = sweep.log_linear({3: 80.0, 7: 20.0}, "field")
    assert values[3] == pytest.approx(80.0) and values[5] == pytest.approx(40.0)
    assert values[1] == pytest.approx(160.0) and values[9] == pytest.approx(10.0)
    with pytest.raises(sweep.SweepError):
        sweep.log_linear({3: 20.0, 7: 80.0}, "field")
    with pytest.raises(sweep.SweepError):
        sweep.log_linear({3: 20.0}, "field")


def test_trough_follows_the_field():
    curve = [(20.0, 300.0), (40.0, 500.0)]
    assert sweep.trough_at(curve, 10.0) == pytest.approx(150.0)
    assert sweep.trough_at(curve, 80.0) == pytest.approx(1000.0)
    assert sweep.trough_at(curve, 20.0 * math.sqrt(2)) == pytest.approx(math.sqrt(300.0 * 500.0))
    assert sweep.field_at(curve, 400.0) == pytest.approx(20.0 * 2 ** (math.log(4 / 3) / math.log(5 / 3)), rel=1e-6)
    with pytest.raises(sweep.SweepError):
        sweep.trough_at([], 10.0)


def test_fields_of_n_from_the_rows_settings():
    rows = choices([(1.0, 9), (4.0, 5)])
    points = [point(1.0, "tt", 9, 20.0, emf=20.0), point(1.0, "ss", 9, 20.0, emf=20.0 * 1.21),
              point(4.0, "tt", 5, 20.0, emf=44.0), point(4.0, "tt", 5, 20.0, zcd=4, emf=99.0)]
    field = sweep.fields_of_n(rows, points)
    assert field[9] == pytest.approx(22.0) and field[5] == pytest.approx(44.0)
    assert field[7] == pytest.approx(math.sqrt(22.0 * 44.0))


def test_table_rule_directions():
    rows, points = table_inputs()
    table = sweep.build_table(rows, points)
    assert table["default"] == 5
    for n, row in table["rows"].items():
        for reading, following in enumerate(row["next"]):
            assert 1 <= following <= 15
            if reading < row["band"]:
                assert following > n or n == 15
            elif reading > row["band"] + 1:
                assert following < n or n == 1
            else:
                assert following == n
    # at its own field each N reads inside its band, and a field four times that of N = 9 (a
    # little above the 4 uW row's) sends it down to about that row's N = 3
    for n in (12, 9, 5, 3):
        row = table["rows"][n]
        assert row["band"] == sweep.band_of(row["trough_mv"])
    row = table["rows"][9]
    reading = min(7, int(2 * math.log2(4 * row["trough_mv"] / 150.0)))
    assert row["next"][reading] in (3, 4)


def test_table_without_default_power_or_troughs_fails():
    rows, points = table_inputs()
    with pytest.raises(sweep.SweepError):
        sweep.build_table({p: c for p, c in rows.items() if p != 2.0}, points)
    with pytest.raises(sweep.SweepError):
        sweep.build_table(rows, [p for p in points if p["n_reso"] != 7])


def test_table_text_digest_matches_listing():
    rows, points = table_inputs()
    table = sweep.build_table(rows, points)
    text = sweep.table_text(table, ["generated by test"], "test")
    assert text.startswith("// generated by test\n")
    assert f'TABLE_DIGEST = "{tracker_check.table_digest(sweep.listing(table))}"' in text
    assert "localparam int TABLE_DEFAULT_N = 5;" in text
    assert sweep.listing(table)[-1] == "table_power power_uw=4 n_reso=3 zcd_code=8 osc_code=8 delay_code=2"


def test_chosen_n_rising_with_power_is_named():
    assert sweep.rises(choices([(1.0, 9), (2.0, 5), (4.0, 3)])) == []
    assert sweep.rises(choices([(1.0, 9), (2.0, 5), (4.0, 5)])) == []
    assert sweep.rises(choices([(4.0, 3), (5.6, 5), (1.0, 9)])) == ["the chosen N rises from 3 at 4 uW to 5 at 5.6 uW"]
