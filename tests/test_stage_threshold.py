"""stage_threshold bench and its post script, on stand-in stages whose thresholds and release steps are known."""

import shutil
from pathlib import Path

import pytest

import threshold_bench
from threshold_bench import BenchFailed

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "stage_threshold.sp"
POST = ROOT / "benches" / "stage_threshold.py"
CASES = ROOT / "tests" / "cases" / "stage_threshold"
NAMES = ["mv", "error_lsb", "release_mv"]

# thresholds (V) and gate steps (mV) written into the stand-ins
STAND_INS = {
    "quarter_low": (0.2937, 3.7),
    "quarter_high": (0.8829, -2.3),
    "three_quarter_low": (0.2937, 1.4),
    "three_quarter_high": (0.8829, -5.1),
}


def resolution_mv(vdd: float) -> float:
    """One step of the bench's 16-step bisection."""
    return 1000 * vdd / 2**16


def post(folder: Path | None) -> tuple[int, dict[str, float], str]:
    return threshold_bench.post(POST, folder)


def stand_ins(quarter: str, three_quarter: str) -> list[Path]:
    return [CASES / f"{quarter}.spice", CASES / f"{three_quarter}.spice"]


def run_bench(folder: Path, cells: list[Path], vdd: float = 1.2) -> tuple[int, dict[str, float], str]:
    """Runs the bench on two stand-ins as signoff would, then its post script in the run's folder."""
    return threshold_bench.run_bench(DECK, POST, folder, cells, vdd)


# thresholds and release steps

@pytest.mark.parametrize("quarter, three_quarter", [
    ("quarter_low", "three_quarter_high"),
    ("quarter_high", "three_quarter_low"),
])
def test_thresholds_in_both_orders(tmp_path, quarter, three_quarter):
    status, figures, errors = run_bench(tmp_path, stand_ins(quarter, three_quarter))
    assert status == 0, errors
    assert sorted(figures) == sorted(f"{prefix}_{name}" for prefix in ("t2", "t6") for name in NAMES)
    assert figures["t2_mv"] == pytest.approx(1000 * STAND_INS[quarter][0], abs=resolution_mv(1.2))
    assert figures["t6_mv"] == pytest.approx(1000 * STAND_INS[three_quarter][0], abs=resolution_mv(1.2))


@pytest.mark.parametrize("quarter, three_quarter", [
    ("quarter_low", "three_quarter_high"),
    ("quarter_high", "three_quarter_low"),
])
def test_release_steps(tmp_path, quarter, three_quarter):
    # the stand-in gates also follow VIN_UP and SAMPLE, so a reading taken after the inputs move would show
    status, figures, errors = run_bench(tmp_path, stand_ins(quarter, three_quarter))
    assert status == 0, errors
    assert figures["t2_release_mv"] == pytest.approx(STAND_INS[quarter][1], abs=1e-3)
    assert figures["t6_release_mv"] == pytest.approx(STAND_INS[three_quarter][1], abs=1e-3)


# errors by hand: (293.7 - VDD/4) / 150 and (882.9 - 3 VDD/4) / 150, VDD in mV
@pytest.mark.parametrize("vdd, t2_error, t6_error", [
    (1.08, (293.7 - 270) / 150, (882.9 - 810) / 150),
    (1.32, (293.7 - 330) / 150, (882.9 - 990) / 150),
])
def test_errors_at_the_corner_supply(tmp_path, vdd, t2_error, t6_error):
    status, figures, errors = run_bench(tmp_path, stand_ins("quarter_low", "three_quarter_high"), vdd)
    assert status == 0, errors
    assert figures["t2_mv"] == pytest.approx(293.7, abs=resolution_mv(vdd))
    assert figures["t6_mv"] == pytest.approx(882.9, abs=resolution_mv(vdd))
    assert figures["t2_error_lsb"] == pytest.approx(t2_error, abs=resolution_mv(vdd) / 150)
    assert figures["t6_error_lsb"] == pytest.approx(t6_error, abs=resolution_mv(vdd) / 150)


# stages that never switch in 0 to VDD, or switch the wrong way

@pytest.mark.parametrize("quarter, three_quarter, failed, kept", [
    ("quarter_never", "three_quarter_high", "t2", "t6"),
    ("quarter_rising", "three_quarter_high", "t2", "t6"),
    ("quarter_low", "three_quarter_never", "t6", "t2"),
])
def test_a_stage_that_never_switches_fails(tmp_path, quarter, three_quarter, failed, kept):
    status, figures, errors = run_bench(tmp_path, stand_ins(quarter, three_quarter))
    assert status != 0
    assert "never switches" in errors
    assert not [name for name in figures if name.startswith(failed)]
    assert sorted(figures) == sorted(f"{kept}_{name}" for name in NAMES)


# post script on its own

def test_post_on_good_data(tmp_path):
    shutil.copy(CASES / "data_good.txt", tmp_path / "stage_threshold.txt")
    status, figures, errors = post(tmp_path)
    assert status == 0, errors

    # middle of the last of 14 steps at 1.2 V, in mV
    t2 = 1200 * 4000.5 / 16384
    t6 = 1200 * 12500.5 / 16384
    assert figures["t2_mv"] == pytest.approx(t2, abs=1e-4)
    assert figures["t6_mv"] == pytest.approx(t6, abs=1e-4)
    assert figures["t2_error_lsb"] == pytest.approx((t2 - 300) / 150, abs=1e-5)
    assert figures["t6_error_lsb"] == pytest.approx((t6 - 900) / 150, abs=1e-5)
    assert figures["t2_release_mv"] == pytest.approx(0.615, abs=1e-4)
    assert figures["t6_release_mv"] == pytest.approx(-0.25, abs=1e-4)


@pytest.mark.parametrize("case", [
    "garbled", "truncated", "few_codes", "half_code", "repeated", "no_supply", "not_finite",
])
def test_post_fails_on_a_garbled_file(tmp_path, case):
    shutil.copy(CASES / f"data_{case}.txt", tmp_path / "stage_threshold.txt")
    status, figures, _ = post(tmp_path)
    assert status != 0
    assert figures == {}


def test_post_fails_on_an_unfinished_bisection(tmp_path):
    shutil.copy(CASES / "data_unfinished.txt", tmp_path / "stage_threshold.txt")
    status, figures, errors = post(tmp_path)
    assert status != 0
    assert "not on one step" in errors
    assert sorted(figures) == sorted(f"t2_{name}" for name in NAMES)


# OUT at exactly VDD/2 with the input at 0 V, then with it at VDD
@pytest.mark.parametrize("case, failed, kept", [
    ("zero_at_half", "t2", "t6"),
    ("vdd_at_half", "t6", "t2"),
])
def test_post_fails_on_a_bracket_at_half_supply(tmp_path, case, failed, kept):
    shutil.copy(CASES / f"data_{case}.txt", tmp_path / "stage_threshold.txt")
    status, figures, errors = post(tmp_path)
    assert status != 0
    assert "never switches" in errors
    assert sorted(figures) == sorted(f"{kept}_{name}" for name in NAMES)


# codes -1 and 0 for the 1/4 stage, 16384 and 16385 of 16384 for the 3/4 stage
def test_post_fails_on_codes_outside_the_range(tmp_path):
    shutil.copy(CASES / "data_outside.txt", tmp_path / "stage_threshold.txt")
    status, figures, errors = post(tmp_path)
    assert status != 0
    assert errors.count("outside 0 to 16384") == 2
    assert figures == {}


# both threshold benches' post scripts, on a data file that is empty or missing and without their folder

POSTS = [(POST, "stage_threshold.txt"), (ROOT / "benches" / "neuron_threshold.py", "neuron_threshold.txt")]


@pytest.mark.parametrize("script, data", POSTS, ids=lambda value: getattr(value, "stem", value))
def test_post_fails_on_an_empty_file(tmp_path, script, data):
    (tmp_path / data).write_text("")
    status, figures, _ = threshold_bench.post(script, tmp_path)
    assert status != 0
    assert figures == {}


@pytest.mark.parametrize("script, data", POSTS, ids=lambda value: getattr(value, "stem", value))
def test_post_fails_without_a_file(tmp_path, script, data):
    status, figures, errors = threshold_bench.post(script, tmp_path)
    assert status != 0
    assert figures == {}
    assert "cannot read" in errors


@pytest.mark.parametrize("script, data", POSTS, ids=lambda value: getattr(value, "stem", value))
def test_post_fails_without_its_folder(script, data):
    status, figures, errors = threshold_bench.post(script, None)
    assert status != 0
    assert figures == {}
    assert "SIGNOFF_DIR" in errors


# cells missing from the run

def test_bench_fails_without_a_stage(tmp_path):
    with pytest.raises(BenchFailed):
        run_bench(tmp_path, [CASES / "quarter_low.spice"])
