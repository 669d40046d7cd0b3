# Checks shared by the charge and residual tests

import math

import pytest


def check_mismatch(figures, suffix):
    """The printed mismatch is the one of the printed charges."""
    cathodic, anodic = figures[f"q_cathodic{suffix}_nc"], figures[f"q_anodic{suffix}_nc"]
    expected = 100 * abs(cathodic - anodic) / ((cathodic + anodic) / 2)

    # signoff prints five significant digits, so each charge is rounded by up to half of the fifth
    rounding = 10 ** (math.floor(math.log10(cathodic)) - 4) / 2
    tolerance = 100 * 2 * rounding / ((cathodic + anodic) / 2)
    printed = figures[f"mismatch{suffix}_pct"]
    print(f"{printed:g} % printed, {expected:g} % from the printed charges, within {tolerance:.4f} %")
    assert printed == pytest.approx(expected, abs=tolerance)


def check_capacitor(figures, suffix, capacitance):
    """The load starts discharged, so the cathodic phase leaves -Q/C on it."""
    expected = -figures[f"q_cathodic{suffix}_nc"] * 1e-9 / capacitance
    print(f"{figures[f'capacitor_cathodic{suffix}_v']:g} V against {expected:g} V")
    assert figures[f"capacitor_cathodic{suffix}_v"] == pytest.approx(expected, rel=0.01)


def check_plateau(figures, suffix):
    """160 us of the plateau current is the phase's charge, within the charge of the edges."""
    for phase in ("cathodic", "anodic"):
        assert figures[f"{phase}{suffix}_ua"] * 160e-3 == pytest.approx(figures[f"q_{phase}{suffix}_nc"], rel=0.002)
