import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import efficiency_vs_power as plot


def write_run(spec, bench, folder, text):
    path = spec / bench / folder
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


def test_transistor_points_read_corner_and_battery(tmp_path):
    write_run(tmp_path, "charge_4u", "ss_0C_1v62", "p_in_uw = 4.01\nefficiency_pct = 62.5\n")
    write_run(tmp_path, "charge_2u", "ff_70C_1v98_vbat_2.5", "efficiency_pct = 27.4\n")
    points = sorted(plot.transistor_points(tmp_path))
    assert points == [(2.0, "ff_70C_1v98", 2.5, 27.4), (4.0, "ss_0C_1v62", None, 62.5)]


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path, "charge_4u", "tt_27C_1v80", "efficiency_pct = 6x.2\n")
    with pytest.raises(plot.PlotError):
        plot.transistor_points(tmp_path)


def test_missing_efficiency_fails(tmp_path):
    write_run(tmp_path, "charge_4u", "tt_27C_1v80", "p_in_uw = 4.0\n")
    with pytest.raises(plot.PlotError):
        plot.transistor_points(tmp_path)


def test_unknown_corner_fails(tmp_path):
    write_run(tmp_path, "charge_4u", "nokit_27C", "efficiency_pct = 50\n")
    with pytest.raises(plot.PlotError):
        plot.transistor_points(tmp_path)


def test_model_points_take_the_chosen_n(tmp_path):
    (tmp_path / "efficiency_vs_n.csv").write_text(
        "# header\npower_uw,corner,n_reso,efficiency_pct,windows_ended_by_done,timeouts,status\n"
        "4,tt,2,61.0,10,0,ok\n4,tt,3,58.0,10,0,ok\n2,tt,3,40.0,10,0,ok\n2,tt,4,45.0,10,0,ok\n")
    (tmp_path / "choice.csv").write_text(
        "# header\npower_uw,n_reso,worst_efficiency_pct,worst_corner,zcd_code,osc_code,delay_code,status\n"
        "4,3,58.0,tt,4,8,2,ok\n2,4,45.0,tt,8,8,2,ok\n")
    points = plot.model_points(tmp_path / "efficiency_vs_n.csv", tmp_path / "choice.csv")
    assert sorted(points) == [(2.0, "tt", 45.0), (4.0, "tt", 58.0)]


def test_model_points_take_the_chosen_codes(tmp_path):
    (tmp_path / "efficiency_vs_n.csv").write_text(
        "# header\npower_uw,corner,n_reso,zcd_code,osc_code,efficiency_pct,status\n"
        "4,tt,4,4,8,56.0,ok\n4,tt,4,8,8,53.0,ok\n4,tt,4,8,10,52.0,ok\n")
    (tmp_path / "choice.csv").write_text(
        "# header\npower_uw,n_reso,worst_efficiency_pct,worst_corner,zcd_code,osc_code,delay_code,status\n"
        "4,4,53.0,tt,8,8,2,ok\n")
    assert plot.model_points(tmp_path / "efficiency_vs_n.csv", tmp_path / "choice.csv") == [(4.0, "tt", 53.0)]
