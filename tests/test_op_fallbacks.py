import pytest

import op_fallbacks


def test_counts_each_transient_fallback():
    log = "Circuit: powerup\nNote: Starting dynamic gmin stepping\nNote: Transient op started\n" \
          "Note: Transient op finished successfully\n"
    assert op_fallbacks.fallbacks(log) == 1
    assert op_fallbacks.fallbacks(log + log) == 2


def test_a_converged_operating_point_counts_none():
    log = "Circuit: powerup\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert op_fallbacks.fallbacks(log) == 0


def test_an_empty_or_foreign_log_fails():
    with pytest.raises(ValueError):
        op_fallbacks.fallbacks("")
    with pytest.raises(ValueError):
        op_fallbacks.fallbacks("make: nothing to be done\n")
