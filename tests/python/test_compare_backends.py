import copy
import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
SCRIPT = REPO / "scripts" / "compare_backends.py"
CASES = REPO / "tests" / "cases" / "compare"

specification = importlib.util.spec_from_file_location("compare_backends", SCRIPT)
compare = importlib.util.module_from_spec(specification)
specification.loader.exec_module(compare)

# Each fake run waits for its partner to start, so runs made one after another
# fail instead of passing slowly.
FAKE_OSCELL = """\
import os, shutil, sys, time
from pathlib import Path

# Rust's stdout is line-buffered even into a file, so a real oscell's lines reach the shared
# log in the order written. Python's would wait for the exit and land after the error line.
sys.stdout.reconfigure(line_buffering=True)

started = time.monotonic()
arguments = sys.argv[1:]
name = arguments[1]
backend = arguments[arguments.index("--backend") + 1]
root = Path(arguments[arguments.index("--root") + 1])
print("affinity", os.environ.get("FAKE_CORE") or " ".join(map(str, sorted(os.sched_getaffinity(0)))))
print("arguments", *arguments)

compare = root.parents[1]
(compare / f"{name}.{backend}.started").touch()
partner = compare / f"{name}.{'smt' if backend == 'ilp' else 'ilp'}.started"
deadline = time.monotonic() + 10
while not partner.exists() and time.monotonic() < deadline:
    time.sleep(0.05)
time.sleep(DELAYS.get(name, 0))

fixture = Path(FIXTURES) / f"{name}.{backend}.json"
if not partner.exists() or not fixture.exists():
    print(f"oscell: resolve {name}: fake failure", file=sys.stderr)
    sys.exit(3)
output = root / "build" / "cells" / name
output.mkdir(parents=True)
shutil.copyfile(fixture, output / "search.json")

with open(EVENTS, "a") as events:
    cores = os.environ.get("FAKE_CORE") or " ".join(map(str, sorted(os.sched_getaffinity(0))))
    events.write(f"{name} {backend} {cores} {started} {time.monotonic()}\\n")
"""


def load(scenario):
    results = {}
    for path in sorted((CASES / scenario).glob("*.json")):
        name, backend, _ = path.name.split(".")
        results.setdefault(name, {})[backend] = compare.read_search(path, name, backend)
    return results


CONTEXT = {"command": "compare", "commit": "ce9a02e", "date": "today", "pairs": [(0, 1)]}


def section(study, title):
    lines = study.splitlines()
    start = lines.index(title) + 2
    headings = [index - 1 for index in range(start + 1, len(lines)) if lines[index] and lines[index] == "-" * len(lines[index - 1])]
    return "\n".join(lines[start:(headings + [len(lines)])[0]])


# FIXTURES READ DIRECTLY

@pytest.mark.parametrize("scenario, faster, slower, totals, ratio", [
    ("ilp_faster", "ilp", "smt", (12.0, 54.0), "4.5"),
    ("smt_faster", "smt", "ilp", (12.4, 31.0), "2.5"),
])
def test_faster_backend_is_default(scenario, faster, slower, totals, ratio):
    results = load(scenario)
    chosen, seconds, shared = compare.default_backend(results)
    assert (chosen, shared) == (faster, 2)
    assert (seconds[faster], seconds[slower]) == totals
    study = compare.render(results, CONTEXT)
    sentence = (f"{faster} routed in {totals[0]:.1f} s against {totals[1]:.1f} s for {slower}, "
                f"{ratio} times faster. This study favours {faster} as the back end tried first")
    assert sentence in " ".join(section(study, "Default back end").split())


@pytest.mark.parametrize("scenario, narrow", [("narrower_ilp", "ilp"), ("narrower_smt", "smt")])
def test_narrower_layout_outweighs_time(scenario, narrow):
    # the other back end is faster on the cell where both reach the same width
    results = load(scenario)
    chosen, seconds, shared = compare.default_backend(results)
    assert (chosen, shared) == (narrow, 1)
    study = compare.render(results, CONTEXT)
    assert f"Only {narrow} found the narrower layout on osc_pg_1 (11 against 12 sites)" in " ".join(
        section(study, "Default back end").split())
    assert compare.differences(results) == []


def test_narrower_on_both_sides_names_no_default():
    results = load("narrower_both")
    assert compare.default_backend(results)[0] is None
    study = compare.render(results, CONTEXT)
    assert "so no default back end is named" in section(study, "Default back end")


def test_undecided_width_is_a_miss_not_a_difference():
    results = load("undecided")
    assert compare.differences(results) == []
    assert compare.misses(results) == ["osc_pg_1, smt: 12 sites undecided after 2 visits and 60083622 z3 rlimit, where ilp routed"]
    study = compare.render(results, CONTEXT)
    assert "- osc_pg_1, smt: 12 sites undecided after 2 visits and 60083622 z3 rlimit, where ilp routed." in study
    assert "reached the same width on every cell" in section(study, "Differences")
    assert compare.misses(load("narrower_ilp")) == ["osc_pg_1, smt: 11 sites undecided after 5210 z3 rlimit, where ilp routed"]


def test_ruled_out_width_is_a_difference():
    assert compare.differences(load("width_difference")) == ["osc_pg_1: ilp routed at 12 sites, smt at 13 sites"]


def test_missing_search_json(tmp_path):
    path = tmp_path / "search.json"
    with pytest.raises(compare.CompareError, match="no search.json") as error:
        compare.read_search(path, "osc_pg_1", "ilp")
    assert str(path) in str(error.value)


@pytest.mark.parametrize("fixture, reason", [
    ("bad_json", "not JSON"),
    ("missing_key", "missing key 'count_unit'"),
    ("unknown_outcome", "widths[1]: unknown outcome 'infeasible'"),
    ("missing_ilp_count", "missing key 'ilp_count'"),
    ("unknown_routed_by", "routed_by is 'cp-sat', expected ilp or smt"),
    ("zero_visits", "widths[0]: visits is 0, expected a positive integer"),
    ("repeated_width", "widths[2]: 11 sites are listed twice"),
])
def test_garbled_search_json(fixture, reason):
    path = CASES / "garbled" / f"{fixture}.json"
    with pytest.raises(compare.CompareError, match=reason.replace("[", r"\[").replace("]", r"\]")) as error:
        compare.read_search(path, "osc_pg_1", "ilp")
    assert str(error.value).startswith(str(path))


def test_routed_by_is_null_without_a_layout(tmp_path):
    record = compare.json.loads((CASES / "ilp_faster" / "inv.ilp.json").read_text())
    record.update(status="none", width_sites=None, metal2=None, wire_length=None, metal2_length=None)
    record["widths"][0]["outcome"] = "undecided"
    path = tmp_path / "search.json"
    path.write_text(compare.json.dumps(record))
    with pytest.raises(compare.CompareError, match="routed_by is \"ilp\", expected null"):
        compare.read_search(path, "inv", "ilp")
    record["routed_by"] = None
    path.write_text(compare.json.dumps(record))
    assert compare.read_search(path, "inv", "ilp")["routed_by"] is None


def test_searches_must_agree_on_the_rate():
    results = load("ilp_faster")
    results["inv"]["smt"]["z3_per_unit"] = 6800
    with pytest.raises(compare.CompareError, match="disagree on z3_per_unit: 6700 by .*; 6800 by inv smt"):
        compare.render(results, CONTEXT)


def test_rate_of_the_run():
    # pooled: smt 4,000,000 in 4 s against ilp 400 units in 4 s, so 1,000,000 / 100 a second
    results = load("ilp_faster")
    spent = {("osc_pg_1", "ilp"): (100, 1.5, 3_000_000, 2.5), ("osc_pg_1", "smt"): (300, 2.5, 1_000_000, 1.5),
             ("inv", "ilp"): (5, 0.2, 9_000_000, 3.0), ("inv", "smt"): (900, 9.0, 50, 1.0)}
    for (name, backend), (ilp, ilp_seconds, smt, smt_seconds) in spent.items():
        results[name][backend].update(ilp_count=ilp, ilp_seconds=ilp_seconds, smt_count=smt, smt_seconds=smt_seconds)
    pooled = compare.run_rate(results)
    assert pooled["searches"] == 2
    assert pooled["rate"] == pytest.approx(10_000)
    text = " ".join(section(compare.render(results, CONTEXT), "Rate between the counts").split())
    assert text.startswith("The search books 6,700 z3 rlimit counts as one CP-SAT unit. The rate was measured on "
                           "the run of this study at commit 292b18c")
    assert ("Over the 2 searches of this run that spent more than a second in each back end, z3 counted 4,000,000 "
            "in 4.0 s and CP-SAT 400 units in 4.0 s, that is 1,000,000 and 100.0 a second, or 10,000 z3 rlimit "
            "counts a CP-SAT unit.") in text


def test_no_rate_without_a_long_search():
    results = load("smt_faster")
    assert compare.run_rate(results)["searches"] == 0
    text = " ".join(section(compare.render(results, CONTEXT), "Rate between the counts").split())
    assert text.endswith("No search of this run spent more than a second in each back end, so the run gives no "
                         "rate of its own.")
    assert "of this run that spent" not in text and "a CP-SAT unit." not in text


def test_missing_cuts_fails(tmp_path):
    record = compare.json.loads((CASES / "refused" / "osc_pg_1.ilp.json").read_text())
    del record["cuts"]
    path = tmp_path / "search.json"
    path.write_text(compare.json.dumps(record))
    with pytest.raises(compare.CompareError, match="missing key 'cuts'") as error:
        compare.read_search(path, "osc_pg_1", "ilp")
    assert str(error.value).startswith(str(path))


def test_refusal_seconds_must_be_a_number(tmp_path):
    record = compare.json.loads((CASES / "refused" / "osc_pg_1.ilp.json").read_text())
    record["refusal_seconds"] = "0.9"
    path = tmp_path / "search.json"
    path.write_text(compare.json.dumps(record))
    with pytest.raises(compare.CompareError, match='refusal_seconds is "0.9", expected number'):
        compare.read_search(path, "osc_pg_1", "ilp")


@pytest.mark.parametrize("refused", [599, 601])
def test_refused_count_is_refusals_times_refusal_count(tmp_path, refused):
    # 3 refusals at 200 units each are booked at 600
    record = compare.json.loads((CASES / "refused" / "osc_pg_1.ilp.json").read_text())
    path = tmp_path / "search.json"
    path.write_text(compare.json.dumps(record))
    assert compare.read_search(path, "osc_pg_1", "ilp")["refused_count"] == 600
    record["refused_count"] = refused
    path.write_text(compare.json.dumps(record))
    with pytest.raises(compare.CompareError, match=f"refused_count is {refused}, expected refusals x refusal_count "
                                                   r"= 3 x 200 = 600"):
        compare.read_search(path, "osc_pg_1", "ilp")


def test_refusal_rate():
    # ilp first: 3 refusals in 0.9 s, smt first: 1 refusal in 0.5 s, so 4 refusals in 1.4 s and 0.35 s a
    # refusal. CP-SAT pooled: 600 units in 6 s and 400 in 4 s, so 1,000 in 10 s or 100 a second, and
    # 200 units stand for 2.0 s.
    results = load("refused")
    backwards = {"osc_pg_1": dict(reversed(results["osc_pg_1"].items()))}
    assert list(backwards["osc_pg_1"]) == ["smt", "ilp"]
    for searches in (results, backwards):
        found = compare.refusal_rate(searches)
        assert (found["searches"], found["refusals"], found["refusal_count"]) == (2, 4, 200)
        assert found["seconds"] == pytest.approx(1.4)
        assert found["mean_seconds"] == pytest.approx(0.35)
        assert found["ilp_rate"] == pytest.approx(100.0)
        assert found["count_seconds"] == pytest.approx(2.0)
    text = " ".join(section(compare.render(results, CONTEXT), "Refusals").split())
    assert text == ("The search books a refused placement at 200 CP-SAT units. Over the 2 searches of this run that "
                    "refused a placement, 4 placements were refused in 1.40 s, that is 0.350 s a refusal. At the "
                    "CP-SAT rate of this run, 100.0 units a second, 200 CP-SAT units stand for 2.00 s.")


def test_refusal_rate_without_a_cp_sat_rate():
    # neither search spends more than a second in CP-SAT, so the run has no CP-SAT rate
    results = load("refused")
    for search in results["osc_pg_1"].values():
        search["ilp_seconds"] = 0.5
    found = compare.refusal_rate(results)
    assert found["mean_seconds"] == pytest.approx(0.35)
    assert "ilp_rate" not in found and "count_seconds" not in found
    text = " ".join(section(compare.render(results, CONTEXT), "Refusals").split())
    assert text.endswith("that is 0.350 s a refusal. The CP-SAT rate could not be measured in this run, so the time "
                         "that 200 CP-SAT units stand for is not known.")
    assert "units a second" not in text


def test_searches_must_agree_on_the_refusal_count():
    results = load("refused")
    results["osc_pg_1"]["smt"]["refusal_count"] = 300
    with pytest.raises(compare.CompareError, match="disagree on refusal_count: 200 by osc_pg_1 ilp; 300 by osc_pg_1 smt"):
        compare.refusal_rate(results)


def test_table_lists_refusals_and_cuts():
    results = load("refused")
    study = compare.render(results, CONTEXT)
    for backend in compare.BACKENDS:
        assert (f"     - {backend} placements\n     - {backend} refused\n     - {backend} cuts\n"
                f"     - {backend} count\n") in study
    assert "     - 4\n     - 3\n     - 2\n     - 1400 (CP-SAT deterministic time, ms): ilp 600, smt 1340000\n" in study
    assert "     - 4\n     - 1\n     - 1\n     - 24120000 (z3 rlimit): ilp 400, smt 20100000\n" in study

    # a search without a layout still has its refusals
    search = copy.deepcopy(results["osc_pg_1"]["smt"])
    search.update(status="none", width_sites=None, metal2=None, wire_length=None, metal2_length=None, routed_by=None)
    search["widths"][1]["outcome"] = "undecided"
    assert compare.backend_cells(search)[4:7] == ["n/a", "1", "1"]


def test_no_refusals():
    results = load("ilp_faster")
    found = compare.refusal_rate(results)
    assert (found["searches"], found["refusals"], found["seconds"]) == (0, 0, 0.0)
    assert "mean_seconds" not in found
    study = compare.render(results, CONTEXT)
    assert section(study, "Refusals").strip() == \
        "No search of this run refused a placement while its routing model was built."
    assert "     - 3\n     - 0\n     - 0\n     - 29566 (CP-SAT deterministic time, ms)" in study


# END TO END with a fake oscell

@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    for source, target in [
        ("tech/sg13g2_template.toml", "tech/sg13g2_template.toml"),
        ("tech/rule_terms.toml", "tech/rule_terms.toml"),
        ("cells/osc_pg_1/osc_pg_1.cdl", "cells/osc_pg_1/osc_pg_1.cdl"),
        ("cells/osc_pg_1/cell.toml", "cells/osc_pg_1/cell.toml"),
        ("tests/cases/inv.cdl", "tests/cases/inv.cdl"),
        ("tests/cases/inv.toml", "tests/cases/inv.toml"),
        ("tests/cases/inv2.cdl", "tests/cases/inv2.cdl"),
    ]:
        (root / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(REPO / source, root / target)

    def git(*words):
        subprocess.run(["git", "-C", str(root), "-c", "user.name=pytest", "-c", "user.email=pytest@localhost", *words],
                       check=True, capture_output=True)

    git("init", "--quiet")
    git("add", ".")
    git("commit", "--quiet", "-m", "cells")
    return root


def run(tmp_path, project, fixtures, *names, pairs=1, delays=None, options=()):
    # one pair runs under the real taskset; more pairs than the machine has cores go through a
    # stand-in that passes the core on without pinning
    environment = dict(os.environ)
    cores = sorted(os.sched_getaffinity(0))[:2 * pairs]
    if pairs > 1:
        cores = list(range(2 * pairs))
        taskset = tmp_path / "taskset"
        taskset.write_text('#!/bin/sh\n[ "$1" = -c ] || exit 9\ncore=$2\nshift 2\nFAKE_CORE=$core exec "$@"\n')
        taskset.chmod(0o755)
        environment["COMPARE_TASKSET"] = str(taskset)
    assert len(cores) == 2 * pairs, f"the test needs {2 * pairs} cores to pin to"
    oscell = tmp_path / "oscell"
    oscell.write_text(f"#!{sys.executable}\nFIXTURES = {str(fixtures)!r}\nDELAYS = {delays or {}!r}\n"
                      f"EVENTS = {str(tmp_path / 'events')!r}\n{FAKE_OSCELL}")
    oscell.chmod(0o755)
    out = project / "doc" / "studies" / "backends.rst"
    command = [sys.executable, str(SCRIPT), "--oscell", str(oscell), "--project", str(project), "--out", str(out),
               "--cores", ",".join(map(str, cores)), *options, *names]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60, env=environment)
    return result, out, list(zip(cores[0::2], cores[1::2]))


def test_end_to_end(tmp_path, project):
    (project / "notes.txt").write_text("untracked\n")
    fixtures = tmp_path / "fixtures"
    shutil.copytree(CASES / "ilp_faster", fixtures)
    for path in (CASES / "pairs").glob("*.json"):
        shutil.copy(path, fixtures)

    # The delays keep osc_pg_1 on the first pair while inv and then inv2 pass through the second.
    result, out, pairs = run(tmp_path, project, fixtures, "osc_pg_1", "inv", "inv2", pairs=2,
                             delays={"osc_pg_1": 1.5, "inv": 0.2, "inv2": 0.2}, options=["--limit-ilp", "500"])
    assert result.returncode == 0, result.stderr
    study = out.read_text()
    assert study.startswith(".. Generated by scripts/compare_backends.py (make compare); do not edit.\n")
    assert "+ changes" not in study
    assert "   * - osc_pg_1\n     - 14\n     - 11\n     - 12\n     - ilp\n     - 14.72\n     - 0.00\n     - 3\n" in study
    assert "     - 29566 (CP-SAT deterministic time, ms): ilp 29400, smt 1112200\n     - 10.0\n" in study
    assert "     - 29566000 (z3 rlimit): ilp 10, smt 29499000\n     - 45.0\n" in study
    assert "     - smt routed by\n" in study
    (a, b), (c, d) = pairs
    assert f"taken in the 2 pairs ({a}, {b}) and ({c}, {d})." in " ".join(study.split())

    # Order of ending against order of the table
    ended = [line.split(": ")[1] for line in result.stdout.splitlines()[:-1]]
    assert ended == ["inv", "inv2", "osc_pg_1"]
    assert [line[len("   * - "):] for line in study.splitlines() if line.startswith("   * - ")] == \
        ["Cell", "osc_pg_1", "inv", "inv2"]

    # Cores and pairs
    spans = {}
    for line in (tmp_path / "events").read_text().splitlines():
        name, backend, core, start, end = line.split()
        spans.setdefault(name, {})[backend] = (int(core), float(start), float(end))
    held = {}
    for name, runs in spans.items():
        pair = (runs["ilp"][0], runs["smt"][0])
        assert pair in pairs, f"{name} ran on cores {pair}"
        held.setdefault(pair, []).append((min(run[1] for run in runs.values()), max(run[2] for run in runs.values())))
    assert len(held) == 2
    for times in held.values():
        times.sort()
        assert all(end <= start for (_, end), (start, _) in zip(times, times[1:]))

    for backend, core in zip(compare.BACKENDS, pairs[0]):
        scratch = project / "build" / "compare" / backend / "osc_pg_1"
        assert (scratch / "tech" / "rule_terms.toml").read_bytes() == (project / "tech" / "rule_terms.toml").read_bytes()
        assert (scratch / "cells" / "osc_pg_1" / "cell.toml").is_file()
        assert (project / "build" / "compare" / backend / "inv" / "cells" / "inv" / "cell.toml").is_file()
        log = (scratch / "resolve.out").read_text().splitlines()
        assert log[0] == f"affinity {core}"
        limit = " --limit 500" if backend == "ilp" else ""
        assert log[1] == f"arguments resolve osc_pg_1 --backend {backend} --jobs 1 --root {scratch}{limit}"


def test_width_difference_exits_1(tmp_path, project):
    with open(project / "cells" / "osc_pg_1" / "cell.toml", "a") as toml:
        toml.write("\n")
    result, out, pairs = run(tmp_path, project, CASES / "width_difference", "osc_pg_1")
    assert result.returncode == 1, result.stderr
    study = out.read_text()
    assert "+ changes" in study
    (a, b), = pairs
    assert f"single pair ({a}, {b}). The two searches of a cell ran side by side on it, ilp first on core {a} and " \
        f"smt first on core {b}, and the cells ran one after another." in " ".join(study.split())
    assert "- osc_pg_1: ilp routed at 12 sites, smt at 13 sites." in section(study, "Differences")


def test_failed_run_names_the_run(tmp_path, project):
    fixtures = tmp_path / "fixtures"
    fixtures.mkdir()
    shutil.copyfile(CASES / "ilp_faster" / "inv.ilp.json", fixtures / "inv.ilp.json")
    result, out, _ = run(tmp_path, project, fixtures, "inv")
    assert result.returncode == 2
    log = project / "build" / "compare" / "smt" / "inv" / "resolve.out"
    assert "smt run of inv" in result.stderr
    assert f"exited with status 3: oscell: resolve inv: fake failure (see {log})" in result.stderr
    assert "Traceback" not in result.stderr
    assert not out.exists()


def test_cell_limit_takes_the_place_of_the_common_limits(tmp_path, project):
    fixtures = tmp_path / "fixtures"
    shutil.copytree(CASES / "ilp_faster", fixtures)
    for path in (CASES / "pairs").glob("*.json"):
        shutil.copy(path, fixtures)
    result, _, _ = run(tmp_path, project, fixtures, "inv", "inv2",
                       options=["--limit-ilp", "500", "--cell-limit", "inv2=700,9000"])
    assert result.returncode == 0, result.stderr
    limits = {}
    for name in ("inv", "inv2"):
        for backend in compare.BACKENDS:
            log = (project / "build" / "compare" / backend / name / "resolve.out").read_text().splitlines()
            limits[name, backend] = log[1].partition("--limit ")[2] or None
    assert limits == {("inv", "ilp"): "500", ("inv", "smt"): None, ("inv2", "ilp"): "700", ("inv2", "smt"): "9000"}


def test_cell_limit_of_a_name_not_compared_fails(tmp_path, project):
    result, out, _ = run(tmp_path, project, CASES / "ilp_faster", "inv", options=["--cell-limit", "inv2=700,9000"])
    assert result.returncode == 2
    assert "--cell-limit names inv2, which are not among the names to compare" in result.stderr
    assert not (project / "build" / "compare").exists()
    assert not out.exists()


def test_unknown_name_fails(tmp_path, project):
    result, out, _ = run(tmp_path, project, CASES / "ilp_faster", "inv", "nand9")
    assert result.returncode == 2
    assert "nand9 is neither a cell" in result.stderr
    assert not (project / "build" / "compare").exists()
    assert not out.exists()


def test_cores_are_read_as_pairs():
    assert compare.core_pairs("0,1") == [(0, 1)]
    assert compare.core_pairs("4, 5,2,3") == [(4, 5), (2, 3)]


@pytest.mark.parametrize("option, value, reason", [
    ("--cores", "0,1,2", "expected an even number of cores, taken in pairs, got 3 in '0,1,2'"),
    ("--cores", "0,1,2,1", "core 1 is given more than once in '0,1,2,1'"),
    ("--cores", "0,x", "expected core numbers such as 0,1,2,3, got '0,x'"),
    ("--cell-limit", "inv", "expected NAME=ILP,SMT, got 'inv'"),
    ("--cell-limit", "inv=500", "expected NAME=ILP,SMT, got 'inv=500'"),
    ("--cell-limit", "=500,600", "expected NAME=ILP,SMT, got '=500,600'"),
    ("--cell-limit", "inv=500,x", "expected a positive count, got 'x'"),
    ("--cell-limit", "inv=0,600", "expected a positive count, got '0'"),
])
def test_bad_option_fails(tmp_path, capsys, option, value, reason):
    with pytest.raises(SystemExit) as exit:
        compare.main(["--oscell", "oscell", "--project", str(tmp_path), "--out", str(tmp_path / "backends.rst"),
                      option, value, "inv"])
    assert exit.value.code == 2
    assert f"argument {option}: {reason}" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_reused_searches_are_read_and_named(tmp_path, project):
    # searches left by an earlier run stand in for new ones; the fake oscell must not be called
    fixtures = tmp_path / "fixtures"
    shutil.copytree(CASES / "ilp_faster", fixtures)
    for backend in compare.BACKENDS:
        folder = project / "build" / "compare" / backend / "inv" / "build" / "cells" / "inv"
        folder.mkdir(parents=True)
        shutil.copyfile(fixtures / f"inv.{backend}.json", folder / "search.json")
    (fixtures / "inv.ilp.json").unlink()
    result, out, _ = run(tmp_path, project, fixtures, "osc_pg_1", "inv", options=["--reuse", "inv"])
    assert result.returncode == 0, result.stderr
    study = " ".join(out.read_text().split())
    assert "The searches of inv were not run again" in study

    # a reused name without its results fails, and so does one that is not compared
    shutil.rmtree(project / "build" / "compare" / "smt" / "inv")
    result, _, _ = run(tmp_path, project, fixtures, "osc_pg_1", "inv", options=["--reuse", "inv"])
    assert result.returncode == 2 and "search.json" in result.stderr
    result, _, _ = run(tmp_path, project, fixtures, "osc_pg_1", options=["--reuse", "inv"])
    assert result.returncode == 2 and "not among the names" in result.stderr
