# Extended Monte Carlo summary

import pytest

from gimstimlib import mc


def test_summary_counts_samples_inside_the_bounds():
    s = mc.summarise("dnl_min", [-0.2, -0.51, -0.49, -0.5], (-0.5, None))
    assert (s.count, s.inside) == (4, 3)
    assert s.lowest == -0.51 and s.highest == -0.2


def test_summary_finds_extremes_in_either_order():
    forward = mc.summarise("dnl_max", [0.1, 0.3, 0.2])
    backward = mc.summarise("dnl_max", [0.2, 0.3, 0.1])
    assert forward.highest == backward.highest == 0.3
    assert forward.lowest == backward.lowest == 0.1


def test_summary_of_nothing_fails():
    with pytest.raises(ValueError):
        mc.summarise("dnl_max", [])


def test_limits_come_from_the_locked_rows():
    bounds = mc.limits()
    assert bounds["dnl_max"] == (None, 0.5)
    assert bounds["dnl_min"] == (-0.5, None)


def test_limits_without_dnl_rows_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(RuntimeError):
        mc.limits(path)
