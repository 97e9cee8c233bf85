import pytest

import tracker_check
import tracker_records as records

PRINTED = "".join(f"{name} = {value}\n" for name, value in zip(tracker_check.FIGURES, (12, 4, 15, 0, 0, 0, -1.25)))


def test_figures_read_in_full():
    figures = records.read_figures("a log line\n" + PRINTED)
    assert figures["settle_step_down_events"] == 15 and figures["efficiency_shortfall_pp"] == -1.25


@pytest.mark.parametrize("text", [
    PRINTED.replace("reversals = 0\n", ""),
    PRINTED + "reversals = 1\n",
    PRINTED.replace("reversals = 0", "reversals = none"),
    "",
])
def test_missing_repeated_or_garbled_figure_fails(text):
    with pytest.raises(records.RecordError):
        records.read_figures(text)


def test_rows_need_their_columns(tmp_path):
    path = tmp_path / "segments.csv"
    path.write_text(",".join(tracker_check.SEGMENT_FIELDS) + "\n" + ",".join(["1"] * len(tracker_check.SEGMENT_FIELDS)) + "\n")
    assert len(records.read_rows(path, tracker_check.SEGMENT_FIELDS)) == 1
    path.write_text(",".join(tracker_check.SEGMENT_FIELDS) + "\n" + ",".join(["1"] * 3) + "\n")
    with pytest.raises(records.RecordError):
        records.read_rows(path, tracker_check.SEGMENT_FIELDS)
    path.write_text(",".join(tracker_check.SEGMENT_FIELDS[:-1]) + "\n")
    with pytest.raises(records.RecordError):
        records.read_rows(path, tracker_check.SEGMENT_FIELDS)


def test_step_plot_needs_the_step_run(tmp_path):
    row = {"corner": "tt_27C_1v80", "run": "reset_1u", "level": "0", "event": "1", "n_reso": "5",
           "net_pj": "10", "received_pj": "50"}
    with pytest.raises(records.RecordError):
        records.step_plot(tmp_path / "step.png", [row], ["generator: test"])
    records.step_plot(tmp_path / "step.png", [{**row, "run": "step"}, {**row, "run": "step", "event": "2"}],
                      ["generator: test"])
    assert (tmp_path / "step.png").stat().st_size > 0
