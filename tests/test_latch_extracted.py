"""The tap latch's budgets on its extracted cell, run through signoff sim."""

import pathlib
import re
import subprocess
import tomllib

import pytest

from pecktap.tdc import latch_bench as bench

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/tdc.toml"
LOCKED = [corner["name"] for corner in tomllib.loads((ROOT / "signoff/tdc.limits.toml").read_text())["corner"]]

# CI runs the extracted cell at the corners that bound its figures; the offset bench at all seven, for
# doc/latch_study.rst, took 21 core-minutes outside CI
CORNERS = ["tt_27", "ss_cold", "ff_hot"]
SEEDS = 30
CORES = 2

# Misses of the latch's budgets on the extracted cell, each with the doc that gives its attempts. A miss not
# listed here fails the test, and a listed one is printed on every run.
LISTED = {
    ("resolution_1ps_ns", "ss_cold"): "doc/latch_study.rst, Misses",
    ("aperture_sigma_rise_ps", "tt_27"): "doc/latch_study.rst, Misses",
    ("aperture_sigma_fall_ps", "tt_27"): "doc/latch_study.rst, Misses",
}

_LINE = re.compile(r"^(latch_\w+) (\w+): (.*)$")


def _start(out, *args, cores=CORES):
    """Starts signoff sim with its output in a file beside its folder, so that no pipe fills while it runs."""
    command = ["signoff", "sim", CONFIG, *args, "-j", str(cores), "--out", str(out)]
    print("running", " ".join(command), flush=True)
    log = open(f"{out}.out", "w+")
    return subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, text=True), log


def _finish(started):
    process, log = started
    try:
        process.wait(timeout=3600)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise AssertionError(f"signoff sim did not end within an hour: {' '.join(process.args)}")
    finally:
        log.seek(0)
        stdout = log.read()
    if "Not a sign-off" not in stdout:
        raise AssertionError(f"signoff sim did not finish:\n{stdout[-3000:]}")
    return stdout


def parse(stdout):
    """Figures of each corner, and each bench that failed at a corner with its message, from signoff sim's
    lines 'BENCH CORNER: name=value, ...' and 'BENCH CORNER: the command of bench BENCH exited with ...'."""
    found, failed = {}, {}
    for line in stdout.splitlines():
        match = _LINE.match(line.strip())
        if not match:
            continue
        bench_name, corner, rest = match.groups()
        if rest.startswith("the command of bench"):
            failed[(bench_name, corner)] = rest
            continue
        values = {}
        for item in rest.split(", "):
            name, _, value = item.partition("=")
            if not re.fullmatch(r"[-+]?[0-9.]+(?:[eE][-+]?\d+)?", value):
                raise ValueError(f"garbled figure {item!r} in {line!r}")
            values[name] = float(value)
        found.setdefault(corner, {}).update(values)
    return found, failed


def sample_figures(folder, count):
    """Each seed's figures from its command log; a seed without them fails."""
    runs = []
    for seed in range(1, count + 1):
        log = folder / f"tt_27_sample_{seed}" / "command.log"
        if not log.is_file():
            raise AssertionError(f"seed {seed} left no {log}")
        values = dict((name, float(value)) for name, value in
                      re.findall(r"^(\w+) = ([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", log.read_text(), re.M))
        for edge in bench.EDGES:
            if f"offset_{edge}_ps" not in values:
                raise AssertionError(f"seed {seed} printed no offset_{edge}_ps")
        runs.append(values)
    return runs


def test_parse_reads_figures_failures_and_refuses_garbled():
    found, failed = parse("latch_load tt_27: data_cap_ff=4.07, clock_cap_ff=2.87\n"
                          "latch_kick ss_cold: the command of bench latch_kick exited with 1: no reference\n"
                          "Not a sign-off.")
    assert found == {"tt_27": {"data_cap_ff": 4.07, "clock_cap_ff": 2.87}}
    assert list(failed) == [("latch_kick", "ss_cold")]
    with pytest.raises(ValueError, match="garbled"):
        parse("latch_load tt_27: data_cap_ff=nan")


def test_sample_figures_refuse_a_lost_seed(tmp_path):
    for seed in (1, 2):
        (tmp_path / f"tt_27_sample_{seed}").mkdir()
    (tmp_path / "tt_27_sample_1" / "command.log").write_text("offset_rise_ps = 1\noffset_fall_ps = 2\n")
    (tmp_path / "tt_27_sample_2" / "command.log").write_text("offset_rise_ps = 1\n")
    with pytest.raises(AssertionError, match="seed 2 printed no offset_fall_ps"):
        sample_figures(tmp_path, 2)
    (tmp_path / "tt_27_sample_2" / "command.log").write_text("offset_rise_ps = 1\noffset_fall_ps = 2\n")
    assert len(sample_figures(tmp_path, 2)) == 2
    with pytest.raises(AssertionError, match="seed 3 left no"):
        sample_figures(tmp_path, 3)


def misses(figures, failed, sigmas):
    """Every budget missed or not measured, as {(figure or bench, corner): text}."""
    found = {}
    for (bench_name, corner), text in failed.items():
        found[(bench_name, corner)] = text
    for corner in CORNERS:
        values = figures.get(corner, {})
        if corner == "ss_cold" and "resolution_1ps_ns" in values and \
                values["resolution_1ps_ns"] > bench.BUDGET_RESOLUTION:
            found[("resolution_1ps_ns", corner)] = f"{values['resolution_1ps_ns']:.3f} ns"
        if "kick_ps" in values and values["kick_ps"] > bench.BUDGET_KICK:
            found[("kick_ps", corner)] = f"{values['kick_ps']:.2f} ps"
    if sigmas is None:
        found[("aperture_sigma", "tt_27")] = "not measured: the extracted latch gave no offsets at tt_27"
    else:
        for edge, value in sigmas.items():
            if value > bench.BUDGET_SIGMA:
                found[(f"aperture_sigma_{edge}_ps", "tt_27")] = f"{value:.2f} ps"
    return found


def test_misses_are_found_on_both_sides_of_each_budget():
    figures = {"ss_cold": {"resolution_1ps_ns": 1.001, "kick_ps": 0.999}, "tt_27": {"kick_ps": 1.001}}
    found = misses(figures, {("latch_load", "ff_hot"): "exited"}, {"rise": 2.01, "fall": 1.99})
    assert set(found) == {("resolution_1ps_ns", "ss_cold"), ("kick_ps", "tt_27"), ("latch_load", "ff_hot"),
                          ("aperture_sigma_rise_ps", "tt_27")}
    assert ("aperture_sigma", "tt_27") in misses({}, {}, None)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The three signoff sim calls, started together so that they share the cores: the extracted cell at
    CORNERS, the seeds on the schematic, and the scan of the data time on the schematic, whose one deck runs
    on one worker for most of its time. Returns each call's output and the folder."""
    out = tmp_path_factory.mktemp("latch_extracted")
    assert set(CORNERS) <= set(LOCKED)
    # The seeds run on the schematic: on the extracted cell they took 64 core-minutes (about 32 minutes of the
    # CI's 90 on 2 cores), and the extracted cell's sigma is in doc/latch_study.rst from a run outside CI.
    started = {
        "corners": _start(out / "corners", "latch_offset", "latch_kick", "latch_load", "--corner", ",".join(CORNERS)),
        "mismatch": _start(out / "mismatch", "latch_aperture", "--corner", "tt_27", "--samples", str(SEEDS),
                           "--schematic"),
        "scan": _start(out / "scan", "latch_aperture", "latch_sweep", "--corner", "tt_27", "--schematic", cores=1),
    }
    try:
        stdouts = {name: _finish(each) for name, each in started.items()}
    finally:
        for process, log in started.values():
            if process.poll() is None:
                process.kill()
                process.wait()
            log.close()
    return stdouts, out


@pytest.fixture(scope="module")
def extracted(runs):
    stdouts, out = runs
    figures, failed = parse(stdouts["corners"])
    ran = set(figures) | {where for _, where in failed}
    assert ran == set(CORNERS), f"signoff sim ran {sorted(ran)}"
    samples = sample_figures(out / "mismatch" / "spec" / "latch_aperture", SEEDS)
    sigmas = {edge: bench.sigma([run[f"offset_{edge}_ps"] for run in samples]) for edge in bench.EDGES}
    return figures, failed, sigmas


def test_extracted_latch_budgets(extracted):
    figures, failed, sigmas = extracted
    columns = ("offset_rise_ps", "offset_fall_ps", "offset_split_ps", "resolution_1ps_ns", "kick_ps",
               "data_cap_ff", "clock_cap_ff", "energy_fj")
    print("corner   " + "  ".join(columns))
    for corner in CORNERS:
        values = figures.get(corner, {})
        print(f"{corner:8s} " + "  ".join(f"{values[name]:.3g}" if name in values else "-" for name in columns))
    if sigmas:
        print(f"aperture sigma over {SEEDS} seeds at tt_27, schematic: rising {sigmas['rise']:.2f} ps, falling "
              f"{sigmas['fall']:.2f} ps")
    found = misses(figures, failed, sigmas)
    for key, text in sorted(found.items()):
        print(f"{'listed miss' if key in LISTED else 'MISS'}: {key[0]} at {key[1]}: {text[:160]}")
    for key in sorted(set(LISTED) - set(found)):
        print(f"listed miss now met: {key[0]} at {key[1]}")
    unlisted = sorted(set(found) - set(LISTED))
    assert not unlisted, f"misses not listed: {unlisted}"


def test_bisection_agrees_with_the_scan(runs):
    # the second method on the schematic, where a scan of 2 x 172 runs is affordable
    found, failed = parse(runs[0]["scan"])
    assert not failed, failed
    values = found["tt_27"]
    for edge in bench.EDGES:
        offset = values[f"offset_{edge}_ps"]
        old, new = values[f"scan_{edge}_old_ps"], values[f"scan_{edge}_new_ps"]
        print(f"{edge}: bisection {offset:.2f} ps, scan step {old:.1f} to {new:.1f} ps")
        assert old - 0.05 <= offset <= new + 0.05


def test_short_priming_pulse_is_refused_at_ss_cold(runs, tmp_path, monkeypatch):
    # A 200 ps priming pulse, the measured edge at 1.5 ns and the bracket 500 ps either side: at ss_cold this
    # leaves the extracted slave short of the old value before the measured edge, and the bench must refuse
    # the run rather than give offsets from it.
    print("aperture bench at ss_cold, extracted, with the former 200 ps priming pulse")
    run = runs[1] / "corners" / "spec" / "latch_offset" / "ss_cold"
    for name in ("header.spice", "cells.spice"):
        assert (run / name).is_file(), f"signoff sim left no {name} in {run}"
    monkeypatch.setattr(bench, "PRIME", (100.0, 300.0))
    monkeypatch.setattr(bench, "CLOCK_AT", 1500.0)
    monkeypatch.setattr(bench, "LATE", -500.0)
    monkeypatch.setattr(bench, "EARLY", 500.0)
    with pytest.raises(bench.BenchError, match="just before the measured edge") as refused:
        bench.measure("aperture", (run / "header.spice").read_text(), run / "cells.spice", tmp_path, 1.2)
    print("refused:", refused.value)
