"""Edge measurement tests"""

import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Put the repository on the path so that a bare `pytest` run finds the package
sys.path.insert(0, str(ROOT))

from measure import edges  # noqa: E402

REF_PERIOD = 40e-9
WINDOW = (10e-9, 100e-9)
PS = 0.01
PCT = 1e-9


def measure_case(name, start=WINDOW[0], stop=WINDOW[1]):
    return edges.figures(edges.read_edges(CASES / name), start, stop, REF_PERIOD)


def run(*args):
    return subprocess.run([sys.executable, "-m", "measure.edges", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def parse(stdout):
    report = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed output line '{line}'"
        report[name] = float(value)
    return report


# Trapezoid clocks in the wrdata layout

def trapezoid(time, marks, ramp, vdd):
    """Return the level at a time of a clock whose edges cross vdd/2 at the marks."""
    level = 0.0 if marks[0][1] == "R" else vdd
    for when, kind in marks:
        low, high = (0.0, vdd) if kind == "R" else (vdd, 0.0)
        if time < when - ramp / 2:
            break
        if time <= when + ramp / 2:
            return low + (high - low) * (time - (when - ramp / 2)) / ramp
        level = high
    return level


def clock_marks(first, period, duty, stop):
    marks = []
    rise = first
    while rise < stop:
        marks += [(rise, "R"), (rise + duty * period, "F")]
        rise += period
    return [mark for mark in marks if mark[0] < stop]


def write_wrdata(path, vectors, stop, vdd=1.2):
    """Write (marks, ramp) vectors as ngspice wrdata would, on an uneven time step."""
    steps = [3e-12, 7e-12, 11e-12, 5e-12, 13e-12]
    rows = []
    time, index = 0.0, 0
    while time <= stop:
        stamp = f"{time:.8e}"
        sampled = float(stamp)
        row = []
        for marks, ramp in vectors:
            row += [stamp, f"{trapezoid(sampled, marks, ramp, vdd):.8e}"]
        rows.append(" " + "  ".join(row) + " ")
        time += steps[index % len(steps)]
        index += 1
    path.write_text("\n".join(rows) + "\n")


@pytest.fixture(scope="module")
def waveform(tmp_path_factory):
    output = clock_marks(1.0e-9, 5e-9, 0.48, 85e-9)
    reference = clock_marks(2.0e-9, 40e-9, 0.5, 85e-9)
    path = tmp_path_factory.mktemp("wave") / "lock.txt"
    write_wrdata(path, [(output, 100e-12), (reference, 200e-12)], 85e-9)
    return path, output, reference


# Cases on disk

def test_cases_match_generator():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for name, text in module.cases().items():
        assert (CASES / name).read_text(encoding="ascii") == text, f"{name} differs from make_cases.py"


# Good clocks

def test_clean_clock():
    report = measure_case("clean_48.edges")
    assert report["period_pp_ps"] == pytest.approx(0.0, abs=PS)
    assert report["duty_min_pct"] == pytest.approx(48.0, abs=PCT)
    assert report["duty_max_pct"] == pytest.approx(48.0, abs=PCT)
    assert report["ref_ratio"] == pytest.approx(8.0, abs=1e-6)
    assert report["periods"] == 17


def test_late_edge_shifts_two_periods():
    report = measure_case("moved_edge.edges")
    assert report["period_pp_ps"] == pytest.approx(300.0, abs=PS)
    assert report["period_max_ps"] == pytest.approx(5150.0, abs=PS)
    assert report["period_min_ps"] == pytest.approx(4850.0, abs=PS)
    assert report["duty_min_pct"] == pytest.approx(100 * 2.25 / 4.85, abs=PCT)
    assert report["duty_max_pct"] == pytest.approx(48.0, abs=PCT)
    assert report["ref_ratio"] == pytest.approx(8.0, abs=1e-6)
    assert report["periods"] == 17


def test_late_edge_at_window_stop_lengthens_one_period():
    report = measure_case("one_period.edges", 10e-9, 88e-9)
    assert report["period_pp_ps"] == pytest.approx(150.0, abs=PS)
    assert report["period_max_ps"] == pytest.approx(5150.0, abs=PS)
    assert report["period_min_ps"] == pytest.approx(5000.0, abs=PS)
    assert report["duty_min_pct"] == pytest.approx(100 * 2.4 / 5.15, abs=PCT)
    assert report["ref_ratio"] == pytest.approx(40 * 15 / 75.15, abs=1e-6)
    assert report["periods"] == 15


@pytest.mark.parametrize("name", ["duty_low_high.edges", "duty_high_low.edges"])
def test_unequal_duties(name):
    report = measure_case(name)
    assert report["duty_min_pct"] == pytest.approx(46.0, abs=PCT)
    assert report["duty_max_pct"] == pytest.approx(53.0, abs=PCT)
    assert report["period_pp_ps"] == pytest.approx(0.0, abs=PS)


def test_window_ends_are_included():
    report = measure_case("clean_48.edges", 11e-9, 21e-9)
    assert report["periods"] == 2


def test_write_and_read_back(tmp_path):
    original = edges.read_edges(CASES / "moved_edge.edges")
    path = tmp_path / "copy.edges"
    edges.write_edges(path, original, note="copy of moved_edge.edges")
    assert edges.read_edges(path) == original


# Bad edge lists

@pytest.mark.parametrize("name, message", [
    ("swapped.edges", "does not increase"),
    ("double_rise.edges", "two rising edges in a row"),
    ("truncated.edges", "truncated line"),
    ("garbled.edges", "is not a number"),
    ("unknown_letter.edges", "unknown edge 'X'"),
    ("no_such_file.edges", "cannot read"),
])
def test_bad_edge_list(name, message):
    with pytest.raises(ValueError, match=message) as caught:
        edges.read_edges(CASES / name)
    assert isinstance(caught.value, edges.EdgeError)
    assert str(CASES / name) in str(caught.value)


@pytest.mark.parametrize("name, line", [
    ("swapped.edges", 20),
    ("double_rise.edges", 20),
    ("truncated.edges", 50),
    ("garbled.edges", 20),
])
def test_bad_edge_list_names_line(name, line):
    with pytest.raises(edges.EdgeError, match=f":{line}: "):
        edges.read_edges(CASES / name)


def test_double_falling_edge_in_memory():
    with pytest.raises(edges.EdgeError, match="two falling edges in a row"):
        edges.figures([(1e-9, "R"), (2e-9, "F"), (3e-9, "F"), (4e-9, "R")], 0, 5e-9, REF_PERIOD)


@pytest.mark.parametrize("start, stop, message", [
    (50e-9, 50e-9, "empty window"),
    (60e-9, 50e-9, "empty window"),
    (200e-9, 300e-9, "0 rising edges"),
    (10e-9, 14e-9, "1 rising edges"),
])
def test_bad_window(start, stop, message):
    with pytest.raises(edges.EdgeError, match=message):
        measure_case("clean_48.edges", start, stop)


def test_stopped_clock():
    with pytest.raises(edges.EdgeError, match="clock stopped"):
        measure_case("clock_stops.edges")


def test_bad_reference_period():
    with pytest.raises(edges.EdgeError, match="not positive"):
        edges.figures(edges.read_edges(CASES / "clean_48.edges"), *WINDOW, 0.0)


# Crossings

def test_crossings_of_first_vector(waveform):
    path, output, _ = waveform
    times, values = edges.read_waveform(path)
    found = edges.crossings(times, values, 0.6)
    assert [kind for _, kind in found] == [kind for _, kind in output]
    for (when, _), (expected, _) in zip(found, output):
        assert when == pytest.approx(expected, abs=0.1e-12)


def test_crossings_of_second_vector(waveform):
    path, _, reference = waveform
    times, values = edges.read_waveform(path, column=2)
    found = edges.crossings(times, values, 0.6)
    assert [kind for _, kind in found] == [kind for _, kind in reference]
    for (when, _), (expected, _) in zip(found, reference):
        assert when == pytest.approx(expected, abs=0.1e-12)


def test_waveform_figures(waveform):
    path, _, _ = waveform
    times, values = edges.read_waveform(path)
    report = edges.figures(edges.crossings(times, values, 0.6), 10e-9, 80e-9, REF_PERIOD)
    assert report["period_pp_ps"] == pytest.approx(0.0, abs=0.2)
    assert report["duty_min_pct"] == pytest.approx(48.0, abs=1e-3)
    assert report["duty_max_pct"] == pytest.approx(48.0, abs=1e-3)
    assert report["ref_ratio"] == pytest.approx(8.0, abs=1e-6)


def test_touching_threshold_gives_no_edge():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [1.2, 0.6, 1.2, 0.6, 0.0]
    assert edges.crossings(times, values, 0.6) == [(3.0, "F")]


@pytest.mark.parametrize("text, message", [
    (" 0.0 0.0 0.0\n 1.0 1.2 1.2\n", "time and value pairs"),
    (" 0.0 0.0 0.0 0.0\n 1.0 1.2 1.0\n", "truncated file"),
    (" 0.0 0.0 0.0 0.0\n 1.0 1.2 1.0 1.x\n", "is not a number"),
    (" 0.0 0.0\n 2.0 1.2\n 1.0 0.0\n", "goes back"),
    (" 0.0 0.0\n", "at least 2"),
])
def test_bad_waveform(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(edges.EdgeError, match=message):
        edges.read_waveform(path, column=2 if "1.x" in text else 1)


def test_vector_name_header(tmp_path):
    path = tmp_path / "named.txt"
    path.write_text(" time v(out)\n 0.0 0.0\n 1.0 1.2\n 2.0 0.0\n")
    assert edges.is_waveform(path)
    assert edges.crossings(*edges.read_waveform(path), 0.6) == [(0.5, "R"), (1.5, "F")]


def test_missing_vector(waveform):
    path, _, _ = waveform
    with pytest.raises(edges.EdgeError, match="vector 3 asked for"):
        edges.read_waveform(path, column=3)


# Command line

def test_command_line_edges():
    result = run(CASES / "moved_edge.edges", "--threshold", 0.6, "--start", 10e-9, "--stop", 100e-9,
                 "--ref-period", 40e-9)
    assert result.returncode == 0, result.stderr
    report = parse(result.stdout)
    assert list(report) == ["period_pp_ps", "duty_min_pct", "duty_max_pct", "ref_ratio", "periods"]
    assert report["period_pp_ps"] == pytest.approx(300.0, abs=1e-3)
    assert report["ref_ratio"] == pytest.approx(8.0, abs=1e-6)
    assert report["periods"] == 17


def test_command_line_waveform(waveform, tmp_path):
    path, _, reference = waveform
    out = tmp_path / "reference.edges"
    result = run(path, "--threshold", 0.6, "--start", 1e-9, "--stop", 85e-9, "--ref-period", 80e-9,
                 "--column", 2, "--edges-out", out)
    assert result.returncode == 0, result.stderr
    report = parse(result.stdout)
    assert report["ref_ratio"] == pytest.approx(2.0, abs=1e-6)
    assert report["duty_min_pct"] == pytest.approx(50.0, abs=1e-3)
    assert report["periods"] == 2
    assert len(edges.read_edges(out)) == len(reference)


@pytest.mark.parametrize("args, message", [
    ([CASES / "swapped.edges"], "does not increase"),
    ([CASES / "double_rise.edges"], "two rising edges"),
    ([CASES / "truncated.edges"], "truncated line"),
    ([CASES / "garbled.edges"], "is not a number"),
    ([CASES / "no_such_file.edges"], "cannot read"),
    ([CASES / "clean_48.edges", "--start", 200e-9, "--stop", 300e-9], "0 rising edges"),
    ([CASES / "clock_stops.edges"], "clock stopped"),
])
def test_command_line_errors(args, message):
    window = [] if "--start" in args else ["--start", 10e-9, "--stop", 100e-9]
    result = run(*args, *window, "--ref-period", 40e-9)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_command_line_waveform_needs_threshold(waveform):
    path, _, _ = waveform
    result = run(path, "--start", 10e-9, "--stop", 80e-9, "--ref-period", 40e-9)
    assert result.returncode != 0
    assert "needs --threshold" in result.stderr
