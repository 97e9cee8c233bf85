import io
import json
from pathlib import Path

import pytest

import sequencer_energy as se

LIBRARY = (Path(__file__).parent / "cases" / "two_cells.lib").read_text()


def test_estimate_known_answer():
    counts = {"sky130_fd_sc_hd__inv_1": 3, "sky130_fd_sc_hd__dfrtp_1": 2}
    energy, leakage = se.estimate(LIBRARY, counts, 1.8, 0.0)
    # inverter 0.5 * (0.012 + 0.006), flop 0.5 * (0.035 + 0.010)
    assert energy == pytest.approx(3 * 0.009 + 2 * 0.0225)
    assert leakage == pytest.approx(3 * 0.5 + 2 * 2.0)


def test_net_capacitance_adds_half_cv_squared_per_cell():
    counts = {"sky130_fd_sc_hd__inv_1": 1}
    bare, _ = se.estimate(LIBRARY, counts, 1.8, 0.0)
    loaded, _ = se.estimate(LIBRARY, counts, 1.8, 10.0)
    assert loaded - bare == pytest.approx(0.5 * 10e-3 * 1.8 ** 2)


def test_missing_cell_fails():
    with pytest.raises(se.LibertyError):
        se.estimate(LIBRARY, {"sky130_fd_sc_hd__nand2_1": 1}, 1.8, 0.0)


def test_garbled_library_fails():
    with pytest.raises(se.LibertyError):
        se.estimate(LIBRARY.replace("1nW", "1pW"), {"sky130_fd_sc_hd__inv_1": 1}, 1.8, 0.0)
    with pytest.raises(se.LibertyError):
        se.estimate(LIBRARY.replace("cell_leakage_power : 0.5;", ""), {"sky130_fd_sc_hd__inv_1": 1}, 1.8, 0.0)
    with pytest.raises(se.LibertyError):
        se.cell_block(LIBRARY[:LIBRARY.index("cell (\"sky130_fd_sc_hd__dfrtp_1\")") + 60], "sky130_fd_sc_hd__dfrtp_1")


def test_mapped_cells_counts_and_refuses_generic_cells():
    netlist = {"modules": {"top": {"cells": {"a": {"type": "sky130_fd_sc_hd__inv_1"},
                                             "b": {"type": "sky130_fd_sc_hd__inv_1"},
                                             "c": {"type": "sky130_fd_sc_hd__dfrtp_1"}}}}}
    assert se.mapped_cells(io.StringIO(json.dumps(netlist))) == {"sky130_fd_sc_hd__inv_1": 2,
                                                                 "sky130_fd_sc_hd__dfrtp_1": 1}
    netlist["modules"]["top"]["cells"]["d"] = {"type": "$_DFF_P_"}
    with pytest.raises(se.LibertyError):
        se.mapped_cells(io.StringIO(json.dumps(netlist)))


def test_leakage_interpolation_in_both_orders():
    assert se.log_interpolate(1.0, 100.0, 0.0, 100.0, 50.0) == pytest.approx(10.0)
    assert se.log_interpolate(100.0, 1.0, 100.0, 0.0, 50.0) == pytest.approx(10.0)
    assert se.log_interpolate(1.0, 100.0, -40.0, 100.0, 100.0) == pytest.approx(100.0)
