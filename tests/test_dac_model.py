# DAC model check tests

from pathlib import Path

import pytest

from gimstimlib.checks import dac_model

CASES = Path(__file__).parent / "cases" / "dac_model"

# The case files were written with a unit current of exactly 8 uA
UNIT = 8e-6


def check_case(name):
    result = dac_model.check_file(CASES / name, UNIT)
    print(f"{name}: {result.worst_lsb:+.4f} LSB at code {result.worst_code}, "
          f"{'pass' if result.passed else 'fail'}")
    return result


# Limit

def test_just_inside_limit_passes():
    result = check_case("inside_limit.txt")
    assert result.passed
    assert result.worst_code == 37
    assert result.worst_lsb == pytest.approx(0.49, abs=1e-6)


def test_just_past_limit_fails():
    result = check_case("past_limit.txt")
    assert not result.passed
    assert result.worst_code == 37
    assert result.worst_lsb == pytest.approx(0.51, abs=1e-6)


def test_just_past_limit_below_zero_fails():
    result = check_case("past_limit_low.txt")
    assert not result.passed
    assert result.worst_lsb == pytest.approx(-0.51, abs=1e-6)


# Worst error in both orders

def test_worst_error_first():
    result = check_case("worst_first.txt")
    assert (result.worst_code, round(result.worst_lsb, 6)) == (20, -0.45)


def test_worst_error_last():
    result = check_case("worst_last.txt")
    assert (result.worst_code, round(result.worst_lsb, 6)) == (45, -0.45)


# Swapped bits

@pytest.mark.parametrize("name", ["swapped_bits_3_4.txt", "swapped_bits_3_4_reversed.txt"])
def test_swapped_bits_fail(name):
    result = check_case(name)
    assert not result.passed
    assert (result.worst_code, round(result.worst_lsb, 6)) == (8, 8.0)


def test_swapped_bits_fail_on_the_command_line(capsys):
    code = dac_model.main(["--currents", str(CASES / "swapped_bits_3_4.txt"), "--unit-ua", "8"])
    assert code == 1
    assert "FAIL" in capsys.readouterr().out


# Bad inputs

@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "garbled.txt", "nan.txt", "short.txt"])
def test_bad_data_file_fails(name):
    with pytest.raises(dac_model.DataError):
        check_case(name)
    assert dac_model.main(["--currents", str(CASES / name), "--unit-ua", "8"]) == 2


@pytest.mark.parametrize("unit", [0.0, -8e-6, float("nan")])
def test_bad_unit_current_fails(unit):
    with pytest.raises(dac_model.DataError):
        dac_model.check_file(CASES / "inside_limit.txt", unit)


def test_failed_unit_simulation_fails(tmp_path, monkeypatch):
    def failing(workdir):
        raise RuntimeError("ngspice failed on unit.sp")

    monkeypatch.setattr(dac_model, "simulate_dac",
                        lambda workdir: ({"lsb_ua": 8.0}, CASES / "inside_limit.txt"))
    monkeypatch.setattr(dac_model, "simulate_unit", failing)
    assert dac_model.main(["--workdir", str(tmp_path)]) == 2


def test_stale_data_file_is_not_read(tmp_path, monkeypatch):
    data = tmp_path / "dnl" / dac_model.DATA_FILE
    data.parent.mkdir(parents=True)
    data.write_text((CASES / "inside_limit.txt").read_text())

    # Stand in for a bench that printed figures but wrote no data
    monkeypatch.setattr(dac_model.benches, "run_bench", lambda *args, **kwargs: {"lsb_ua": 8.0})
    monkeypatch.setattr(dac_model, "simulate_unit", lambda workdir: UNIT)
    assert dac_model.main(["--workdir", str(tmp_path)]) == 2
    assert not data.exists()


# Schematic at tt

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("dac_model")
    print(f"running the DAC model check at tt in {workdir}")
    result, found = dac_model.run(workdir)
    dac_model.report(result)
    return result, found, dac_model.read_currents(workdir / "dnl" / dac_model.DATA_FILE)


def test_schematic_matches_unit_model(schematic):
    result, _, _ = schematic
    assert result.passed


def test_bench_matches_hand_calculation(schematic):
    # LSB 8 uA and full scale 63 x 8 uA = 504 uA. A 3 % window catches a
    # factor of 2, and the single-bit codes catch a swapped bit.
    _, found, currents = schematic
    print(f"lsb_ua = {found['lsb_ua']:g}, fs_ua = {found['fs_ua']:g}")
    assert found["lsb_ua"] == pytest.approx(8.0, rel=0.03)
    assert found["fs_ua"] == pytest.approx(504.0, rel=0.03)
    for bit in range(6):
        assert currents[1 << bit] == pytest.approx((1 << bit) * 8e-6, rel=0.03), f"bit {bit}"
    assert abs(currents[0]) < 0.01 * 8e-6
