"""neuron_threshold bench and its post script on stand-in blocks, and the generator of both threshold benches."""

import subprocess
import sys
from pathlib import Path

import pytest

import threshold_bench
from threshold_bench import BenchFailed

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
DECK = BENCHES / "neuron_threshold.sp"
POST = BENCHES / "neuron_threshold.py"
CASES = ROOT / "tests" / "cases" / "neuron_threshold"

NEURONS = ["neuron1_t2", "neuron1_t6", "neuron0_t1", "neuron0_t3", "neuron0_t5", "neuron0_t7"]
STEPS = {"neuron1_t2": 2, "neuron1_t6": 6, "neuron0_t1": 1, "neuron0_t3": 3, "neuron0_t5": 5, "neuron0_t7": 7}
BLOCKS = ["neuron1", "neuron0", "quarter", "three_quarter"]

# thresholds (V), release step and excursion past the park rail (mV) written into the stand-ins
STAND_INS = {
    "neuron1_late": ({"neuron1_t2": 0.3162, "neuron1_t6": 0.9123}, -0.8, 20.8),
    "neuron1_early": ({"neuron1_t2": 0.2811, "neuron1_t6": 0.8712}, 0.6, 0.0),
    "neuron0_outward": ({"neuron0_t1": 0.1650, "neuron0_t3": 0.4637, "neuron0_t5": 0.7624, "neuron0_t7": 1.0611},
                        -1.3, 36.3),
    "neuron0_inward": ({"neuron0_t1": 0.1452, "neuron0_t3": 0.4464, "neuron0_t5": 0.7476, "neuron0_t7": 1.0488},
                       0.9, 0.0),
    "quarter_early": ({"quarter": 0.2937}, 3.7, 15.7),
    "quarter_late": ({"quarter": 0.3075}, -2.3, 0.0),
    "three_quarter_early": ({"three_quarter": 0.8829}, 1.4, 7.4),
    "three_quarter_late": ({"three_quarter": 0.9004}, -5.1, 0.0),
}

# Neuron.1 decides after the inverters and every gate is kicked past its rail, or first with every kick inward
LATE = ["neuron1_late", "neuron0_outward", "quarter_early", "three_quarter_early"]
EARLY = ["neuron1_early", "neuron0_inward", "quarter_late", "three_quarter_late"]


def resolution_mv(vdd: float) -> float:
    """One step of the bench's 16-step bisection."""
    return 1000 * vdd / 2**16


def post(folder: Path | None) -> tuple[int, dict[str, float], str]:
    return threshold_bench.post(POST, folder)


def run_bench(folder: Path, stand_ins: list[str], vdd: float = 1.2) -> tuple[int, dict[str, float], str]:
    """Runs the bench on stand-in blocks as signoff would, then its post script in the run's folder."""
    return threshold_bench.run_bench(DECK, POST, folder, [CASES / f"{name}.spice" for name in stand_ins], vdd)


def thresholds(stand_ins: list[str]) -> dict[str, float]:
    return {name: volts for stand_in in stand_ins for name, volts in STAND_INS[stand_in][0].items()}


def names(neurons: list[str], blocks: list[str], inverters: list[str], distances: list[str]) -> list[str]:
    """The figures the post script prints for the given Neuron instances, blocks, inverters and steps."""
    found = [f"{neuron}_{kind}" for neuron in neurons for kind in ("mv", "error_lsb")]
    found += ["neuron1_release_mv", "neuron0_release_mv"]
    found += [{"quarter": "quarter_t2_mv", "three_quarter": "three_quarter_t6_mv"}[name] for name in inverters]
    found += [f"{step}_distance_mv" for step in distances]
    return sorted(found + [f"{block}_excursion_mv" for block in blocks])


EVERY = names(NEURONS, BLOCKS, ["quarter", "three_quarter"], ["t2", "t6"])


# thresholds and distances

@pytest.mark.parametrize("stand_ins", [LATE, EARLY], ids=["neuron1_late", "neuron1_early"])
def test_thresholds_and_distances_in_both_orders(tmp_path, stand_ins):
    status, figures, errors = run_bench(tmp_path, stand_ins)
    assert status == 0, errors
    assert sorted(figures) == EVERY

    known = thresholds(stand_ins)
    for name in NEURONS:
        assert figures[f"{name}_mv"] == pytest.approx(1000 * known[name], abs=resolution_mv(1.2)), name
    assert figures["quarter_t2_mv"] == pytest.approx(1000 * known["quarter"], abs=resolution_mv(1.2))
    assert figures["three_quarter_t6_mv"] == pytest.approx(1000 * known["three_quarter"], abs=resolution_mv(1.2))

    # each side is within half a step of its own
    t2 = 1000 * (known["neuron1_t2"] - known["quarter"])
    t6 = 1000 * (known["neuron1_t6"] - known["three_quarter"])
    assert figures["t2_distance_mv"] == pytest.approx(t2, abs=resolution_mv(1.2))
    assert figures["t6_distance_mv"] == pytest.approx(t6, abs=resolution_mv(1.2))
    late = stand_ins[0] == "neuron1_late"
    assert (t2 > 0) == late and (t6 > 0) == late


# errors by hand against k VDD / 8 at 1.32 V, in LSB of 150 mV
def test_errors_at_the_corner_supply(tmp_path):
    status, figures, errors = run_bench(tmp_path, LATE, 1.32)
    assert status == 0, errors
    known = thresholds(LATE)
    for name, step in STEPS.items():
        assert figures[f"{name}_mv"] == pytest.approx(1000 * known[name], abs=resolution_mv(1.32)), name
        error = (1000 * known[name] - 1320 * step / 8) / 150
        assert figures[f"{name}_error_lsb"] == pytest.approx(error, abs=resolution_mv(1.32) / 150), name


# release steps and excursions

@pytest.mark.parametrize("stand_ins", [LATE, EARLY], ids=["neuron1_late", "neuron1_early"])
def test_release_steps(tmp_path, stand_ins):
    # the stand-in gates follow the inputs too, so a reading taken after they move would show
    status, figures, errors = run_bench(tmp_path, stand_ins)
    assert status == 0, errors
    assert figures["neuron1_release_mv"] == pytest.approx(STAND_INS[stand_ins[0]][1], abs=1e-3)
    assert figures["neuron0_release_mv"] == pytest.approx(STAND_INS[stand_ins[1]][1], abs=1e-3)


@pytest.mark.parametrize("stand_ins", [LATE, EARLY], ids=["outward", "inward"])
def test_excursions_in_both_senses(tmp_path, stand_ins):
    # Outward kicks read as the kick and the release step that the gate still holds. The kicks at 300 ns,
    # before the read-out, are larger and must not show. Inward kicks leave the gate on its rail.
    status, figures, errors = run_bench(tmp_path, stand_ins)
    assert status == 0, errors
    for block, stand_in in zip(BLOCKS, stand_ins):
        assert figures[f"{block}_excursion_mv"] == pytest.approx(STAND_INS[stand_in][2], abs=1e-3), block


# stand-ins that never switch in 0 to VDD, or switch the wrong way

# Such a threshold prints no figure, so its rows fail for want of a value, while the run and its other
# figures stand.

@pytest.mark.parametrize("neuron1", ["neuron1_never", "neuron1_rising"])
def test_a_neuron1_that_never_switches_prints_no_figure(tmp_path, neuron1):
    status, figures, errors = run_bench(tmp_path, [neuron1, *LATE[1:]])
    assert status == 0
    assert errors.count("never switches") == 2
    assert sorted(figures) == names(NEURONS[2:], BLOCKS, ["quarter", "three_quarter"], [])


def test_a_neuron0_step_that_never_switches_prints_no_figure(tmp_path):
    status, figures, errors = run_bench(tmp_path, ["neuron1_late", "neuron0_t7_never", *LATE[2:]])
    assert status == 0
    assert "neuron0_t7: OUT is" in errors and errors.count("never switches") == 1
    assert sorted(figures) == names(NEURONS[:5], BLOCKS, ["quarter", "three_quarter"], ["t2", "t6"])


def test_bench_fails_without_a_block(tmp_path):
    with pytest.raises(BenchFailed):
        run_bench(tmp_path, [name for name in LATE if name != "neuron0_outward"])


# post script on hand-written data

def data(folder: Path, changes: dict[str, str | None] | None = None, extra: list[str] | None = None) -> None:
    """data_good.txt in the run's folder, with some values changed (None drops the line) and lines added."""
    changes = changes or {}
    text = (CASES / "data_good.txt").read_text()
    assert set(changes) <= {line.split()[0] for line in text.splitlines()}, changes
    lines = []
    for line in text.splitlines():
        name = line.split()[0]
        if name in changes:
            if changes[name] is None:
                continue
            line = f"{name} {changes[name]}"
        lines.append(line)
    (folder / "neuron_threshold.txt").write_text("\n".join(lines + (extra or [])) + "\n")


def middle_mv(below: int) -> float:
    return 1200 * (below + 0.5) / 16384


def test_post_on_good_data(tmp_path):
    data(tmp_path)
    status, figures, errors = post(tmp_path)
    assert status == 0, errors
    assert sorted(figures) == EVERY

    belows = {"neuron1_t2": 4200, "neuron1_t6": 12400, "neuron0_t1": 2100, "neuron0_t3": 6200, "neuron0_t5": 10300,
              "neuron0_t7": 14400}
    for name, below in belows.items():
        assert figures[f"{name}_mv"] == pytest.approx(middle_mv(below), abs=1e-4)
        error = (middle_mv(below) - 1200 * STEPS[name] / 8) / 150
        assert figures[f"{name}_error_lsb"] == pytest.approx(error, abs=1e-5)
    assert figures["quarter_t2_mv"] == pytest.approx(middle_mv(4050), abs=1e-4)
    assert figures["three_quarter_t6_mv"] == pytest.approx(middle_mv(12350), abs=1e-4)
    assert figures["t2_distance_mv"] == pytest.approx(1200 * 150 / 16384, abs=1e-4)
    assert figures["t6_distance_mv"] == pytest.approx(1200 * 50 / 16384, abs=1e-4)

    # releases from neuron1_t2 and neuron0_t1, the largest excursion of each block over its gates and both runs
    assert figures["neuron1_release_mv"] == pytest.approx(-0.95, abs=1e-4)
    assert figures["neuron0_release_mv"] == pytest.approx(-1.12, abs=1e-4)
    assert figures["neuron1_excursion_mv"] == pytest.approx(61.2, abs=1e-4)
    assert figures["neuron0_excursion_mv"] == pytest.approx(47.2, abs=1e-4)
    assert figures["quarter_excursion_mv"] == pytest.approx(54.4, abs=1e-4)
    assert figures["three_quarter_excursion_mv"] == pytest.approx(87.3, abs=1e-4)


# the larger kick on another gate and in the other run, each way round
@pytest.mark.parametrize("block, changes, expected", [
    ("neuron0", {"neuron0_t3_excursion_at_vdd_mv": "12.3", "neuron0_t7_excursion_at_zero_mv": "10.1"}, 12.3),
    ("neuron0", {"neuron0_t3_excursion_at_vdd_mv": "10.1", "neuron0_t7_excursion_at_zero_mv": "12.3"}, 12.3),
    ("neuron1", {"neuron1_t2_excursion_at_zero_mv": "73.4"}, 73.4),
    ("neuron1", {"neuron1_t2_excursion_at_zero_mv": "61.1"}, 61.2),
    ("quarter", {"quarter_excursion_at_zero_mv": "1.1", "quarter_excursion_at_vdd_mv": "54.4"}, 54.4),
    ("three_quarter", {"three_quarter_excursion_at_zero_mv": "-0.0004",
                       "three_quarter_excursion_at_vdd_mv": "-0.0007"}, 0.0),
])
def test_post_takes_the_largest_excursion(tmp_path, block, changes, expected):
    smaller = {f"neuron0_t{step}_excursion_at_vdd_mv": "0.5" for step in (1, 3, 5, 7)}
    data(tmp_path, (smaller if block == "neuron0" else {}) | changes)
    status, figures, errors = post(tmp_path)
    assert status == 0, errors
    assert figures[f"{block}_excursion_mv"] == pytest.approx(expected, abs=1e-4)


# a gate 1.001 mV inside its rail once its reset has closed fails its block, and one 1 mV inside passes
@pytest.mark.parametrize("name, moved, fails", [
    ("neuron1_t6_excursion_at_vdd_mv", "-1.001", True),
    ("neuron1_t6_excursion_at_vdd_mv", "-1.0", False),
    ("quarter_excursion_at_zero_mv", "-1.001", True),
    ("quarter_excursion_at_zero_mv", "-1.0", False),
])
def test_post_fails_on_a_gate_left_off_its_rail(tmp_path, name, moved, fails):
    block = name.split("_t")[0] if name.startswith("neuron") else "quarter"
    data(tmp_path, {name: moved})
    status, figures, errors = post(tmp_path)
    if fails:
        assert status != 0
        assert "inside its rail" in errors
        assert sorted(figures) == [name for name in EVERY if name != f"{block}_excursion_mv"]
    else:
        assert status == 0, errors
        assert sorted(figures) == EVERY


@pytest.mark.parametrize("changes, extra", [
    ({"neuron0_t1_release_mv": "0.6x5"}, []),
    ({"quarter_below_code": "4050 4051"}, []),
    ({name: None for name in ["three_quarter_excursion_at_zero_mv", "three_quarter_excursion_at_vdd_mv"]}, []),
    ({"codes": "16383"}, []),
    ({"neuron1_t6_below_code": "12400.5"}, []),
    ({}, ["neuron0_t5_below_code 10300"]),
    ({}, ["neuron0_t9_below_code 10300"]),
    ({"supply_v": "0"}, []),
    ({"neuron1_t2_excursion_at_vdd_mv": "nan"}, []),
    ({"quarter_excursion_at_vdd_mv": "inf"}, []),
], ids=["garbled", "three_words", "truncated", "few_codes", "half_code", "repeated", "unknown", "no_supply",
        "not_finite", "infinite"])
def test_post_fails_on_a_garbled_file(tmp_path, changes, extra):
    data(tmp_path, changes, extra)
    status, figures, _ = post(tmp_path)
    assert status != 0
    assert figures == {}


# 16384 codes, the fewest for 14 steps, and codes 0 and 16384 at the ends of the range
def test_post_on_the_edges_of_the_range(tmp_path):
    data(tmp_path, {"neuron0_t1_below_code": "0", "neuron0_t1_above_code": "1", "neuron0_t7_below_code": "16383",
                    "neuron0_t7_above_code": "16384"})
    status, figures, errors = post(tmp_path)
    assert status == 0, errors
    assert figures["neuron0_t1_mv"] == pytest.approx(middle_mv(0), abs=1e-4)
    assert figures["neuron0_t7_mv"] == pytest.approx(middle_mv(16383), abs=1e-4)


@pytest.mark.parametrize("changes, failed, message", [
    ({"neuron0_t1_below_code": "-1", "neuron0_t1_above_code": "0"}, "neuron0_t1", "outside 0 to 16384"),
    ({"neuron0_t7_below_code": "16384", "neuron0_t7_above_code": "16385"}, "neuron0_t7", "outside 0 to 16384"),
    ({"neuron0_t5_above_code": "10302"}, "neuron0_t5", "not on one step"),
    ({"neuron0_t5_above_code": "10300"}, "neuron0_t5", "not on one step"),
    ({"neuron0_t3_out_at_zero_v": "0.6"}, "neuron0_t3", "never switches"),
    ({"neuron0_t3_out_at_vdd_v": "0.6"}, "neuron0_t3", "never switches"),
])
def test_post_fails_on_a_search_that_did_not_close(tmp_path, changes, failed, message):
    # OUT at exactly VDD/2 is the bracket's limit on either side, and a threshold off the range is a
    # result that prints no figure, while a search that went wrong fails the run
    data(tmp_path, changes)
    status, figures, errors = post(tmp_path)
    assert (status == 0) == (message == "never switches")
    assert message in errors
    assert sorted(figures) == names([name for name in NEURONS if name != failed], BLOCKS,
                                    ["quarter", "three_quarter"], ["t2", "t6"])


@pytest.mark.parametrize("changes, inverters, distances", [
    ({"quarter_out_at_vdd_v": "0.7"}, ["three_quarter"], ["t6"]),
    ({"three_quarter_above_code": "12353"}, ["quarter"], ["t2"]),
])
def test_post_drops_a_distance_whose_inverter_failed(tmp_path, changes, inverters, distances):
    data(tmp_path, changes)
    status, figures, errors = post(tmp_path)
    assert (status == 0) == ("never switches" in errors)
    assert sorted(figures) == names(NEURONS, BLOCKS, inverters, distances)


def test_post_drops_a_distance_whose_neuron_failed(tmp_path):
    data(tmp_path, {"neuron1_t6_out_at_zero_v": "0.2"})
    status, figures, errors = post(tmp_path)
    assert status == 0 and "never switches" in errors
    assert sorted(figures) == names([name for name in NEURONS if name != "neuron1_t6"], BLOCKS,
                                    ["quarter", "three_quarter"], ["t2"])


# generator

def test_committed_decks_are_the_generated_ones(tmp_path):
    subprocess.run([sys.executable, str(BENCHES / "threshold_deck.py"), str(tmp_path)], check=True)
    for name in ("stage_threshold", "neuron_threshold"):
        written = (tmp_path / f"{name}.sp").read_text()
        assert written.splitlines()[0].endswith("generated by benches/threshold_deck.py")
        assert (BENCHES / f"{name}.sp").read_text() == written, f"{name}.sp differs from the generator's"
