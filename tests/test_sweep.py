import pytest

import sweep


def point(power, corner, n, efficiency, status="ok", done=10, timeouts=0):
    if status not in ("ok", "timeouts", "all_timeouts", "not_n_cycles"):
        return {"power_uw": power, "corner": corner, "n_reso": n, "status": status, "efficiency_pct": None}
    return {"power_uw": power, "corner": corner, "n_reso": n, "status": status, "efficiency_pct": efficiency,
            "windows_ended_by_done": done, "timeouts": timeouts}


def test_best_n_by_worst_corner():
    # N = 2 has the best single corner, N = 3 the best worst corner
    points = [point(4, "tt", 2, 60.0), point(4, "ss", 2, 50.0),
              point(4, "tt", 3, 55.0), point(4, "ss", 3, 54.0)]
    assert sweep.choose(points)[4] == {"n_reso": 3, "worst_efficiency_pct": 54.0, "worst_corner": "ss"}
    assert sweep.choose(points[::-1])[4]["n_reso"] == 3


def test_unequal_values_in_both_orders():
    first = [point(2, "tt", 4, 58.0), point(2, "tt", 5, 57.0)]
    second = [point(2, "tt", 4, 57.0), point(2, "tt", 5, 58.0)]
    assert sweep.choose(first)[2]["n_reso"] == 4
    assert sweep.choose(second)[2]["n_reso"] == 5
    assert sweep.choose(first[::-1])[2]["n_reso"] == 4
    assert sweep.choose(second[::-1])[2]["n_reso"] == 5
    swapped = [point(1, "tt", 3, 30.0), point(1, "ff", 3, 20.0), point(1, "tt", 4, 21.0), point(1, "ff", 4, 25.0)]
    assert sweep.choose(swapped)[1] == {"n_reso": 4, "worst_efficiency_pct": 21.0, "worst_corner": "tt"}


@pytest.mark.parametrize("failed", [
    point(4, "ss", 2, None, status="calibration_failed"),
    point(4, "ss", 2, None, status="no_event"),
    point(4, "ss", 2, None, status="error"),
    point(4, "ss", 2, 70.0, status="timeouts", done=9, timeouts=1),
    point(4, "ss", 2, 70.0, status="all_timeouts", done=0, timeouts=10),
    point(4, "ss", 2, 70.0, status="not_n_cycles"),
])
def test_failed_point_never_chosen(failed):
    points = [point(4, "tt", 2, 70.0), failed, point(4, "tt", 3, 40.0), point(4, "ss", 3, 41.0)]
    assert sweep.choose(points)[4]["n_reso"] == 3
    assert sweep.choose([point(4, "tt", 2, 70.0), failed])[4] is None


def test_point_missing_at_a_corner_never_chosen():
    points = [point(4, "tt", 2, 70.0), point(4, "tt", 3, 40.0), point(4, "ss", 3, 41.0)]
    assert sweep.choose(points)[4]["n_reso"] == 3


def write(tmp_path, rows, columns=",".join(sweep.FIELDS)):
    path = tmp_path / "efficiency_vs_n.csv"
    path.write_text("# generator: test\n" + columns + "\n" + "".join(row + "\n" for row in rows))
    return path


def test_csv_round_trip(tmp_path):
    rows = [{"power_uw": 4, "corner": "tt", "n_reso": 3, "efficiency_pct": "62.800", "windows_ended_by_done": 10,
             "timeouts": 0, "status": "ok"},
            {"power_uw": 4, "corner": "tt", "n_reso": 4, "efficiency_pct": "", "windows_ended_by_done": "",
             "timeouts": "", "status": "calibration_failed"}]
    path = tmp_path / "points.csv"
    sweep.write_csv(path, sweep.FIELDS, rows, ["generator: test"])
    points = sweep.read_points(path)
    assert points[0]["efficiency_pct"] == 62.8
    assert points[1]["efficiency_pct"] is None
    assert sweep.choose(points)[4]["n_reso"] == 3


def test_missing_csv_field_fails(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.read_points(write(tmp_path, ["4,tt,3,62.8,10,0"]))
    with pytest.raises(sweep.SweepError):
        sweep.read_points(write(tmp_path, ["4,tt,3,62.8,0,ok"], columns="power_uw,corner,n_reso,efficiency_pct,timeouts,status"))
    with pytest.raises(sweep.SweepError):
        sweep.read_points(write(tmp_path, ["4,tt,3,,10,0,ok"]))


def test_garbled_csv_fails(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.read_points(write(tmp_path, ["4,tt,3,62.8%,10,0,ok"]))
    with pytest.raises(sweep.SweepError):
        sweep.read_points(write(tmp_path, ["4,tt,3,62.8,10,0,fine"]))
    with pytest.raises(sweep.SweepError):
        sweep.read_points(write(tmp_path, []))


def test_classify_model_output():
    good = ("p_in_uw = 4.0\nefficiency_pct = 62.8\nwindows_ended_by_done = 10\ntimeouts = 0\n"
            "resonance_cycles_per_event = 3.001\n")
    assert sweep.classify(0, good, 3)[0] == "ok"
    assert sweep.classify(0, good.replace("done = 10", "done = 7").replace("timeouts = 0", "timeouts = 3"), 3)[0] == "timeouts"
    assert sweep.classify(0, good.replace("done = 10", "done = 0").replace("timeouts = 0", "timeouts = 10"), 3)[0] == "all_timeouts"
    assert sweep.classify(0, good, 2)[0] == "not_n_cycles"
    assert sweep.classify(0, good, 4)[0] == "not_n_cycles"
    assert sweep.classify(0, good.replace("efficiency_pct = 62.8\n", ""), 3)[0] == "error"
    assert sweep.classify(0, good.replace("done = 10", "done = 9"), 3)[0] == "error"
    assert sweep.classify(1, "FATAL: calibration failed: P_IN 3.9 uW", 3)[0] == "calibration_failed"
    assert sweep.classify(1, "FATAL: no switch into charging within 23 periods", 3)[0] == "no_event"
    assert sweep.classify(1, good, 3)[0] == "error"
