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


def test_levels_and_readings_known_answer():
    assert [round(sweep.level_mv(k), 1) for k in range(8)] == [250.0, 297.3, 353.6, 420.4, 500.0, 594.6, 707.1, 840.9]
    assert sweep.reading_of(100.0) == 0 and sweep.reading_of(297.0) == 0 and sweep.reading_of(298.0) == 1
    assert sweep.reading_of(499.9) == 3 and sweep.reading_of(500.1) == 4 and sweep.reading_of(2000.0) == 7


def test_trough_fit_known_answer():
    points = [point(1.0, "tt", 5, 20.0, emf=e, trough=12.0 * e ** 1.1) for e in (20.0, 30.0, 45.0)]
    fit = sweep.trough_fit(points + [point(1.0, "ss", 6, 20.0, emf=10.0, trough=1.0)], 5)
    assert fit == (pytest.approx(math.log(12.0)), pytest.approx(1.1))
    assert sweep.trough_at(fit, 25.0) == pytest.approx(12.0 * 25.0 ** 1.1)
    assert sweep.field_at(fit, 12.0 * 25.0 ** 1.1) == pytest.approx(25.0)


def test_trough_fit_without_two_fields_or_growth_fails():
    with pytest.raises(sweep.SweepError):
        sweep.trough_fit([point(1.0, "tt", 5, 20.0, emf=20.0, trough=300.0)] * 2, 5)
    with pytest.raises(sweep.SweepError):
        sweep.trough_fit([point(1.0, "tt", 5, 20.0, emf=20.0, trough=300.0),
                          point(1.0, "tt", 5, 20.0, emf=40.0, trough=200.0)], 5)
    with pytest.raises(sweep.SweepError):
        sweep.trough_fit([point(1.0, "tt", 5, 20.0, emf=e, trough=10 * e, status="not_n_cycles")
                          for e in (20.0, 40.0)], 5)


def choices(pairs):
    return {p: {"n_reso": n, "zcd_code": 8, "osc_code": 8, "delay_code": 2, "worst_efficiency_pct": 20.0,
                "worst_corner": "ff"} for p, n in pairs}


def test_field_grid_from_the_rows_settings():
    rows = choices([(1.0, 9), (4.0, 5)])
    points = [point(1.0, "tt", 9, 20.0, emf=20.0), point(1.0, "ss", 9, 20.0, emf=20.0 * 1.21),
              point(4.0, "tt", 5, 20.0, emf=40.0), point(4.0, "ss", 5, 20.0, emf=40.0),
              point(4.0, "tt", 5, 20.0, zcd=4, emf=99.0)]
    assert sweep.field_grid(rows, points) == [22.0, pytest.approx(math.sqrt(22.0 * 40.0), abs=1e-3), 40.0]
    with pytest.raises(sweep.SweepError):
        sweep.field_grid(rows, points[:2])


def test_plausible_n_lists_every_n():
    # trough = 30 mV x N per mV of field
    fits = {n: (math.log(30.0 * n), 1.0) for n in sweep.N_RANGE}
    lists = sweep.plausible_n(fits, [1.0, 2.0])
    # 230 to 950 mV at 1 mV: N = 8 to 15 (N = 8 gives 240 mV); at 2 mV: N = 4 to 15
    assert lists[1.0] == list(range(8, 16))
    # N = 1 to 3 are plausible nowhere, so each runs where its trough comes closest to the range
    assert lists[2.0] == list(range(1, 16))


def field_point(field, corner, n, efficiency, zcd=6, osc=8, status="ok", limits=()):
    result = point(None, corner, n, efficiency, zcd=zcd, osc=osc, status=status, limits=limits, emf=field,
                   trough=field * 30.0 * (1 - math.exp(-n / 9.7)))
    result.update(field_mv=field, power_uw=None)
    if status in sweep.RUN_STATUSES:
        result["p_in_uw"] = 1.0
    return result


def test_field_choice_follows_the_nearest_table_row_in_both_orders():
    choices = {1.0: {"n_reso": 9, "zcd_code": 4, "osc_code": 8, "delay_code": 2},
               2.0: {"n_reso": 5, "zcd_code": 8, "osc_code": 8, "delay_code": 2}}
    rows = [point(1.0, c, 9, 20.0, zcd=4, emf=25.0) for c in ("tt", "ff")]
    rows += [point(2.0, c, 5, 30.0, zcd=8, emf=36.0) for c in ("tt", "ff")]
    runs = [field_point(f, c, n, 20.0, zcd=z) for f in (25.0, 28.0, 30.0, 36.0) for c in ("tt", "ff")
            for n, z in ((9, 4), (5, 8))]
    for order in (runs, runs[::-1]):
        fields = sweep.field_choices(order, choices, rows)
        assert [fields[f]["n_reso"] for f in (25.0, 28.0, 36.0)] == [9, 9, 5]
        # equally near both rows: the stronger field's row, the shorter build-up
        assert fields[30.0]["n_reso"] == 5 and fields[30.0]["power_uw"] == 2.0
        assert fields[25.0]["missed"] == []
    missing = sweep.field_choices([r for r in runs if r["n_reso"] == 5], choices, rows)
    assert missing[25.0]["n_reso"] == 9 and missing[25.0]["missed"]


def test_ties_at_the_worst_corner_go_to_the_typical_corner():
    close = {(6, 8, 8, 2): {"tt": point(2, "tt", 6, 36.3), "ff": point(2, "ff", 6, 19.04)},
             (5, 8, 8, 2): {"tt": point(2, "tt", 5, 37.6), "ff": point(2, "ff", 5, 19.03)}}
    assert sweep.best_setting(close, ["ff", "tt"], True)[0] == (5, 8, 8, 2)
    assert sweep.best_setting(dict(reversed(close.items())), ["ff", "tt"], True)[0] == (5, 8, 8, 2)
    apart = {(6, 8, 8, 2): {"tt": point(2, "tt", 6, 36.3), "ff": point(2, "ff", 6, 19.5)},
             (5, 8, 8, 2): {"tt": point(2, "tt", 5, 37.6), "ff": point(2, "ff", 5, 19.0)}}
    assert sweep.best_setting(apart, ["ff", "tt"], True)[0] == (6, 8, 8, 2)
    assert sweep.best_setting(dict(reversed(apart.items())), ["ff", "tt"], True)[0] == (6, 8, 8, 2)


def test_slow_ring_codes_are_not_searched(tmp_path):
    text = "".join(f"ring_freq_mhz_code{c} 20\nring_energy_pj_per_cycle_code{c} 1\n" for c in (4, 6, 8, 10))
    text += "".join(f"zcd_delay_ns_code{c} 400\nzcd_supply_na_code{c} 100\n" for c in (4, 8))
    (tmp_path / "tt.txt").write_text(text)
    assert sweep.codes_at_every_corner({"tt": tmp_path / "tt.txt"}) == ([4, 8], [8, 10])
    (tmp_path / "ff.txt").write_text(text.replace("code8 ", "code5 ").replace("code10 ", "code6 "))
    with pytest.raises(sweep.SweepError):
        sweep.codes_at_every_corner({"tt": tmp_path / "tt.txt", "ff": tmp_path / "ff.txt"})


def test_field_rises_are_named():
    fields = {20.0: {"n_reso": 12}, 30.0: {"n_reso": 9}, 40.0: {"n_reso": 7}}
    assert sweep.field_rises(fields) == []
    fields[30.0]["n_reso"] = 13
    assert sweep.field_rises(fields) == ["the chosen N rises from 12 at 20 mV to 13 at 30 mV"]


# a made-up receiver: the best N at a field of E mV is about 300 / E, and zero-crossing code 11
# beats code 6 above 35 mV
FIELDS = (20.0, 25.0, 30.0, 36.0, 43.0, 52.0, 62.0)


def made_up(field, n, zcd, corner):
    efficiency = 50.0 - (n - 300.0 / field) ** 2 + (1.0 if (zcd == 11) == (field > 35.0) else -1.0)
    return efficiency - (10.0 if corner == "ff" else 0.0)


def table_inputs():
    rows = choices([(1.0, 12), (2.0, 7), (4.0, 5)])
    rows[2.0].update(zcd_code=6, osc_code=6)
    points = []
    for power, field in ((1.0, 25.0), (2.0, 43.0), (4.0, 62.0)):
        for corner in ("tt", "ff"):
            n = rows[power]["n_reso"]
            points.append(point(power, corner, n, 20.0, zcd=rows[power]["zcd_code"], osc=rows[power]["osc_code"],
                                emf=field, trough=field * 30.0 * (1 - math.exp(-n / 9.7))))
    searched, runs = {}, []
    for field in FIELDS:
        best = min(15, max(1, round(300.0 / field)))
        searched[field] = [m for m in (best - 1, best, best + 1) if 1 <= m <= 15]
        for n in range(max(1, best - 4), min(15, best + 4) + 1):
            for zcd in (6, 11) if n in searched[field] else (6,):
                runs += [field_point(field, corner, n, made_up(field, n, zcd, corner), zcd=zcd) for corner in ("tt", "ff")]
    points += [point(0.5, "tt", n, -50.0, zcd=4, emf=e, trough=e * 30.0 * (1 - math.exp(-n / 9.7)))
               for n in sweep.N_RANGE for e in (11.0, 101.0)]
    return rows, points, runs, searched


def test_table_known_answer():
    rows, points, runs, searched = table_inputs()
    table = sweep.build_table(rows, points, runs, searched)
    # each field takes the row of the nearest table power (25, 43 and 62 mV)
    assert {field: c["n_reso"] for field, c in table["fields"].items()} == {
        20.0: 12, 25.0: 12, 30.0: 12, 36.0: 7, 43.0: 7, 52.0: 5, 62.0: 5}
    own = (20.0 * 25.0 * 30.0) ** (1 / 3)
    assert table["rows"][12]["emf_mv"] == pytest.approx(own)
    # at N = 7 a field of 1 mV gives a 15.42 mV trough, so levels 5, 6 and 7 lie at 38.6, 45.9 and
    # 54.5 mV of field; N = 7 falls below the first above N = 8's own field (35.84 mV) times the
    # margin for 10% level error and 3% level moves, and rises at the first above its own strongest
    # table field (43 mV) times that margin
    margin = (1 + sweep.LEVEL_MOVE) / (1 - sweep.LEVEL_ERROR)
    assert table["rows"][8]["emf_mv"] * margin == pytest.approx(41.0, abs=0.05)
    assert (table["rows"][7]["band"], table["rows"][7]["top"]) == (6, 6)
    # reset holds the 2 uW row's N and codes at the reading of its own field
    assert table["default"] == 7
    trough = 43.0 * 30.0 * (1 - math.exp(-7 / 9.7))
    assert table["default_reading"] == sweep.reading_of(trough)
    entry = table["rows"][7]["entries"][table["default_reading"]]
    assert (entry["zcd_code"], entry["osc_code"], entry["codes_for"]) == (6, 6, "reset")


def test_table_rule_directions():
    rows, points, runs, searched = table_inputs()
    table = sweep.build_table(rows, points, runs, searched)
    for n, row in table["rows"].items():
        for entry in row["entries"]:
            reading, following = entry["reading"], entry["next"]
            assert 1 <= following <= 15
            if reading < row["band"]:
                assert following == min(15, n + 1)
            elif reading > row["top"]:
                assert following < n or n == 1
            else:
                assert following == n


def test_table_codes_follow_the_reading():
    rows, points, runs, searched = table_inputs()
    table = sweep.build_table(rows, points, runs, searched)
    # N = 8 holds about 36 mV, where code 11 wins, and its codes come from runs at N = 8 alone
    row = table["rows"][8]
    held = [e for e in row["entries"] if e["codes_for"] == "held"]
    assert held and all(e["zcd_code"] == (11 if e["codes_from_mv"] > 35.0 else 6) for e in held)
    # N = 12 is the 1 uW row's N, and about its field the row's own codes stand, not the field's best
    near_row = [e for e in table["rows"][12]["entries"] if e["codes_for"] == "row"]
    assert near_row and all((e["zcd_code"], e["osc_code"]) == (rows[1.0]["zcd_code"], rows[1.0]["osc_code"])
                            for e in near_row)
    assert rows[1.0]["zcd_code"] != 6


def test_table_without_default_power_or_runs_fails():
    rows, points, runs, searched = table_inputs()
    with pytest.raises(sweep.SweepError):
        sweep.build_table({p: c for p, c in rows.items() if p != 2.0}, points, runs, searched)
    with pytest.raises(sweep.SweepError):
        sweep.build_table(rows, points, [r for r in runs if r["n_reso"] != 3], searched)


def test_table_text_digest_matches_listing():
    rows, points, runs, searched = table_inputs()
    table = sweep.build_table(rows, points, runs, searched)
    text = sweep.table_text(table, ["generated by test"], "test")
    assert text.startswith("// generated by test\n")
    assert f'TABLE_DIGEST = "{tracker_check.table_digest(sweep.listing(table))}"' in text
    assert "localparam int TABLE_DEFAULT_N = 7;" in text
    assert f"localparam int TABLE_DEFAULT_READING = {table['default_reading']};" in text
    assert sweep.listing(table)[-1] == "table_power power_uw=4 n_reso=5 zcd_code=8 osc_code=8 delay_code=2 emf_mv=62"
    assert len(sweep.table_rows(table)) == 15 * 8


def test_level_cases():
    cases = sweep.level_cases()
    assert [(level, moves) for level, moves, _ in cases[:3]] == [(-0.1, None), (0.0, None), (0.1, None)]
    draws = cases[3:]
    assert len(draws) == len(sweep.LEVEL_DRAWS) and [level for level, _, _ in draws] == [-0.1, 0.0, 0.1]
    for _, moves, _ in draws:
        assert len(moves) == 8 and all(abs(m) <= 0.03 for m in moves) and len(set(moves)) == 8
    assert sweep.level_cases() == cases


def test_field_points_round_trip(tmp_path):
    runs = [field_point(30.0, "tt", 9, 40.0, limits=["open_current"]), field_point(30.0, "ff", 9, None, status="no_event")]
    path = tmp_path / "field_points.csv"
    sweep.write_csv(path, sweep.FIELD_POINT_FIELDS, [sweep.point_row(r, sweep.FIELD_POINT_FIELDS) for r in runs], ["x"])
    read = sweep.read_points(path, sweep.FIELD_POINT_FIELDS)
    assert read[0]["field_mv"] == 30.0 and read[0]["power_uw"] is None and read[0]["limits"] == ["open_current"]
    assert read[1]["status"] == "no_event"
    with pytest.raises(sweep.SweepError):
        sweep.read_points(path)
    path.write_text(path.read_text().replace("30.0,tt", "thirty,tt"))
    with pytest.raises(sweep.SweepError):
        sweep.read_points(path, sweep.FIELD_POINT_FIELDS)


def test_neighbours_overlap_by_the_hysteresis():
    rows, points, runs, searched = table_inputs()
    table = sweep.build_table(rows, points, runs, searched)
    fits = {n: sweep.trough_fit(points + runs, n) for n in sweep.N_RANGE}
    for n in range(1, 15):
        low, high = table["rows"][n], table["rows"][n + 1]
        if high["top"] == sweep.READINGS[-1]:
            continue
        falls = sweep.field_at(fits[n], sweep.level_mv(low["band"]))
        rises = sweep.field_at(fits[n + 1], sweep.level_mv(high["top"] + 1))
        assert rises >= falls * sweep.HYSTERESIS * 0.999, n
