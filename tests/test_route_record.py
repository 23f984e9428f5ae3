# Route record tests

import json
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from sc12t import template as row_template
from sc12t.layout import build, generator, lclayout_route, placers, record, routes

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def template():
    return row_template.load()


@pytest.fixture
def project(tmp_path):
    """A copy of the committed sources that a route attempt reads, with the committed record."""
    for path in subprocess.run(["git", "ls-files", "cells", "tech", "sc12t"], cwd=ROOT, capture_output=True,
                               text=True, check=True).stdout.split():
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, tmp_path / path)
    return tmp_path


def entries(root):
    return tomllib.loads((root / record.RECORD).read_text())


def write(root, data):
    (root / record.RECORD).write_text(record.dumps(data))


# Digests
def test_committed_record_matches_its_sources():
    for name in entries(ROOT):
        record.entry(name, ROOT)
        print(f"{name}: digest matches")


@pytest.mark.parametrize("path", ["cells/inv_1.cdl", "cells/inv_1.py", "tech/lclayout_sky130.py",
                                  "sc12t/layout/lclayout_fixes.py", "cells/placement/inv_1.json"])
def test_changed_source_is_stale(project, path):
    with open(project / path, "a") as stream:
        stream.write("\n")
    with pytest.raises(record.RecordError, match=rf"{path} changed\);.*`make routes ROUTE_CELLS=inv_1`"):
        record.entry("inv_1", project)


@pytest.mark.parametrize("package", ["lclayout", "networkx"])
def test_new_package_version_is_stale(project, monkeypatch, package):
    installed = record.metadata.version
    monkeypatch.setattr(record.metadata, "version", lambda name: "99.0" if name == package else installed(name))
    with pytest.raises(record.RecordError, match=rf"\({package} version changed\)"):
        record.entry("inv_1", project)


def test_new_iteration_limit_is_stale(project, monkeypatch):
    monkeypatch.setattr(lclayout_route, "ROUTE_ITERATIONS", lclayout_route.ROUTE_ITERATIONS + 1)
    with pytest.raises(record.RecordError, match=r"iteration limit changed"):
        record.entry("inv_1", project)


def test_cell_without_transistors_ignores_lclayout_sources(project):
    with open(project / "tech" / "lclayout_sky130.py", "a") as stream:
        stream.write("\n")
    assert record.entry("tap_1", project)["route"] == "gdstk"


def test_stale_digest_stops_make_cells(project):
    (project / "Makefile").write_text((ROOT / "Makefile").read_text())
    (project / ".venv").symlink_to(ROOT / ".venv")
    assert (project / ".venv" / ".done").exists(), "the test needs the project's .venv"
    with open(project / "cells" / "inv_1.cdl", "a") as stream:
        stream.write("* changed\n")

    # Take the shared .venv as it is, never reinstalling it
    result = subprocess.run(["make", "--no-print-directory", "-o", ".venv/.done", "cells"], cwd=project,
                            capture_output=True, text=True, env=dict(os.environ, MAKEFLAGS=""))
    print(result.stderr.strip().splitlines()[-2:])
    assert result.returncode != 0
    assert "the entry of inv_1 was made from other sources (cells/inv_1.cdl changed)" in result.stderr
    assert "run `make routes ROUTE_CELLS=inv_1`" in result.stderr


def test_missing_entry_names_the_target(project):
    data = entries(project)
    del data["inv_1"]
    write(project, data)
    with pytest.raises(record.RecordError, match=r"no entry for inv_1; run `make routes ROUTE_CELLS=inv_1`"):
        record.entry("inv_1", project)


def test_missing_record_names_the_target(project):
    (project / record.RECORD).unlink()
    with pytest.raises(record.RecordError, match=r"routes.toml: no such file; run `make routes`"):
        record.entry("inv_1", project)


def test_garbled_record_fails_unchecked_too(project):
    (project / record.RECORD).write_text("[inv_1\nroute = 'lclayout'\n")
    with pytest.raises(record.RecordError, match="not a route record"):
        record.raw(project / record.RECORD)


def test_missing_record_reads_as_empty(project):
    (project / record.RECORD).unlink()
    assert record.raw(project / record.RECORD) == {}


def test_garbled_record_fails(project):
    (project / record.RECORD).write_text("[inv_1\nroute = 'lclayout'\n")
    with pytest.raises(record.RecordError, match="not a route record"):
        record.load(project)


@pytest.mark.parametrize("change, message", [
    ({"route": "magic"}, "not one of lclayout, gdstk"),
    ({"iterations": -1}, "no whole iteration count"),
    ({"iterations": "1"}, "no whole iteration count"),
    ({"route": "gdstk"}, "names no part of lclayout at fault"),
])
def test_bad_entry_fails(project, change, message):
    data = entries(project)
    data["inv_1"].update(change)
    write(project, data)
    with pytest.raises(record.RecordError, match=message):
        record.load(project)


def test_entry_without_digest_fails(project):
    data = entries(project)
    del data["inv_1"]["digest"]
    write(project, data)
    with pytest.raises(record.RecordError, match="has no digest"):
        record.load(project)


def test_record_text_reads_back():
    data = entries(ROOT)
    assert tomllib.loads(record.dumps(data)) == data


# Interpreter
def recorded_python(root, name="inv_1"):
    return entries(root)[name]["sources"][record.PYTHON]


def micro_step(version, step):
    major, minor, micro = (int(part) for part in version.split("."))
    return f"{major}.{minor}.{micro + step}"


def test_committed_record_names_the_interpreter_of_every_lclayout_entry():
    running = record.platform.python_version()
    for name, entry in entries(ROOT).items():
        if entry["route"] == "lclayout":
            print(f"{name}: routed under Python {entry['sources'][record.PYTHON]}")
            assert entry["sources"][record.PYTHON] == running


@pytest.mark.parametrize("step", [1, -1])
def test_venv_one_micro_version_off_is_refused(project, monkeypatch, step):
    version = recorded_python(project)
    other = micro_step(version, step)
    monkeypatch.setattr(record.platform, "python_version", lambda: other)
    with pytest.raises(record.RecordError) as caught:
        record.entry("inv_1", project)
    print(caught.value)
    message = str(caught.value)
    assert f"routed under Python {version}" in message and f"runs Python {other}" in message
    assert "`make routes`" in message and record.INTERPRETER in message


def test_venv_on_the_recorded_interpreter_is_taken(project):
    assert record.entry("inv_1", project)["route"] == "lclayout"


def test_other_interpreter_is_refused_before_routing(template, monkeypatch):
    other = micro_step(recorded_python(ROOT), 1)
    monkeypatch.setattr(record.platform, "python_version", lambda: other)

    def route(*arguments, **keywords):
        raise AssertionError("lclayout was started under another interpreter")

    monkeypatch.setattr(lclayout_route, "route", route)
    with pytest.raises(build.BuildError, match=rf"routed under Python .* runs Python {re.escape(other)}"):
        build.build("inv_1", template)


def test_other_interpreter_stops_make_cells(project):
    data = entries(project)
    other = micro_step(data["inv_1"]["sources"][record.PYTHON], 1)
    data["inv_1"]["sources"][record.PYTHON] = other
    write(project, data)
    (project / "Makefile").write_text((ROOT / "Makefile").read_text())
    (project / ".venv").symlink_to(ROOT / ".venv")
    assert (project / ".venv" / ".done").exists(), "the test needs the project's .venv"
    result = subprocess.run(["make", "--no-print-directory", "-o", ".venv/.done", "build/gds/inv_1.gds"], cwd=project,
                            capture_output=True, text=True, env=dict(os.environ, MAKEFLAGS=""))
    print(result.stderr.strip().splitlines()[-1:])
    assert result.returncode != 0
    assert f"inv_1 was routed under Python {other}, and this venv runs Python {record.platform.python_version()}" in result.stderr
    assert not (project / "build" / "gds" / "inv_1.gds").exists()


@pytest.mark.parametrize("version", ["3.13", "3.13.x", "", "Python 3.13.5", "3.13.5 ", 3.135])
def test_garbled_interpreter_version_fails(project, version):
    data = entries(project)
    data["inv_1"]["sources"][record.PYTHON] = version
    write(project, data)
    with pytest.raises(record.RecordError, match="gives the interpreter as .*, not a version"):
        record.load(project)


def test_entry_without_interpreter_fails(project):
    data = entries(project)
    del data["inv_1"]["sources"][record.PYTHON]
    write(project, data)
    with pytest.raises(record.RecordError, match=r"lclayout entry of inv_1 names no interpreter"):
        record.load(project)


def test_refused_entries_name_each_entry_left_from_before(project):
    data = entries(project)
    del data["mux2_1"]["sources"][record.PYTHON]
    data["xor2_1"]["sources"][record.PYTHON] = "3.13"
    refused = record.refused_entries(project / record.RECORD, data)
    print(refused)
    assert [name for name, _ in refused] == ["mux2_1", "xor2_1"]
    assert "names no interpreter" in refused[0][1] and "not a version" in refused[1][1]


def test_committed_record_has_no_refused_entry():
    assert record.refused_entries(ROOT / record.RECORD, entries(ROOT)) == []


def test_gdstk_entry_needs_no_interpreter(project):
    assert record.PYTHON not in entries(project)["tap_1"]["sources"]
    assert record.entry("tap_1", project)["route"] == "gdstk"


def fake_interpreter(tmp_path, version):
    path = tmp_path / "python3"
    path.write_text(f"#!/bin/sh\necho {version}\n")
    path.chmod(0o755)
    return str(path)


def test_recording_under_another_interpreter_is_refused(tmp_path):
    other = micro_step(record.platform.python_version(), 1)
    with pytest.raises(record.RecordError, match=rf"runs Python .* is Python {re.escape(other)}"):
        record.check_interpreter(fake_interpreter(tmp_path, other))


def test_recording_under_the_same_interpreter_is_taken(tmp_path):
    running = record.platform.python_version()
    assert record.check_interpreter(fake_interpreter(tmp_path, running)) == running


def test_recording_without_the_interpreter_fails(tmp_path):
    with pytest.raises(record.RecordError, match="cannot be run"):
        record.check_interpreter(str(tmp_path / "python3"))


def test_lclayout_packages_are_in_the_digest():
    found = record.sources("inv_1")
    for package in ("networkx", "numpy", "scipy", "klayout"):
        assert f"{package} version" in found


# CI limit
@pytest.mark.parametrize("recorded, routes", [(0, False), (1, True)])
def test_ci_limit_is_recorded_count_plus_margin(template, monkeypatch, recorded, routes):
    # inv_1 routes in one iteration, so a limit of one iteration is just short of it
    entry = dict(record.entry("inv_1"), iterations=recorded)
    monkeypatch.setattr(record, "entry", lambda name, root: entry)
    monkeypatch.setattr(record, "MARGIN", 1)
    if routes:
        _, run = build.build("inv_1", template)
        assert run["iterations"] == 1
    else:
        with pytest.raises(build.BuildError, match=r"within 1 iterations, its recorded count of 0 plus a margin of 1.*`make routes ROUTE_CELLS=inv_1`"):
            build.build("inv_1", template)


@pytest.mark.parametrize("recorded", [2, 0])
def test_other_count_than_recorded_fails(template, monkeypatch, recorded):
    # inv_1 routes in one iteration, within the limit of either count plus the margin
    entry = dict(record.entry("inv_1"), iterations=recorded)
    monkeypatch.setattr(record, "entry", lambda name, root: entry)
    monkeypatch.setattr(record, "MARGIN", 10)
    with pytest.raises(build.BuildError, match=rf"routed inv_1 in 1 iterations where the route record gives {recorded}.*"
                                               r"`make routes ROUTE_CELLS=inv_1`"):
        build.build("inv_1", template)


def test_other_width_than_recorded_fails(template, monkeypatch):
    entry = dict(record.entry("tap_1"), sites=2)
    monkeypatch.setattr(record, "entry", lambda name, root: entry)
    with pytest.raises(build.BuildError, match="drew 1 sites where the route record gives 2"):
        build.build("tap_1", template)


# Placements
def placement_of(root, name):
    return json.loads((root / "cells" / "placement" / f"{name}.json").read_text())


def test_stored_placement_fits(project):
    assert record.placement_problems("inv_1", project / "cells" / "placement" / "inv_1.json", project) == []


def test_swapped_source_and_drain_still_fits(project):
    data = placement_of(project, "inv_1")
    source, gate, drain = data["transistor_nets"]["PULL_UP"]
    data["transistor_nets"]["PULL_UP"] = [drain, gate, source]
    path = project / "swapped.json"
    path.write_text(json.dumps(data))
    assert record.placement_problems("inv_1", path, project) == []


@pytest.mark.parametrize("edit, problem", [
    (lambda data: data["transistor_nets"].update(PULL_UP=["VPWR", "B", "Y"]), "PULL_UP has other nets"),
    (lambda data: data["transistor_nets"].pop("PULL_UP") and data["transistor_locations"].pop("PULL_UP"), "PULL_UP is not placed"),
    (lambda data: data["transistor_nets"].update(EXTRA=["Y", "A", "VGND"]), "EXTRA is not in the schematic"),
    (lambda data: data["transistor_locations"].pop("PULL_UP"), "its locations and nets name different devices"),
])
def test_unfit_placement_is_named(project, edit, problem):
    data = placement_of(project, "inv_1")
    edit(data)
    path = project / "unfit.json"
    path.write_text(json.dumps(data))
    assert problem in record.placement_problems("inv_1", path, project)


def test_garbled_placement_does_not_fit(project):
    path = project / "garbled.json"
    path.write_text('{"transistor_nets": ')
    assert record.placement_problems("inv_1", path, project)[0].startswith("it cannot be read")


def test_missing_schematic_names_the_file(project):
    with pytest.raises(record.RecordError, match=r"nand9_1\.cdl: no such file"):
        record.transistors("nand9_1", project)


def test_garbled_schematic_names_the_file(project):
    (project / "cells" / "inv_1.cdl").write_text(".SUBCKT inv_1 A VGND VNB VPB VPWR Y\nM1 Y A\n")
    with pytest.raises(record.RecordError, match=r"inv_1\.cdl"):
        record.transistors("inv_1", project)


# Choice of route
def routed(placement, sites, iterations):
    return {"placement": placement, "routed": True, "sites": sites, "iterations": iterations}


@pytest.mark.parametrize("order", [1, -1])
def test_fewest_sites_win(order):
    attempts = [routed("stored", 4, 1), routed("flat", 3, 90)][::order]
    assert record.best(attempts)["placement"] == "flat"


@pytest.mark.parametrize("order", [1, -1])
def test_fewest_iterations_break_a_tie(order):
    attempts = [routed("stored", 3, 12), routed("flat", 3, 11)][::order]
    assert record.best(attempts)["placement"] == "flat"


def test_equal_attempts_keep_the_first():
    assert record.best([routed("stored", 3, 1), routed("flat", 3, 1)])["placement"] == "stored"


def test_no_routed_attempt_gives_none():
    assert record.best([{"placement": "stored", "routed": False}]) is None


def fake_attempts(results):
    def attempt(name, template, placement, label, placer, root):
        result = dict(results[label], placement=label, seconds=1.0)
        copy = root / f"{label}.json"
        copy.write_text((ROOT / "cells" / "placement" / f"{name}.json").read_text())
        result["placement_file"] = copy
        return result
    return attempt


def test_failed_attempts_fall_back_with_the_fault(project, template, monkeypatch):
    failure = {"routed": False, "message": "no route for the test", "fault": "graphrouter/pathfinder.py"}
    monkeypatch.setattr(record, "attempt", fake_attempts({"stored": failure, "flat": failure}))
    entry = record.try_cell("inv_1", template, 1, project)
    assert entry["route"] == "gdstk" and entry["sites"] == 3
    assert entry["message"] == "no route for the test" and entry["fault"] == "graphrouter/pathfinder.py"


def test_own_placement_replaces_the_stored_one(project, template, monkeypatch):
    results = {"stored": routed("stored", 4, 3), "flat": routed("flat", 3, 5)}
    monkeypatch.setattr(record, "attempt", fake_attempts(results))
    entry = record.try_cell("inv_1", template, 1, project)
    assert entry["route"] == "lclayout" and entry["placement"] == "flat" and entry["iterations"] == 5
    assert (project / "cells" / "placement" / "inv_1.json").exists()


def test_unfit_placement_is_dropped_before_routing(project, template, monkeypatch):
    stored = project / "cells" / "placement" / "inv_1.json"
    stored.write_text(stored.read_text().replace('"A"', '"B"'))
    tried = []

    def attempt(name, template, placement, label, placer, root):
        tried.append(label)
        return {"placement": label, "routed": False, "message": "test", "fault": "test", "seconds": 0.0}

    monkeypatch.setattr(record, "attempt", attempt)
    record.try_cell("inv_1", template, 1, project)
    assert tried == ["flat", "hierarchical"]
    assert not stored.exists()


def test_cell_without_transistors_takes_gdstk(project, template):
    entry = record.try_cell("fill_2", template, 1, project)
    assert entry["route"] == "gdstk" and "no transistors" in entry["message"] and entry["sites"] == 2


def test_missing_generator_names_the_file(project):
    with pytest.raises(generator.GeneratorError, match=r"fill_4\.py: no such file"):
        generator.load("fill_4", project)


def test_garbled_generator_names_the_file(project):
    (project / "cells" / "fill_4.py").write_text("def build(template)\n")
    with pytest.raises(generator.GeneratorError, match=r"fill_4\.py"):
        generator.load("fill_4", project)


# lclayout's fault
LOG = """\
2026-12-20 00:06:25       pathfinder     INFO: Routing iteration 1
2026-12-20 00:06:25       pathfinder  WARNING: Failed to route: reached maximum iterations (2)
2026-12-20 00:06:25           router  WARNING: Routing failed
2026-12-20 00:06:25       standalone    ERROR: failed to create layout: Failed to create layout
  File "/x/lib/python3.11/site-packages/lclayout/standalone.py", line 836, in create_cell_layout
Exception: Failed to create layout
"""


def test_fault_names_the_first_warning_and_the_raise():
    assert lclayout_route.fault(LOG) == (
        "graphrouter/pathfinder.py (first warning: Failed to route: reached maximum iterations (2)),"
        " raised in standalone.py, create_cell_layout"
    )


def test_fault_without_output_says_so():
    assert lclayout_route.fault("") == "lclayout gave no warning, error or traceback"


# Budget
@pytest.mark.parametrize("seconds, over", [(600.0, False), (600.6, True)])
def test_budget_line_flags_a_route_past_the_budget(seconds, over):
    lines = list(record.budget_lines({"a": {"route": "lclayout", "seconds": seconds}, "b": {"route": "gdstk"}}))
    print(lines)
    assert lines[0].startswith("CI repeats 1 lclayout route for")
    assert (len(lines) == 2) == over


# Route page
def test_route_page_lists_each_cell(tmp_path):
    routes.main([str(ROOT / record.RECORD), "--out", str(tmp_path / "routes.rst")])
    text = (tmp_path / "routes.rst").read_text()
    python = record.platform.python_version()
    assert f"   * - inv_1\n     - lclayout\n     - gdstk 3, lclayout 3\n     - 3\n     - 1\n     - {python}\n" in text
    assert "   * - fill_1\n     - gdstk\n     - gdstk 1\n     - 1\n     - none\n     - none\n" in text
    assert "recorded count plus 10 iterations" in text


def test_route_page_names_the_fault(tmp_path):
    data = entries(ROOT)
    data["inv_1"].update(route="gdstk", message="no route", fault="graphrouter/pathfinder.py")
    (tmp_path / "routes.toml").write_text(record.dumps(data))
    routes.main([str(tmp_path / "routes.toml"), "--out", str(tmp_path / "routes.rst")])
    assert "no route. Part of lclayout at fault: graphrouter/pathfinder.py" in (tmp_path / "routes.rst").read_text()


def test_route_page_missing_record_fails(tmp_path):
    with pytest.raises(SystemExit, match="no such file"):
        routes.main([str(tmp_path / "none.toml"), "--out", str(tmp_path / "routes.rst")])


def test_route_page_garbled_record_fails(tmp_path):
    (tmp_path / "bad.toml").write_text("[inv_1\n")
    with pytest.raises(SystemExit, match="not a route record"):
        routes.main([str(tmp_path / "bad.toml"), "--out", str(tmp_path / "routes.rst")])


def test_route_page_entry_without_message_fails(tmp_path):
    data = entries(ROOT)
    del data["inv_1"]["message"]
    (tmp_path / "routes.toml").write_text(record.dumps(data))
    with pytest.raises(SystemExit, match="has no message"):
        routes.main([str(tmp_path / "routes.toml"), "--out", str(tmp_path / "routes.rst")])


# Kit widths on the route page
KIT_LEF = """MACRO sky130_fd_sc_hd__inv_1
  ORIGIN 0.000 0.000 ;
  SIZE {width} BY 2.720 ;
END sky130_fd_sc_hd__inv_1
MACRO sky130_fd_sc_hd__inv_2
  SIZE 1.840 BY 2.720 ;
END sky130_fd_sc_hd__inv_2
"""


def kit_case(tmp_path, width="1.380", library='[inv_1]\nkit = "sky130_fd_sc_hd__inv_1"\n'):
    (tmp_path / "kit.lef").write_text(KIT_LEF.format(width=width))
    (tmp_path / "library.toml").write_text(library)
    return routes.kit_sites(["inv_1"], tmp_path / "library.toml", tmp_path / "kit.lef", 0.46)


def test_kit_sites_read_from_the_kit_lef(tmp_path):
    assert kit_case(tmp_path) == {"inv_1": 3}


@pytest.mark.parametrize("width, library, message", [
    ("1.385", None, "no whole number of 0.46 um sites"),
    ("wide", None, "has SIZE 'wide'"),
    ("1.380", '[inv_1]\nkit = "sky130_fd_sc_hd__inv_4"\n', "no MACRO sky130_fd_sc_hd__inv_4 with a SIZE"),
    ("1.380", '[inv_1]\ndrive = 1\n', "inv_1 names no kit cell"),
    ("1.380", '[inv_1\n', "cannot be read"),
])
def test_kit_sites_refuse_what_they_cannot_read(tmp_path, width, library, message):
    with pytest.raises(routes.KitError, match=re.escape(message)):
        kit_case(tmp_path, width, library or '[inv_1]\nkit = "sky130_fd_sc_hd__inv_1"\n')


def test_kit_sites_missing_lef_fails(tmp_path):
    (tmp_path / "library.toml").write_text('[inv_1]\nkit = "sky130_fd_sc_hd__inv_1"\n')
    with pytest.raises(routes.KitError, match="kit.lef: cannot be read"):
        routes.kit_sites(["inv_1"], tmp_path / "library.toml", tmp_path / "kit.lef", 0.46)


def test_route_page_without_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit, match="PDK_ROOT is not set"):
        routes.main([str(ROOT / record.RECORD), "--out", str(tmp_path / "routes.rst")])


def test_attempt_rows_give_every_width_beside_the_kit():
    data = {"dfxtp_1": {"attempts": [
        {"placement": "stored", "routed": True, "iterations": 41, "sites": 21, "seconds": 91.2},
        {"placement": "flat", "routed": False, "iterations": 1000, "sites": 16, "seconds": 2400.0, "message": "no route"},
        {"placement": "hierarchical", "routed": False, "skipped": True, "seconds": 0.0, "message": "skipped: stored"},
    ]}}
    rows = list(routes.attempt_rows(data, {"dfxtp_1": 16}))
    assert rows[0] == "   * - dfxtp_1\n     - stored\n     - 21\n     - 16\n     - routed in 41 iterations\n     - 91.2\n"
    assert "     - 16\n     - 16\n     - not routed after 1000 iterations: no route\n" in rows[1]
    assert "     - none\n     - 16\n     - skipped: stored\n" in rows[2]
