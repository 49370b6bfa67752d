"""Bounded ngspice runs: failure detection and the order of the retries"""

import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from maupil import spice  # noqa: E402
from maupil.spice import OPERATING_POINT, TRANSIENT, Way  # noqa: E402

CASES = ROOT / "tests/cases"
STOP = 5e-9
OP_FAILED = "Error: The operating point could not be simulated successfully.\ntran simulation(s) aborted\n"
LIMIT_MET = "1 : condition met: stop  after 4000\ntran simulation interrupted\n"
TOO_SMALL = "doAnalyses: TRAN:  Timestep too small; time = 2.1e-09, timestep = 1.25e-22\n"


def write_wave(path, stop, points=50):
    time = np.linspace(0.0, stop, points)
    rows = ["time v(x0)"] + [f"{t:.12e} {0.6:.6e}" for t in time]
    path.write_text("\n".join(rows) + "\n")


def echo(name="wave.txt", stop=STOP):
    return f"table {name} stop {stop:g} limit 2000\n"


class FakeNgspice:
    """Stands in for ngspice: each attempt reads the way from attempt.spice and
    writes the wave and log that the case gives for that way."""

    def __init__(self, outcomes):
        self.outcomes, self.ways, self.names = outcomes, [], []

    def __call__(self, deck, folder, name):
        values = dict(re.findall(r"^\.csparam (\w+) = (\S+)$", (folder / spice.ATTEMPT_FILE).read_text(), re.M))
        setting = (float(values["step_scale"]), int(values["gear"]))
        transient = [(entry.step_scale, entry.gear) for entry in spice.TRANSIENTS].index(setting)
        way = Way(int(values["op_way"]), transient)
        self.ways.append(way)
        self.names.append(name)
        log, end, code = self.outcomes.get(way, ("", None, 0))
        (folder / "wave.txt").unlink(missing_ok=True)
        if end is not None:
            write_wave(folder / "wave.txt", end)
        return log + echo(), 2.0, code


# Ways and their order

def test_operating_point_failures_walk_the_methods_and_keep_the_transient():
    print("runner: a failed operating point takes the next method, keeping the transient setting")
    way = Way(0, 1)
    assert way.after(OPERATING_POINT) == Way(1, 1)
    assert Way(1, 1).after(OPERATING_POINT) == Way(2, 1)
    assert Way(len(spice.OPERATING_POINTS) - 1, 1).after(OPERATING_POINT) is None


def test_transient_failures_walk_the_settings_and_keep_the_operating_point():
    print("runner: a failed transient takes the next setting, keeping the operating point")
    assert Way(2, 0).after(TRANSIENT) == Way(2, 1)
    assert Way(2, 1).after(TRANSIENT) == Way(2, 2)
    assert Way(2, len(spice.TRANSIENTS) - 1).after(TRANSIENT) is None


def test_a_way_refuses_unknown_parts_and_indices():
    print("runner: no way outside the lists, no part but the two")
    with pytest.raises(ValueError):
        Way(len(spice.OPERATING_POINTS), 0)
    with pytest.raises(ValueError):
        Way(0, -1)
    with pytest.raises(ValueError):
        Way().after("noise")


def test_attempt_file_carries_the_way():
    print("runner: the attempt file gives the deck its method, step scale, integration and point factor")
    first = dict(line.split()[1::2] for line in Way(0, 0).parameters()[1:])
    last = dict(line.split()[1::2] for line in Way(2, 2).parameters()[1:])
    assert first["op_way"] == "0" and last["op_way"] == "2"
    assert float(first["step_scale"]) == 1.0 and float(last["step_scale"]) == 0.5
    assert first["gear"] == "0" and last["gear"] == "1"
    assert last["op_noopiter"] == "1" and last["op_gminsteps"] == "0"
    assert int(first["point_factor"]) == spice.POINT_FACTOR >= 3


# Detection

def test_a_finished_run_is_not_flagged(tmp_path):
    print("runner: a wave that reaches its stop time finishes")
    write_wave(tmp_path / "wave.txt", STOP)
    assert spice.unfinished("Initial Transient Solution\n" + echo(), tmp_path) is None


def test_a_run_at_its_point_limit_is_a_transient_failure(tmp_path):
    print("runner: the point limit met is a transient failure, even with the wave written")
    write_wave(tmp_path / "wave.txt", 0.4 * STOP)
    kind, reason = spice.unfinished(LIMIT_MET + echo(), tmp_path)
    assert kind == TRANSIENT and "4000" in reason


def test_a_short_wave_is_a_transient_failure(tmp_path):
    print("runner: a wave that ends at 90% of its stop time, without any message, is caught")
    write_wave(tmp_path / "wave.txt", 0.9 * STOP)
    kind, reason = spice.unfinished(echo(), tmp_path)
    assert kind == TRANSIENT and "short" in reason


def test_a_failed_operating_point_is_its_own_part(tmp_path):
    print("runner: an operating point that failed is told from a transient that failed")
    assert spice.unfinished(OP_FAILED + echo(), tmp_path)[0] == OPERATING_POINT
    write_wave(tmp_path / "wave.txt", 0.4 * STOP)
    assert spice.unfinished(TOO_SMALL + echo(), tmp_path)[0] == TRANSIENT


def test_a_missing_wave_follows_the_log(tmp_path):
    print("runner: a wave that was never written fails, as the part that the log names")
    assert spice.unfinished(echo(), tmp_path)[0] == TRANSIENT
    (tmp_path / "wave.txt").write_text("time v(x0)\n0 0\n0 0\n")
    assert spice.unfinished(echo() + "DC solution failed -\n", tmp_path)[0] == OPERATING_POINT


@pytest.mark.parametrize("log", ["Syntax error parsing breakpoint specification.\n",
                                 "Error: unknown subckt: x1 a b nosuch\n",
                                 "table wave.txt stop 5 ns limit 2000\n", "table wave.txt stop 5e-9\n"])
def test_deck_errors_are_not_retried(tmp_path, log):
    print("runner: a refused point limit, a deck error or a garbled table line ends the run")
    write_wave(tmp_path / "wave.txt", STOP)
    with pytest.raises(spice.SimulationError) as raised:
        spice.unfinished(log, tmp_path)
    assert not isinstance(raised.value, spice.Unfinished)


# Retries through a fake ngspice

def test_retries_follow_the_failed_part(tmp_path):
    print("runner: own way fails its operating point, the next stops at its limit, the third finishes")
    fake = FakeNgspice({Way(0, 0): (OP_FAILED, None, 1), Way(1, 0): (LIMIT_MET, 0.3 * STOP, 0),
                        Way(1, 1): ("", STOP, 0)})
    log, cpu = spice.run("* deck\n", tmp_path, "free", launcher=fake, report=print)
    assert fake.ways == [Way(0, 0), Way(1, 0), Way(1, 1)]
    assert fake.names == ["free", "free_retry1", "free_retry2"]
    assert cpu == pytest.approx(6.0)
    assert (tmp_path / "free_retry1.log").read_text().startswith(LIMIT_MET)


def test_a_retry_does_not_pass_on_the_last_attempts_table(tmp_path):
    print("runner: a retry that writes no table fails, although the attempt before wrote a whole one")

    def launcher(deck, folder, name):
        if name == "free":
            write_wave(folder / "wave.txt", STOP)
            return LIMIT_MET + echo(), 1.0, 0
        return echo(), 1.0, 0

    with pytest.raises(spice.SimulationError) as raised:
        spice.run("* deck\n", tmp_path, "free", launcher=launcher, report=print)
    assert "holds no time point" in str(raised.value)


def test_every_way_failing_is_an_error_with_its_cpu(tmp_path):
    print("runner: when no way finishes, the run fails plainly after every transient setting")
    fake = FakeNgspice({Way(0, step): (TOO_SMALL, 0.5 * STOP, 0) for step in range(len(spice.TRANSIENTS))})
    with pytest.raises(spice.SimulationError) as raised:
        spice.run("* deck\n", tmp_path, "walk", launcher=fake, report=print)
    assert fake.ways == [Way(0, step) for step in range(len(spice.TRANSIENTS))]
    assert raised.value.cpu == pytest.approx(2.0 * len(spice.TRANSIENTS))
    assert "no way finished" in str(raised.value)


def test_a_given_way_runs_alone(tmp_path):
    print("runner: a caller that names the way gets one attempt and the failed part")
    fake = FakeNgspice({Way(1, 0): (OP_FAILED, None, 0)})
    with pytest.raises(spice.Unfinished) as raised:
        spice.run("* deck\n", tmp_path, "point", way=Way(1, 0), launcher=fake, report=print)
    assert fake.ways == [Way(1, 0)] and raised.value.kind == OPERATING_POINT and raised.value.way == Way(1, 0)


def test_a_crash_without_a_numerical_failure_is_not_retried(tmp_path):
    print("runner: ngspice exiting non-zero with nothing numerical in its log ends the run")
    fake = FakeNgspice({Way(0, 0): ("", STOP, 139)})
    with pytest.raises(spice.SimulationError) as raised:
        spice.run("* deck\n", tmp_path, "free", launcher=fake, report=print)
    assert fake.ways == [Way(0, 0)] and "exited 139" in str(raised.value)


# Real ngspice on two small decks

def real_run(tmp_path, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return spice.run((CASES / f"{deck}.cir").read_text(), tmp_path, deck, report=print)


def test_real_crawl_stops_at_its_limit_every_way(tmp_path):
    print("runner: a deck that needs 200 times its capped points stops at the limit every way, then fails")
    with pytest.raises(spice.SimulationError) as raised:
        real_run(tmp_path, "runner_crawl")
    assert str(raised.value).count("stopped at its limit") == len(spice.TRANSIENTS)
    wave = spice.read_table(tmp_path / "crawl.txt", ["time"])["time"]
    assert wave.size < 1100 and wave[-1] < 0.1 * 10e-9


def test_real_operating_point_found_the_next_way(tmp_path):
    print("runner: a diode whose own method fails its operating point runs with the next method")
    log, _ = real_run(tmp_path, "runner_operating_point")
    assert "Initial Transient Solution" in log
    assert "operating point could not" in (tmp_path / "runner_operating_point.log").read_text()
    wave = spice.read_table(tmp_path / "anode.txt", ["time", "v(anode)"])
    assert wave["time"][-1] == pytest.approx(10e-9)
    assert 0.55 < wave["v(anode)"][0] < 0.7


# Every bench deck carries the bound

def control_lines(text):
    inside, lines = False, []
    for line in text.splitlines():
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside and word and not word.startswith("*"):
            lines.append(word)
    return lines


@pytest.mark.parametrize("deck", sorted(path.name for path in (ROOT / "benches").glob("*.cir")
                                        if ".control" in path.read_text()))
def test_every_bench_deck_is_bounded(deck):
    print(f"runner: {deck} reads the attempt file, leaves out the transient operating point and bounds every tran")
    text = (ROOT / "benches" / deck).read_text()
    assert re.search(r"(?m)^\.include attempt\.spice$", text)
    lines = control_lines(text)
    assert lines.index("optran 1 1 1 0 1n 0") < min(index for index, line in enumerate(lines)
                                                    if re.match(r"(tran|op|dc|ac|noise|run)\b", line))
    assert not any(line == "run" for line in lines)
    trans = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    for index, following in zip(trans, trans[1:] + [len(lines)]):
        before = lines[:index][::-1]
        limit = next(line for line in before if line.startswith(("stop after", "tran ")))
        assert limit.startswith("stop after $&"), f"{deck}: {lines[index]} has no point limit"
        assert "$&step" in lines[index], f"{deck}: {lines[index]} ignores the way's step scale"
        checks = [line for line in lines[index + 1:following] if line.startswith("echo table ")]
        assert checks, f"{deck}: {lines[index]} has no table check"
    if any(line.startswith("option") for line in lines):
        assert "option method=gear" in lines or not trans
