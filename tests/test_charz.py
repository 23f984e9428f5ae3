# Characteriser tests

import contextlib
import copy
import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from sc12t.charz import config, deck, liberty, logic, ngspice, results, verilog
from sc12t.charz.logic import CellLogic, LogicError

CASES = Path(__file__).parent / "cases" / "charz"
NETLIST = CASES / "inv_1.spice"
ROOT = Path(__file__).resolve().parents[1]
NS, PF = 1e-9, 1e-12
POS, NEG = "positive_unate", "negative_unate"


def near(value, rel=1e-9):
    """pytest.approx without its absolute tolerance of 1e-12, which would swallow picoseconds and femtofarads."""
    return pytest.approx(value, rel=rel, abs=0)


# Cells of the logic tests: inputs, functions, and each arc as (related, side, sense, when)
LOGIC = {
    "inv_1": (["A"], {"Y": "!A"}, [("A", {}, NEG, "")]),
    "buf_1": (["A"], {"Y": "A"}, [("A", {}, POS, "")]),
    "nand2_1": (["A", "B"], {"Y": "!(A & B)"}, [("A", {"B": 1}, NEG, ""), ("B", {"A": 1}, NEG, "")]),
    "xor2_1": (["A", "B"], {"Y": "A ^ B"}, [("A", {"B": 0}, POS, "!B"), ("A", {"B": 1}, NEG, "B"),
                                            ("B", {"A": 0}, POS, "!A"), ("B", {"A": 1}, NEG, "A")]),
    "mux2_1": (["A0", "A1", "S"], {"Y": "(A0 & !S) | (A1 & S)"},
               [("A0", {"A1": 0, "S": 0}, POS, "!A1 & !S"), ("A0", {"A1": 1, "S": 0}, POS, "A1 & !S"),
                ("A1", {"A0": 0, "S": 1}, POS, "!A0 & S"), ("A1", {"A0": 1, "S": 1}, POS, "A0 & S"),
                ("S", {"A0": 0, "A1": 1}, POS, "!A0 & A1"), ("S", {"A0": 1, "A1": 0}, NEG, "A0 & !A1")]),
}


def logic_cell(name):
    inputs, functions, _ = LOGIC[name]
    return config.Cell(name, "logic", [*inputs, *config.SUPPLIES, *functions], CellLogic(name, inputs, functions))


def edited(tmp_path, source, old, new):
    """A copy of a file with one text replaced; the text must be there."""
    text = Path(source).read_text()
    assert old in text, f"{old!r} is not in {source}"
    path = tmp_path / Path(source).name
    path.write_text(text.replace(old, new))
    return path


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """A stand-in PDK_ROOT with the two files that the characteriser looks for."""
    combined = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text("* models\n")
    (combined / "spinit").write_text("set ngbehavior=hsa\nset num_threads=8\n  set num_threads = 4\nset ng_nomodcheck\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return tmp_path / "pdk"


@pytest.fixture
def inv():
    return config.cell("inv_1", NETLIST)


def make_deck(cell, corner, settings):
    return deck.Deck(cell, corner, settings, NETLIST)


def plausible(made):
    """Measurements for every name of a deck that collect() takes: each output settled on its rail."""
    made.text()
    values = {}
    for item in made.copies:
        for name in item.names:
            if name.startswith("v"):
                edge = {"r": "rise", "f": "fall"}[name[1]]
                values[name] = made.vdd if item.arc.output_edge(edge) == "rise" else 0.0
            else:
                values[name] = {"d": 3e-11, "s": 4e-11, "l": 1e-12}.get(name[0], 1e-14)
    return values


# logic.py
@pytest.mark.parametrize("text, expected, written", [
    ("!A", lambda A: 1 - A, "~A"),
    ("A & !B | C", lambda A, B, C: (A & (1 - B)) | C, "((A & ~B) | C)"),
    ("(A0 & !S) | (A1 & S)", lambda A0, A1, S: (A0 & (1 - S)) | (A1 & S), "((A0 & ~S) | (A1 & S))"),
    ("A ^ B", lambda A, B: A ^ B, "(A ^ B)"),
])
def test_function_evaluates_and_writes_verilog(text, expected, written):
    tree = logic.parse(text)
    names = expected.__code__.co_varnames[:expected.__code__.co_argcount]
    assert sorted(logic.pins_of(tree)) == sorted(names)
    for levels in logic.states(names):
        assert logic.evaluate(tree, levels) == expected(**levels), levels
    assert logic.verilog(tree) == written


def test_precedence_and_over_xor_over_or():
    A, B, C, D = (("pin", name) for name in "ABCD")
    assert logic.parse("A | B ^ C & D") == ("|", A, ("^", B, ("&", C, D)))
    assert logic.parse("A & B ^ C | D") == ("|", ("^", ("&", A, B), C), D)


@pytest.mark.parametrize("text", ["(A & B", "A & B)", "((A)", "A + B", "", "   ", "A &", "!", "A B", "A & & B"])
def test_garbled_function_fails(text):
    with pytest.raises(LogicError):
        logic.parse(text)


@pytest.mark.parametrize("name", LOGIC)
def test_arcs_senses_sides_and_when(name):
    found = logic_cell(name).logic
    arcs = found.arcs()
    assert [(arc.related, arc.output, arc.side, arc.sense) for arc in arcs] == \
           [(related, "Y", side, sense) for related, side, sense, _ in LOGIC[name][2]]
    assert [found.when(arc) for arc in arcs] == [when for *_, when in LOGIC[name][2]]


@pytest.mark.parametrize("name, related, expected", [
    ("inv_1", "A", []), ("nand2_1", "A", [{"B": 0}]), ("nand2_1", "B", [{"A": 0}]), ("xor2_1", "A", []),
    ("mux2_1", "A0", [{"A1": 0, "S": 1}, {"A1": 1, "S": 1}]), ("mux2_1", "S", [{"A0": 0, "A1": 0}, {"A0": 1, "A1": 1}]),
])
def test_quiet_side_states(name, related, expected):
    assert logic_cell(name).logic.quiet(related) == expected


def test_function_naming_a_non_input_fails():
    with pytest.raises(LogicError, match="B"):
        CellLogic("and2_1", ["A"], {"Y": "A & B"})


# ngspice.py
MEAS = "dr0                 =  6.474402e-11 targ=  2.147440e-10 trig=  1.500000e-10"


def test_measurements_read_from_meas_and_print_lines():
    text = f"\n  Measurements for Transient Analysis\n\n{MEAS}\nother = junk\nleak5 = 2.398706e-13\n{MEAS}\n"
    assert ngspice.read_measurements(text, ["dr0", "leak5"]) == {"dr0": 6.474402e-11, "leak5": 2.398706e-13}


@pytest.mark.parametrize("text", [
    "leak5 = 2.398706e-13",
    f"{MEAS}\nleak5 = 2.4e-13\nError: measure  bad  trig(TRIG) : out of interval",
    f"{MEAS}\nleak5 = 2.4e-13\n .meas tran bad trig v(in0) val=0.9 rise=1 targ v(y0) val=0.9 fall=1 failed!",
    f"{MEAS}\nleak5 = garbled", f"{MEAS}\nleak5 = nan", f"{MEAS}\nleak5 = inf", f"{MEAS}\nleak5 = 1e999",
    f"{MEAS}\nleak5 = 2.4e-13\nleak5 = 2.5e-13",
], ids=["missing", "error", "failed", "garbled", "nan", "inf", "overflow", "twice"])
def test_measurements_refused(text):
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_measurements(text, ["dr0", "leak5"])


def test_run_fails_without_ngspice(kit, tmp_path, monkeypatch):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ngspice.SimulationError, match="not installed"):
        ngspice.run("* nothing\n.end\n", tmp_path / "run", "nothing", ["x"])


@pytest.mark.parametrize("root", [None, "empty"])
def test_run_fails_without_kit_spinit(root, tmp_path, monkeypatch):
    if root:
        (tmp_path / root).mkdir()
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / root))
    else:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ngspice.SimulationError, match="spinit"):
        ngspice.run("* nothing\n.end\n", tmp_path / "run", "nothing", ["x"])


def test_spiceinit_sets_one_thread(kit, tmp_path):
    ngspice.spiceinit(tmp_path)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert [line for line in lines if "num_threads" in line] == ["set num_threads=1"]
    assert {"set ngbehavior=hsa", "set ng_nomodcheck"} <= set(lines)


# config.py
SETTINGS_REFUSED = {  # name: (old text, new text, the refusal's words)
    "lower at delay": ("slew_lower = 20", "slew_lower = 50", "thresholds"), "upper at delay": ("slew_upper = 80", "slew_upper = 50", "thresholds"),
    "upper at 100": ("slew_upper = 80", "slew_upper = 100", "thresholds"), "lower at 0": ("slew_lower = 20", "slew_lower = 0", "thresholds"),
    "slews flat": ("[0.01, 0.0387,", "[0.0387, 0.0387,", "slews"), "slews fall": ("[0.01, 0.0387,", "[0.0388, 0.0387,", "slews"),
    "slews from 0": ("[0.01, 0.0387,", "[0, 0.0387,", "slews"), "loads flat": ("[0.0005, 0.002,", "[0.002, 0.002,", "loads_per_drive"),
    "loads from 0": ("[0.0005, 0.002,", "[0, 0.002,", "loads_per_drive"), "one slew": ("[0.01, 0.0387, 0.1225, 0.3873, 1.5]", "[0.01]", "slews"),
    "entry slew past": ("specify_entry = [2, 2]", "specify_entry = [5, 2]", "specify_entry"),
    "entry load past": ("specify_entry = [2, 2]", "specify_entry = [2, 5]", "specify_entry"),
    "entry below": ("specify_entry = [2, 2]", "specify_entry = [-1, 2]", "specify_entry"),
    "no leakage section": ("[leakage]\ngmin = 1e-15", "", "'leakage'"), "no max_step": ("max_step = 0.02\n", "", "'max_step'"),
    "delay not a number": ("delay = 50", 'delay = "fifty"', "fifty"), "garbled toml": ("delay = 50", "delay = = 50", "line 5"),
    "one constraint slew": ("slews = [0, 4]", "slews = [0]", "constraints.slews"),
    "constraint slew past": ("slews = [0, 4]", "slews = [0, 5]", "constraints.slews"),
    "constraint slews fall": ("slews = [0, 4]", "slews = [4, 0]", "constraints.slews"),
    "no halving": ("steps = 10", "steps = 0", "steps from 1"), "push-out 0": ("pushout_pct = 10", "pushout_pct = 0", "pushout_pct"),
    "push-out 100": ("pushout_pct = 10", "pushout_pct = 100", "pushout_pct"), "glitch 50": ("glitch_pct = 10", "glitch_pct = 50", "glitch_pct"),
    "no guard": ("guard = 1.5\n", "", "'guard'"), "no sequential section": ("[sequential]", "[sequence]", "'sequential'"),
}
SETTINGS_ODD = {  # name: (old text, new text, what taking it would do)
    "no specify_entry": ("specify_entry = [2, 2]", "", "the Verilog delays would fall back to some entry"),
    "fractional entry": ("specify_entry = [2, 2]", "specify_entry = [2.5, 2]", "an IndexError in verilog.write"),
    "entry a string": ("specify_entry = [2, 2]", 'specify_entry = "ab"', "a TypeError in settings()"),
    "no options": ('options = "klu', 'x = "klu', "a KeyError in Deck.text()"),
    "max_step 0": ("max_step = 0.02", "max_step = 0", "a tran step of 0"),
    "settle below 0": ("settle = 10.0", "settle = -10.0", "windows that end before the slowest ramp"),
    "settled_pct 0": ("settled_pct = 2.0", "settled_pct = 0", "every copy failing collect()"),
    "nan slew": ("[0.01, 0.0387,", "[nan, 0.0387,", "nan passing every comparison into the deck"),
}


@pytest.mark.parametrize("old, new, words", list(SETTINGS_REFUSED.values()), ids=list(SETTINGS_REFUSED))
def test_settings_refused(old, new, words, tmp_path):
    with pytest.raises(config.ConfigError, match=re.escape(words)):
        config.settings(edited(tmp_path, config.SETTINGS, old, new))


@pytest.mark.parametrize("old, new", [(old, new) for old, new, _ in SETTINGS_ODD.values()], ids=list(SETTINGS_ODD))
def test_settings_refused_odd_values(old, new, tmp_path):
    with pytest.raises(config.ConfigError):
        config.settings(edited(tmp_path, config.SETTINGS, old, new))


@pytest.mark.parametrize("old, new", [
    ("slew_lower = 20", "slew_lower = 49.9"), ("slew_upper = 80", "slew_upper = 50.1"), ("slew_upper = 80", "slew_upper = 99.9"),
    ("[0.01, 0.0387,", "[0.0386, 0.0387,"), ("specify_entry = [2, 2]", "specify_entry = [4, 4]"),
    ("specify_entry = [2, 2]", "specify_entry = [0, 0]"), ("slews = [0, 4]", "slews = [3, 4]"), ("steps = 10", "steps = 1"),
    ("pushout_pct = 10", "pushout_pct = 99.9"), ("glitch_pct = 10", "glitch_pct = 49.9"),
], ids=["lower below delay", "upper above delay", "upper below 100", "slews just rising", "last entry", "first entry",
        "constraint slews 3 and 4", "one halving", "push-out below 100", "glitch below 50"])
def test_settings_just_inside(old, new, tmp_path):
    assert config.settings(edited(tmp_path, config.SETTINGS, old, new))


KIT = 'kit = "sky130"\n'
CORNER = '[[corner]]\nname = "c"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'


@pytest.mark.parametrize("text, words", [
    (CORNER.replace("temp = 27\n", ""), "needs"), (CORNER.replace('"tt"', '"nokit"'), "process nokit"), (CORNER.replace("1.8", "0"), "supply of 0"),
    (CORNER.replace("1.8", "-1.8"), "supply of -1.8"), (CORNER.replace("1.8", '"high"'), "needs"), ("", "no \\[\\[corner"),
    (CORNER + "[[corner]\n", "line 7"),
    (CORNER + CORNER.replace('"tt"', '"ss"'), "two corners"), (CORNER.replace("1.8", "nan"), "supply of nan"),
    (CORNER.replace("27", "inf"), "at inf C"), ("nokit", "kit 'nokit'"), ("none", "kit None"),
], ids=["no temp", "process nokit", "vdd 0", "vdd below 0", "vdd a string", "no corners", "garbled", "name twice", "vdd nan",
        "temp inf", "kit nokit", "no kit"])
def test_corners_refused(text, words, tmp_path):
    text = {"nokit": 'kit = "nokit"\n' + CORNER, "none": CORNER}.get(text, KIT + text)
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(config.ConfigError, match=words):
        config.corners(tmp_path / "limits.toml")


def test_corners_read(tmp_path):
    (tmp_path / "limits.toml").write_text(KIT + CORNER.replace("1.8", "0.001"))
    assert config.corners(tmp_path / "limits.toml") == [config.Corner("c", "tt", 0.001, 27.0)]
    assert [corner.process for corner in config.corners()] == ["tt", "ss", "ff"]


LIBRARY = '[inv_1]\ndrive = 1\nfunctions = { Y = "!A" }\n[tap_1]\nrole = "tap"\n'
SUBCKT = ".subckt inv_1 A VGND VNB VPB VPWR Y\n.ends\n"


@pytest.mark.parametrize("name, library, netlist, words", [
    ("inv_2", LIBRARY, SUBCKT.replace("inv_1", "inv_2"), "no entry"), ("inv_1", LIBRARY.replace("drive", 'role = "buffer"\ndrive'), SUBCKT, "role"),
    ("tap_1", LIBRARY, ".subckt tap_1 A VGND VNB VPB VPWR\n", "signal ports A"), ("inv_1", LIBRARY, SUBCKT.replace(" Y", " Z"), "no output Y"),
    ("inv_1", LIBRARY, SUBCKT.replace(" VNB", ""), "no port VNB"), ("inv_1", LIBRARY.replace("drive = 1", "drive = 0"), SUBCKT, "drive"),
    ("inv_1", LIBRARY.replace("drive = 1", "drive = 1.5"), SUBCKT, "drive"), ("inv_1", LIBRARY.replace("drive = 1", 'drive = "2"'), SUBCKT, "drive"),
    ("inv_1", LIBRARY.replace('functions = { Y = "!A" }', ""), SUBCKT, "no functions"), ("inv_1", LIBRARY, None, "no netlist"),
    ("inv_1", LIBRARY, SUBCKT.replace("inv_1", "inv_10"), "no .subckt inv_1"), ("inv_1", LIBRARY.replace('"!A" }', '"!A"'), SUBCKT, "line 3"),
    ("inv_1", LIBRARY.replace("drive = 1", "drive = true"), SUBCKT, "drive"),
], ids=["no entry", "role buffer", "tap with signal", "no output", "no VNB", "drive 0", "drive 1.5", "drive string",
        "no functions", "no netlist", "no subckt", "garbled toml", "drive true"])
def test_cell_refused(name, library, netlist, words, tmp_path):
    (tmp_path / "library.toml").write_text(library)
    if netlist is not None:
        (tmp_path / "cell.spice").write_text(netlist)
    with pytest.raises(config.ConfigError, match=re.escape(words)):
        config.cell(name, tmp_path / "cell.spice", tmp_path / "library.toml")


def test_cell_read(tmp_path):
    (tmp_path / "library.toml").write_text(LIBRARY.replace("drive = 1", "drive = 2") + '[fill_1]\nrole = "fill"\n')
    (tmp_path / "cell.spice").write_text(".SUBCKT inv_1 A VGND VNB\n+ VPB VPWR Y w=1\n.ends\n.subckt fill_1 VPWR VGND VPB VNB\n")
    found = config.cell("inv_1", tmp_path / "cell.spice", tmp_path / "library.toml")
    assert (found.ports, found.inputs, found.outputs, found.drive, found.footprint) == \
           (["A", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A"], ["Y"], 2, "inv")
    assert config.cell("fill_1", tmp_path / "cell.spice", tmp_path / "library.toml").logic is None
    assert config.cell("inv_1", NETLIST).inputs == ["A"]


@pytest.mark.parametrize("processes, fails", [(["tt", "ss"], False), (["ss", "tt"], False), (["ss", "ff"], True), (["tt", "tt"], True)])
def test_typical_corner_is_the_one_tt(processes, fails):
    corners = [config.Corner(f"c{number}", process, 1.8, 27) for number, process in enumerate(processes)]
    if fails:
        with pytest.raises(config.ConfigError):
            config.typical(corners)
    else:
        assert config.typical(corners).process == "tt"


# deck.py
def test_deck_copies_of_inv(inv, tt, settings):
    made = make_deck(inv, tt, settings)
    assert Counter(item.kind for item in made.copies) == {"arc": 25, "leakage": 2}
    assert sorted((item.slew, item.load) for item in made.copies if item.kind == "arc") == [(s, l) for s in range(5) for l in range(5)]
    assert [item.levels for item in made.copies if item.kind == "leakage"] == [{"A": 0}, {"A": 1}]


def test_deck_ramp_and_windows(inv, tt, settings):
    made = make_deck(inv, tt, settings)
    assert made.ramp(1e-9) == near(1e-9 / 0.6)
    half = 1.5e-9 / 0.6 + 10e-9
    assert made.windows() == [("rise", near(0.1e-9), near(0.1e-9 + half)),
                              ("fall", near(0.1e-9 + half), near(0.1e-9 + 2 * half))]


def test_deck_names_each_measurement_once(inv, tt, settings, kit):
    made = make_deck(inv, tt, settings)
    text = made.text()
    named = Counter(re.findall(r"^(?:\.meas tran|let) (\w+) ", text, re.M))
    assert len(made.expected()) == 25 * 16 + 2
    assert named == Counter(made.expected()) and set(named.values()) == {1}


@pytest.mark.parametrize("name, edges", [("inv_1", {"rise": "fall", "fall": "rise"}), ("buf_1", {"rise": "rise", "fall": "fall"})])
def test_deck_measures_output_edge_of_sense(name, edges, tt, settings, kit):
    text = make_deck(logic_cell(name), tt, settings).text()
    for edge, out in edges.items():
        first, second = ("0.36", "1.44") if out == "rise" else ("1.44", "0.36")
        assert re.search(rf"^\.meas tran d{edge[0]}0 trig v\(in0\) val=0\.9 {edge}=1 .* targ v\(y0\) val=0\.9 {out}=1 ", text, re.M)
        assert re.search(rf"^\.meas tran s{edge[0]}0 trig v\(y0\) val={first} {out}=1 .* targ v\(y0\) val={second} {out}=1 ",
                         text, re.M)


@pytest.mark.parametrize("max_step, step", [(0.02, 0.01e-9 / 0.6 / 4), (0.001, 0.001e-9)], ids=["ramp", "max_step"])
def test_deck_tran_step_is_the_least(max_step, step, inv, tt, settings, kit):
    changed = copy.deepcopy(settings)
    changed["transient"]["max_step"] = max_step
    found = re.search(r"^tran (\S+) \S+ 0 (\S+)$", make_deck(inv, tt, changed).text(), re.M)
    assert float(found[1]) == near(step, rel=1e-3) and float(found[2]) == near(max_step * NS)


@pytest.mark.parametrize("root", [None, "empty"])
def test_deck_fails_without_kit(root, inv, tt, settings, tmp_path, monkeypatch):
    if root:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    else:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(deck.DeckError):
        make_deck(inv, tt, settings).text()


def test_deck_refuses_cell_without_logic(tt, settings):
    with pytest.raises(deck.DeckError):
        make_deck(config.Cell("tap_1", "tap", list(config.SUPPLIES)), tt, settings)


# results.py
@pytest.mark.parametrize("share, fails", [(0.99, False), (1.01, True)], ids=["inside", "past"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("name", ["inv_1", "buf_1"])
def test_settled_limit(name, edge, share, fails, tt, settings):
    made = make_deck(logic_cell(name), tt, settings)
    rail = tt.vdd if made.copies[0].arc.output_edge(edge) == "rise" else 0.0
    volts = rail + (-1 if rail else 1) * share * 0.02 * tt.vdd
    check = pytest.raises(results.ResultError) if fails else contextlib.nullcontext()
    with check:
        results.settled(made, made.copies[0], edge, {f"v{edge[0]}0": volts})


@pytest.mark.parametrize("slew, fails", [(0.0, True), (-1e-12, True), (1e-18, False)])
def test_collect_output_slew_above_zero(slew, fails, inv, tt, settings, kit):
    made = make_deck(inv, tt, settings)
    values = {**plausible(made), "sr7": slew}
    if fails:
        with pytest.raises(results.ResultError, match="slew"):
            results.collect(made, values)
    else:
        assert results.collect(made, values).arcs[0].slew["fall"][1, 2] == slew


@pytest.mark.parametrize("watts, fails", [(-1e-18, True), (0.0, False)])
def test_collect_leakage_not_below_zero(watts, fails, inv, tt, settings, kit):
    made = make_deck(inv, tt, settings)
    values = {**plausible(made), "leak26": watts}
    if fails:
        with pytest.raises(results.ResultError, match="leakage"):
            results.collect(made, values)
    else:
        assert results.collect(made, values).leakage == [("!A", 1e-12), ("A", 0.0)]


def test_collect_puts_each_copy_in_its_table(inv, tt, settings, kit):
    made = make_deck(inv, tt, settings)
    values = plausible(made)
    for number in range(25):
        values[f"dr{number}"], values[f"df{number}"] = (number + 1) * 1e-12, (number + 100) * 1e-12
    values["qir0"], values["qif0"], values["qir1"] = -2e-15 * tt.vdd, 3e-15 * tt.vdd, 9e-15
    found = results.collect(made, values)
    grid = np.arange(25).reshape(5, 5)
    assert np.array_equal(found.arcs[0].delay["fall"], (grid + 1) * 1e-12)
    assert np.array_equal(found.arcs[0].delay["rise"], (grid + 100) * 1e-12)
    assert found.capacitance["A"] == {"rise": near(2e-15), "fall": near(3e-15)}


@pytest.mark.parametrize("name, number, load", [("inv_1", 8, 3), ("nand2_1", 50, None)], ids=["arc", "quiet"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_energy_formula(name, number, load, edge, tt, settings):
    made = make_deck(logic_cell(name), tt, settings)
    item = made.copies[number]
    assert item.kind == ("arc" if load is not None else "quiet") and item.load == (load or 0)
    tag, vdd = f"{edge[0]}{number}", tt.vdd
    values = {f"qp{tag}": -3e-13, f"qg{tag}": 1e-13, f"ip{tag}": -2e-9, f"ig{tag}": 1e-9}
    begin, end = dict((kind, (b, e)) for kind, b, e in made.windows())[edge]
    load_energy = settings["tables"]["loads_per_drive"][load] * PF * vdd ** 2 / 2 if load is not None else 0
    expected = vdd * (3e-13 + 1e-13) / 2 - load_energy - vdd * (2e-9 + 1e-9) / 2 * (end - begin)
    assert results.energy(made, item, edge, values) == near(expected, rel=1e-12)


def test_collect_fails_on_missing_measurement(inv, tt, settings, kit):
    made = make_deck(inv, tt, settings)
    values = plausible(made)
    del values["dr3"]
    with pytest.raises(results.ResultError):
        results.collect(made, values)


# liberty.py
def made_result(cell, corner, settings, capacitance=(2e-15, 4e-15), leakage=(1e-9, 3e-9)):
    grid = np.arange(25).reshape(5, 5).astype(float)
    tables = results.ArcTables(cell.logic.arcs()[0], "", delay={"fall": (grid + 10) * 1e-12, "rise": (grid + 50) * 1e-12},
                               slew={"fall": (grid + 100) * 1e-12, "rise": (grid + 200) * 1e-12},
                               energy={"fall": (grid + 1) * 1e-15, "rise": (grid + 2) * 1e-15})
    return results.CellResult(cell, corner, [s * NS for s in settings["tables"]["slews"]],
                              [l * PF for l in settings["tables"]["loads_per_drive"]], [tables],
                              {"A": dict(zip(("rise", "fall"), capacitance))}, {}, list(zip(("!A", "A"), leakage)))


def write_library(path, inv, tt, settings, **given):
    tap = config.Cell("tap_1", "tap", list(config.SUPPLIES))
    liberty.write(path, "cases", tt, settings,
                  [made_result(inv, tt, settings, **given), tap], {"inv_1": 5.6304, "tap_1": 0.46 * 4.08})
    return parse_liberty(Path(path).read_text())


def test_liberty_units_and_thresholds(inv, tt, settings, tmp_path):
    library = write_library(tmp_path / "x.lib", inv, tt, settings)
    assert [str(library[key]) for key in ("time_unit", "voltage_unit", "leakage_power_unit")] == ['"1ns"', '"1V"', '"1nW"']
    assert library["capacitive_load_unit"] == [1, "pf"]
    for edge in ("rise", "fall"):
        assert [library[f"{kind}_{edge}"] for kind in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                                                         "slew_upper_threshold_pct")] == [50, 50, 20, 80]
    assert library["nom_voltage"] == 1.8


def test_liberty_tables_in_library_units(inv, tt, settings, tmp_path):
    library = write_library(tmp_path / "x.lib", inv, tt, settings)
    pin = library.get_groups("cell")[0].get_group("pin", "Y")
    grid = np.arange(25).reshape(5, 5) / 1000
    timing, power = pin.get_group("timing"), pin.get_group("internal_power")
    for group, kind, offset in ((timing, "cell_rise", 50), (timing, "cell_fall", 10), (timing, "rise_transition", 200),
                                (timing, "fall_transition", 100), (power, "rise_power", 2), (power, "fall_power", 1)):
        table = group.get_group(kind)
        assert np.allclose(table.get_array("values"), grid + offset / 1000, rtol=1e-9, atol=0), kind
        assert np.allclose(table.get_array("index_1"), [settings["tables"]["slews"]])
        assert np.allclose(table.get_array("index_2"), [settings["tables"]["loads_per_drive"]])
    assert pin["max_capacitance"] == 0.128 and str(timing["timing_sense"]) == NEG


@pytest.mark.parametrize("order", [1, -1], ids=["rise less", "rise more"])
def test_liberty_leakage_and_capacitance_means(order, inv, tt, settings, tmp_path):
    library = write_library(tmp_path / "x.lib", inv, tt, settings, capacitance=(2e-15, 4e-15)[::order], leakage=(1e-9, 3e-9)[::order])
    cell = library.get_groups("cell")[0]
    assert cell["cell_leakage_power"] == 2 and cell["area"] == 5.6304
    assert [group["value"] for group in cell.get_groups("leakage_power")] == [1, 3][::order]
    pin = cell.get_group("pin", "A")
    assert (pin["capacitance"], pin["rise_capacitance"], pin["fall_capacitance"]) == (0.003, *(0.002, 0.004)[::order])


def test_liberty_bare_tap_cell(inv, tt, settings, tmp_path):
    tap = write_library(tmp_path / "x.lib", inv, tt, settings).get_groups("cell")[1]
    assert (str(tap.args[0]), tap["area"], str(tap["cell_footprint"]), tap["dont_use"]) == ("tap_1", 1.8768, '"tap"', "true")
    assert tap.get_groups("pin") == [] and [str(pg.args[0]) for pg in tap.get_groups("pg_pin")] == ["VGND", "VNB", "VPB", "VPWR"]


@pytest.mark.parametrize("text", [None, "MACRO inv_10\n  SIZE 1.38 BY 4.08 ;\nEND inv_10\n", "MACRO inv_1\n  CLASS CORE ;\nEND inv_1\n",
                                  "MACRO inv_1\n  SIZE 1.38 BY ;\nEND inv_1\n",
                                  "MACRO inv_1\n  SIZE 1.3.8 BY 4.08 ;\nEND inv_1\n"],
                         ids=["no file", "no macro", "no size", "garbled size", "two points"])
def test_lef_area_refused(text, tmp_path):
    if text:
        (tmp_path / "inv_1.lef").write_text(text)
    with pytest.raises(liberty.LibertyError):
        liberty.lef_area(tmp_path / "inv_1.lef", "inv_1")


def test_lef_area_read():
    assert liberty.lef_area(ROOT / "lef" / "inv_1.lef", "inv_1") == near(1.38 * 4.08)


# verilog.py
@pytest.mark.parametrize("entry, delays", [([2, 2], (0.062, 0.022)), ([1, 3], (0.058, 0.018)), ([3, 1], (0.066, 0.026))])
def test_verilog_specify_delay_at_entry(entry, delays, inv, tt, settings, tmp_path):
    write_library(tmp_path / "x.lib", inv, tt, settings)
    verilog.write(tmp_path / "x.lib", tmp_path, entry)
    assert "        (A => Y) = ({:.4f}, {:.4f});\n".format(*delays) in (tmp_path / "inv_1.v").read_text()


def test_verilog_conditional_arcs():
    text = verilog.module(parse_liberty((CASES / "xor2_1.lib").read_text()).get_groups("cell")[0], "cases", [1, 0])[1]
    assert "        if (~B) (A => Y) = (0.1300, 0.2300);\n        if (B) (A => Y) = (0.3300, 0.4300);\n" in text
    assert "    assign Y = (A ^ B);\n" in text


@pytest.mark.parametrize("name, entry", [
    ("none.lib", [0, 0]),
    ("xor2_1.lib", [2, 0]), ("xor2_1.lib", [0, 2]), ("no_cell_fall.lib", [0, 0]),
], ids=["no library", "slew past", "load past", "no cell_fall"])
def test_verilog_refused(name, entry, tmp_path):
    with pytest.raises(verilog.VerilogError):
        verilog.write(CASES / name, tmp_path, entry)


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]], ids=["logic", "power pins"])
def test_verilog_compiles(defines, inv, tt, settings, tmp_path):
    assert shutil.which("iverilog"), "iverilog is not installed"
    write_library(tmp_path / "x.lib", inv, tt, settings)
    models = verilog.write(tmp_path / "x.lib", tmp_path, [2, 2]) + verilog.write(CASES / "xor2_1.lib", tmp_path, [0, 0])
    assert sorted(path.name for path in models) == ["inv_1.v", "tap_1.v", "xor2_1.v"]
    done = subprocess.run(["iverilog", *defines, "-o", str(tmp_path / "models.vvp"), *map(str, models)], capture_output=True, text=True)
    assert done.returncode == 0 and not done.stderr, done.stderr


def test_verilog_committed_models_match_typical_library(settings, tmp_path):
    written = verilog.write(ROOT / "lib" / "sc12t__tt_027C_1v80.lib", tmp_path, settings["tables"]["specify_entry"])
    assert sorted(path.name for path in written) == sorted(path.name for path in (ROOT / "verilog").glob("*.v"))
    for path in written:
        assert path.read_text() == (ROOT / "verilog" / path.name).read_text(), path.name


# The one ngspice run: the deck is valid ngspice and gives back every name it expects
def test_ngspice_runs_inv_deck(inv, tt, settings, tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    small = copy.deepcopy(settings)
    small["tables"].update(slews=[0.0387, 0.3873], loads_per_drive=[0.002, 0.032])
    small["transient"]["settle"] = 2.0
    made = make_deck(inv, tt, small)
    values, _, _ = ngspice.run(made.text(), tmp_path, "inv_1", made.expected())
    found = results.collect(made, values)
    delay = found.arcs[0].delay
    for edge in ("rise", "fall"):
        assert (delay[edge] > 0).all() and (np.diff(delay[edge], axis=1) > 0).all(), delay[edge]
        assert 0.3e-15 < found.capacitance["A"][edge] < 5e-15 and (found.arcs[0].energy[edge] > 0).all()
    assert all(watts > 0 for _, watts in found.leakage)
