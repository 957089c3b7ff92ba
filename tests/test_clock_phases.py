"""clock_phases bench and its post script: hand-written data files, and one margin at tt against the cells alone."""

import re
import shutil
import tomllib
from pathlib import Path

import pytest

from test_benches import ngspice
from threshold_bench import post as run_post

from dendrite import analysis
from dendrite.analysis import TT

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "clock_phases.sp"
POST = ROOT / "benches" / "clock_phases.py"
CONFIG = ROOT / "signoff" / "adc3.toml"
CASES = ROOT / "tests" / "cases" / "clock_phases"
NETLISTS = ROOT / "build" / "spice"
DATA = "clock_phases.txt"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)

MARGINS = ["pmos_release_margin_ps", "nmos_release_margin_ps", "latch_margin_ps", "reset_margin_ps"]
EDGES = ["resetb_edge_ps", "reset_edge_ps"]
DELAYS = [f"{phase}_delay_ps" for phase in (
    "latch_rise", "sample_rise", "sampleb_fall", "resetb_rise", "reset_fall",
    "latch_fall", "sample_fall", "sampleb_rise", "resetb_fall", "reset_rise",
)]
FIGURES = MARGINS + EDGES + [
    "resetb_rise_edge_ps", "resetb_fall_edge_ps", "reset_rise_edge_ps", "reset_fall_edge_ps", "largest_delay_ps",
] + DELAYS

# the slope-propagated estimate below came within 2% of the bench at tt
HAND_TOLERANCE = 0.10


def post(folder: Path | None) -> tuple[int, dict[str, float], str]:
    return run_post(POST, folder)


def post_on(case: str, folder: Path) -> tuple[int, dict[str, float], str]:
    shutil.copy(CASES / f"data_{case}.txt", folder / DATA)
    return post(folder)


def rows() -> dict[str, dict]:
    config = tomllib.loads(CONFIG.read_text())
    return {row["name"]: row for row in config["spec"] if row["figure"].startswith("clock_phases.")}


# post script on hand-written data

# SAMPLE ahead of SAMPLEB on both edges, RESETB ahead of RESET on the falling edge,
# RESETB's fall and RESET's rise the slower edges, the largest delay on the falling edge
def test_post_in_the_usual_order(tmp_path):
    status, figures, errors = post_on("order_a", tmp_path)
    assert status == 0, errors
    assert sorted(figures) == sorted(FIGURES)
    expected = {
        "pmos_release_margin_ps": 3940 - 2255,
        "nmos_release_margin_ps": 3940 - 2350.25,
        "latch_margin_ps": 24225 - 22292,
        "reset_margin_ps": 25840 - 24410,
        "resetb_edge_ps": 145.5,
        "resetb_rise_edge_ps": 130,
        "resetb_fall_edge_ps": 145.5,
        "reset_edge_ps": 103,
        "reset_rise_edge_ps": 103,
        "reset_fall_edge_ps": 100.25,
        "largest_delay_ps": 25930 - 22000,
        "latch_rise_delay_ps": 290.5,
        "sample_rise_delay_ps": 1940,
        "sampleb_fall_delay_ps": 2105.5,
        "resetb_rise_delay_ps": 255,
        "reset_fall_delay_ps": 350.25,
        "latch_fall_delay_ps": 292,
        "sample_fall_delay_ps": 2225,
        "sampleb_rise_delay_ps": 2410,
        "resetb_fall_delay_ps": 3840,
        "reset_rise_delay_ps": 3930,
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.005), name


# every pick the other way: SAMPLEB first on both edges, RESET first on the falling edge,
# RESETB's rise and RESET's fall the slower edges, the largest delay on the rising edge
def test_post_in_the_other_order(tmp_path):
    status, figures, errors = post_on("order_b", tmp_path)
    assert status == 0, errors
    expected = {
        "pmos_release_margin_ps": 3800 - 2240,
        "nmos_release_margin_ps": 3800 - 2365,
        "latch_margin_ps": 24100 - 22305,
        "reset_margin_ps": 25700 - 24300,
        "resetb_edge_ps": 150,
        "reset_edge_ps": 110,
        "largest_delay_ps": 5950 - 2000,
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.005), name


# every margin 199 or 201 ps and every slower edge 99 or 101 ps, against the rows' own limits
@pytest.mark.parametrize("case, margin, edge", [("limits_low", 199, 99), ("limits_high", 201, 101)])
def test_post_just_past_each_limit(tmp_path, case, margin, edge):
    status, figures, errors = post_on(case, tmp_path)
    assert status == 0, errors
    for name in MARGINS:
        assert figures[name] == pytest.approx(margin, abs=0.005), name
    for name in EDGES:
        assert figures[name] == pytest.approx(edge, abs=0.005), name

    for row in rows().values():
        figure = figures[row["figure"].split(".", 1)[1]]
        if "min" in row:
            assert (figure >= row["min"]) == (margin > 200), row["name"]
        if "max" in row:
            assert (figure <= row["max"]) == (edge < 100), row["name"]


def test_rows_hold_every_margin_and_edge():
    found = rows()
    for name in MARGINS:
        row = name.removesuffix("_ps")
        assert found[row]["figure"] == f"clock_phases.{name}"
        assert found[row]["min"] == 200 and "max" not in found[row] and "corners" not in found[row]
        assert found[f"{row}_crossed"]["figure"] == f"clock_phases.{name}"
        assert found[f"{row}_crossed"]["min"] == 200
        assert found[f"{row}_crossed"]["at"] == {"temp": [-40, 125]}
    for name in EDGES:
        row = name.removesuffix("_ps")
        assert found[row]["figure"] == f"clock_phases.{name}"
        assert found[row]["max"] == 100 and "min" not in found[row] and "corners" not in found[row]
    assert all(row.get("about") for row in found.values())


@pytest.mark.parametrize("case, reason", [
    ("missing_line", "missing reset_fall_edge_ps"),
    ("garbled", "not a name and a value"),
    ("not_a_number", "not a number"),
    ("never_crosses", "resetb_fall_ps has no value, so that phase never crosses"),
    ("not_finite", "sampleb_rise_ps is nan"),
    ("repeated", "clk_rise_ps is given twice"),
    ("unknown_name", "unknown name 'latch_high_ps'"),
    ("zero_edge", "not a positive time"),
])
def test_post_fails_on_a_bad_file(tmp_path, case, reason):
    status, figures, errors = post_on(case, tmp_path)
    assert status != 0
    assert figures == {}
    assert reason in errors


def test_post_fails_on_an_empty_file(tmp_path):
    (tmp_path / DATA).write_text("")
    status, figures, errors = post(tmp_path)
    assert status != 0
    assert figures == {}
    assert "missing clk_rise_ps" in errors


def test_post_fails_without_a_file(tmp_path):
    status, figures, errors = post(tmp_path)
    assert status != 0
    assert figures == {}
    assert "cannot read" in errors


def test_post_fails_without_its_folder():
    status, figures, errors = post(None)
    assert status != 0
    assert figures == {}
    assert "SIGNOFF_DIR" in errors


# the bench at tt on the schematic netlists

def library() -> list[Path]:
    """The schematic netlists of every cell that signoff supplies to the bench, extracted, from adc3's library."""
    cells = tomllib.loads(CONFIG.read_text())["library"]["cells"]
    paths = [NETLISTS / f"{cell}.spice" for cell in cells]
    missing = [path.name for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"no {', '.join(missing)} in {NETLISTS}: run make first")
    return paths


def run_bench(folder: Path, cells: list[Path]) -> tuple[int, dict[str, float], str]:
    header = analysis.deck("clock_phases at tt on the schematic netlists", TT, [], [], cap="typ")
    header = header[:header.index(".control")]
    includes = "".join(f".include {path}\n" for path in cells)
    run = analysis.simulate(header + includes + DECK.read_text().split("\n", 1)[1], keep=folder)

    # the deck's own log must hold nothing that reads as a figure
    assert not FIGURE.findall(run.log), FIGURE.findall(run.log)
    return post(folder)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    status, figures, errors = run_bench(tmp_path_factory.mktemp("clock_phases"), library())
    assert status == 0, errors
    return figures


def test_bench_prints_every_figure_in_order(bench):
    assert sorted(bench) == sorted(FIGURES)
    for name in MARGINS:
        assert bench[name] > 0, name
    assert bench["largest_delay_ps"] == max(bench[name] for name in DELAYS)
    assert bench["largest_delay_ps"] == bench["reset_rise_delay_ps"]


def deck_capacitance(name: str) -> float:
    """A capacitor of the bench deck, in fF."""
    match = re.search(rf"^{name} \S+ \S+ (\d+(?:\.\d+)?)f\s*$", DECK.read_text(), re.M)
    assert match, f"no {name} in {DECK.name}"
    return float(match[1])


# gate charge of 1 um devices, for the samplers' and latches' allowances

def gate_charge_fc(folder: Path, kind: str) -> float:
    """Charge in fC that a 1.2 V ramp of the gate puts on a 1 um/0.13 um device with its channel at the rail."""
    rail, swing = ("0", "1.2") if kind == "nmos" else ("1.2", "0")
    text = "\n".join([
        "* gate charge", ".lib cornerMOSlv.lib mos_tt", ".temp 27",
        f"VB b 0 {rail}", f"VG g 0 PWL(0 {rail} 1n {rail} 2n {swing})",
        f"XM b g b b sg13_lv_{kind} w=1u l=0.13u ng=1",
        ".control", "tran 1p 3n", "let charge = integ(-i(vg))",
        "let total = abs(charge[length(charge) - 1]) * 1e15", "echo charge_fc = $&total", ".endc", ".end", ""])
    output = ngspice(text, folder)
    found = re.findall(r"^charge_fc = (\S+)\s*$", output, re.M)
    assert len(found) == 1, output[-2000:]
    return float(found[0])


def test_allowances_cover_the_gates(tmp_path):
    nmos = gate_charge_fc(tmp_path / "nmos", "nmos")
    pmos = gate_charge_fc(tmp_path / "pmos", "pmos")
    assert (nmos, pmos) == pytest.approx((2.02, 1.71), rel=0.01)

    # a gate's charge over the 1.2 V swing, as the lumped capacitor of the deck that takes the same charge
    nmos_ff, pmos_ff = nmos / 1.2, pmos / 1.2
    assert deck_capacitance("CSAMPLE_SAMPLERS") >= 3 * nmos_ff + 1 * pmos_ff
    assert deck_capacitance("CSAMPLEB_SAMPLERS") >= 3 * pmos_ff + 1 * nmos_ff
    assert deck_capacitance("CLATCH_LATCHES") >= 3 * 2 * nmos_ff


def stage(folder: Path, cells: str, input_edge_ps: float, rising: bool) -> tuple[float, float]:
    """50% delay and 10 to 90% output edge (ps) of one stage driven by a ramp whose 10 to 90% time is input_edge_ps."""
    ramp = input_edge_ps / 0.8
    start, end = (0, TT.vdd) if rising else (TT.vdd, 0)
    into, out = ("rise", "fall") if rising else ("fall", "rise")
    first, last = (0.9, 0.1) if rising else (0.1, 0.9)
    body = [*(f".include {NETLISTS / cell}.spice" for cell in ("logic_delay", "logic_driver", "inverter_buffer")),
            "VDD vdd 0 {vdd}", "VSS vss 0 0", f"VIN in 0 PWL(0 {start} 1n {start} {1000 + ramp:.3f}p {end})", cells]
    control = ["tran 1p 10n 0 2p",
               f"meas tran delay trig v(in) val={TT.vdd / 2} {into}=1 targ v(out) val={TT.vdd / 2} {out}=1",
               f"meas tran edge trig v(out) val={first * TT.vdd} {out}=1 targ v(out) val={last * TT.vdd} {out}=1"]
    run = analysis.simulate(analysis.deck("one stage at tt", TT, body, control), keep=folder)
    return 1e12 * run.measures["delay"], 1e12 * run.measures["edge"]


def test_latch_margin_by_hand(bench, tmp_path):
    # CLK falls, CLKB rises: first_a falls, first_b rises and the sample driver pulls SAMPLE down,
    # while the latch driver pulls LATCH down from CLKB directly. Each stage is its cell alone, into
    # the gates that it drives in the block and the bench, and driven by a ramp of the edge that the
    # stage before it gives. CLKB's own edge is taken as 100 ps.
    library()
    sample_load = deck_capacitance("CSAMPLE_SAMPLERS") + deck_capacitance("CSAMPLE_ROUTE")
    sampleb_load = deck_capacitance("CSAMPLEB_SAMPLERS") + deck_capacitance("CSAMPLEB_ROUTE")
    latch_load = deck_capacitance("CLATCH_LATCHES") + deck_capacitance("CLATCH_ROUTE")
    clkb_edge = 100.0

    first_a, first_a_edge = stage(tmp_path / "first_a", "\n".join([
        "XCELL in out vdd vss logic_delay",
        "XFIRST_B out first vdd vss logic_delay",
    ]), clkb_edge, rising=True)
    first_b, first_b_edge = stage(tmp_path / "first_b", "\n".join([
        "XCELL in out vdd vss logic_delay",
        "XSAMPLE out sample vdd vss logic_driver",
        "XSECOND_A out second_half vdd vss logic_delay",
    ]), first_a_edge, rising=False)

    # SAMPLE also drives the SAMPLEB driver and the reference driver of the inverter 3/4, which
    # drives one 51.4 fF unit of the array, taken here to ground
    sample, _ = stage(tmp_path / "sample", "\n".join([
        "XCELL in out vdd vss logic_driver",
        f"CSAMPLE out vss {sample_load}f",
        "XSAMPLEB out sampleb vdd vss logic_driver",
        f"CSAMPLEB sampleb vss {sampleb_load}f",
        "XREFERENCE out reference vdd vss inverter_buffer",
        "CREFERENCE reference vss 51.4f",
    ]), first_b_edge, rising=True)
    latch, _ = stage(tmp_path / "latch", "\n".join([
        "XCELL in out vdd vss logic_driver",
        f"CLATCH out vss {latch_load}f",
    ]), clkb_edge, rising=True)

    # the delay cell's fall is the quick one and its rise the slow one
    assert first_a < first_b / 2

    predicted = first_a + first_b + sample - latch
    assert bench["latch_margin_ps"] == pytest.approx(predicted, rel=HAND_TOLERANCE)


# cells missing from the run

def test_bench_fails_without_the_block(tmp_path):
    cells = [path for path in library() if path.stem != "clock_phases"]
    with pytest.raises(analysis.AnalysisError):
        run_bench(tmp_path, cells)
