import pytest

import tracker_check as check


def record(event, n, received=100.0, net=30.0, timeout=0):
    return {"event": event, "n_reso": n, "zcd_code": 8, "osc_code": 8, "delay_code": 2, "pk_code": 4, "below": 0,
            "reading": -1, "timeout": timeout, "done": 1 - timeout, "periods": float(n), "trough_mv": 400.0,
            "vc_switch_mv": 50.0, "open_ua": -20.0, "received_pj": received, "battery_pj": net + 10, "net_pj": net}


def line(fields):
    return "record " + " ".join(f"{name}={value}" for name, value in fields.items())


def segment(ns, **kw):
    return [record(k, n, **kw) for k, n in enumerate(ns, start=1)]


def test_record_line_round_trip():
    fields = record(3, 5)
    assert check.parse_record(line(fields)) == fields


@pytest.mark.parametrize("text", [
    line({k: v for k, v in record(1, 5).items() if k != "net_pj"}),
    line(record(1, 5)).replace("n_reso=5", "n_reso=5.5"),
    line(record(1, 5)).replace("net_pj=30.0", "net_pj=nan"),
    line(record(1, 5)) + " extra=1",
    line(record(1, 5)) + " n_reso=5",
    "record",
])
def test_garbled_record_fails(text):
    with pytest.raises(check.CheckError):
        check.parse_record(text)


def test_output_with_failure_or_gap_fails():
    good = line(record(1, 5)) + "\n" + line(record(2, 5)) + "\nevents = 2\n"
    figures, records = check.parse_output(good)
    assert figures["events"] == 2 and len(records) == 2
    with pytest.raises(check.CheckError):
        check.parse_output(good + "FATAL: model/rigtank_model.sv:1: no switch\n")
    with pytest.raises(check.CheckError):
        check.parse_output(line(record(2, 5)))
    with pytest.raises(check.CheckError):
        check.parse_output(good + "p_in_uw = 1.0uW\n")


def test_settling_known_answer():
    # N moves at events 1 to 4 and holds at 9 from event 5 on
    ns = [5, 6, 7, 8] + [9] * 26
    assert check.settling(segment(ns)) == (4, True)
    assert check.settling(segment([9] * 30)) == (0, True)


def test_late_move_is_not_settled():
    ns = [5] * 25 + [6] * 5
    assert check.settling(segment(ns)) == (30, False)


def test_reversals_in_both_orders():
    assert check.reversals(segment([5, 5, 3, 3, 4, 4])) == 1
    assert check.reversals(segment([4, 4, 3, 3, 5, 5])) == 1
    assert check.reversals(segment([5, 6, 7, 8, 9])) == 0
    assert check.reversals(segment([9, 8, 7, 5])) == 0
    assert check.reversals(segment([5, 6, 5, 6])) == 2


def test_efficiency_after_settling_skips_the_first_event_from_reset():
    records = segment([5] * 12)
    records[0]["net_pj"] = -100.0
    result = check.assess(records, reference=25.0, first_from_reset=True)
    assert result["efficiency_pct"] == pytest.approx(30.0)
    assert result["shortfall_pp"] == pytest.approx(5.0)
    result = check.assess(records, reference=25.0, first_from_reset=False)
    assert result["efficiency_pct"] == pytest.approx(100 * (9 * 30 - 100) / 1000)


def test_unsettled_segment_takes_its_last_ten_events():
    records = segment([5] * 25 + [6] * 5)
    for r in records[-10:]:
        r["net_pj"] = 10.0
    result = check.assess(records, reference=20.0, first_from_reset=True)
    assert not result["settled"] and result["settle_events"] == 30
    assert result["shortfall_pp"] == pytest.approx(-10.0)


def test_short_segment_fails():
    with pytest.raises(check.CheckError):
        check.assess(segment([5] * 8), reference=20.0, first_from_reset=True)


def case(settle_reset=2, settle_up=3, settle_down=4, reversals=0, timeouts=0, shortfall=-1.0):
    base = {"settled": True, "not_done": timeouts, "final_n": 5, "efficiency_pct": 20.0, "reference_pct": 21.0}
    return [
        {**base, "kind": "reset", "run": "reset_1u", "settle_events": settle_reset, "reversals": reversals,
         "timeouts": 0, "not_done": 0, "shortfall_pp": shortfall},
        {**base, "kind": "reset", "run": "step", "settle_events": 1, "reversals": 0, "timeouts": 0,
         "not_done": 0, "shortfall_pp": 0.5},
        {**base, "kind": "step_up", "run": "step", "settle_events": settle_up, "reversals": 0,
         "timeouts": timeouts, "shortfall_pp": 0.2},
        {**base, "kind": "step_down", "run": "step", "settle_events": settle_down, "reversals": 0,
         "timeouts": 0, "not_done": 0, "shortfall_pp": 0.1},
    ]


def test_worst_over_levels_in_both_orders():
    first = case(settle_reset=12, reversals=1, shortfall=-3.0)
    second = case(settle_up=9, timeouts=2, shortfall=-0.5)
    for cases in ({-0.1: first, 0.1: second}, {-0.1: second, 0.1: first}):
        figures = check.worst(cases)
        assert figures["settle_reset_events"] == 12
        assert figures["settle_step_up_events"] == 9
        assert figures["settle_step_down_events"] == 4
        assert figures["reversals"] == 1
        assert figures["step_timeouts"] == 2
        assert figures["windows_not_done"] == 2
        assert figures["efficiency_shortfall_pp"] == -3.0


def test_case_without_a_step_segment_fails():
    with pytest.raises(check.CheckError):
        check.worst({0.0: [s for s in case() if s["kind"] != "step_down"]})


def listing(n_rows=15, digest=None):
    eight = ",".join(["1"] * 8)
    lines = [f"table_n n_reso={n} band=2 top=3 next={eight} zcd_code={','.join(['6'] * 4 + ['11'] * 4)} osc_code={eight} "
             f"delay_code={','.join(['2'] * 8)}" for n in range(1, n_rows + 1)]
    lines.append("table_power power_uw=2 n_reso=5 zcd_code=8 osc_code=8 delay_code=2 emf_mv=38.61")
    digest = digest or check.table_digest(lines)
    return "\n".join(["table_source tools/sweep.py on commit 0000000", f"table_digest {digest}",
                      "table_default n_reso=5 reading=3", *lines]) + "\n"


def test_table_listing():
    table = check.read_table(listing())
    assert table["default"] == 5 and table["default_reading"] == 3 and sorted(table["rows"]) == list(range(1, 16))
    assert table["rows"][4]["zcd_code"] == [6, 6, 6, 6, 11, 11, 11, 11] and table["rows"][4]["next"] == [1] * 8
    assert table["powers"][2.0] == {"n_reso": 5, "zcd_code": 8, "osc_code": 8, "delay_code": 2, "emf_mv": 38.61}


def relisted(text):
    """A listing edited after its digest, with the digest made to match again."""
    lines = [line for line in text.splitlines() if line.startswith(("table_n ", "table_power "))]
    return text.replace(text.split("\n")[1], f"table_digest {check.table_digest(lines)}")


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("table_default n_reso=5 reading=3\n", ""),
    lambda text: text.replace("n_reso=5 reading=3", "n_reso=5"),
    lambda text: relisted(text.replace(" emf_mv=38.61", "")),
    lambda text: relisted(text.replace(" emf_mv=38.61", " emf_mv=38.6.1")),
    lambda text: relisted(text.replace("zcd_code=6,6,6,6,11,11,11,11", "zcd_code=6,6,6,6,11,11,11", 1)),
])
def test_garbled_table_listing_fails(edit):
    with pytest.raises(check.CheckError):
        check.read_table(edit(listing()))


def test_table_listing_wrong_digest_or_rows_fails():
    with pytest.raises(check.CheckError):
        check.read_table(listing(digest="0123456789abcdef"))
    with pytest.raises(check.CheckError):
        check.read_table(listing(n_rows=14))


def test_power_names():
    assert [check.power_name(p) for p in (1.0, 1.4, 2.8, 4.0)] == ["1u", "1u4", "2u8", "4u"]
