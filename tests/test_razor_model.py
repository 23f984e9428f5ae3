# Razor register model tests

import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import LibertyParserError

from sc12t.charz import verilog

CASE = Path(__file__).parent / "cases" / "charz" / "razor_dfxtp_1.lib"
ENTRY = [2, 2]
STEP = 0.01
EDGES = (10, 20, 30, 40)
DELAYED = 3.0
LIMITS = {"SETUP_D_CLK": 0.486, "HOLD_D_CLK": 0.167, "SETUP_D_CLKD": 0.552, "HOLD_D_CLKD": 0.083,
          "SETUP_RESTORE": 0.467, "HOLD_RESTORE": 0.071, "WIDTH_CLKD_LOW": 0.448, "LEAD_CLKD": 0.241}


def edited(tmp_path, old, new, count=1):
    """A copy of the case library with a text replaced, which must be there count times."""
    text = CASE.read_text()
    assert text.count(old) == count, f"{old!r} is in the case library {text.count(old)} times"
    path = tmp_path / CASE.name
    path.write_text(text.replace(old, new))
    return path


def without(tmp_path, pattern):
    """A copy of the case library with the one block that a pattern matches taken out."""
    text, found = re.subn(pattern, "", CASE.read_text())
    assert found == 1, f"{pattern!r} matched {found} times"
    path = tmp_path / CASE.name
    path.write_text(text)
    return path


def parameters(text):
    return {name: float(value) for name, value in re.findall(r"parameter real (\w+) = ([-\d.]+);", text)}


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    written = verilog.write(CASE, folder, ENTRY)
    assert [path.name for path in written] == ["razor_dfxtp_1.v"]
    return written[0]


@pytest.fixture(scope="module")
def limits(model):
    return parameters(model.read_text())


def clocks(edges=EDGES, falls=None, rises=None):
    """CLK rises at each main edge and falls 5 ns later; CLKD falls with it and rises 3 ns later."""
    falls, rises = falls or {}, rises or {}
    events = [(0, "CLK", 0), (0, "CLKD", 1)]
    for edge in edges:
        events += [(edge, "CLK", 1), (falls.get(edge, edge), "CLKD", 0), (rises.get(edge, edge + DELAYED), "CLKD", 1),
                   (edge + 5, "CLK", 0)]
    return events


def simulate(folder, model, changes, probes, overrides=None, options=()):
    """Run the model through timed input changes, in the given order where they coincide; return Q, ERR and the
    shadow strobed at each probe."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog or vvp is not installed"
    timed = sorted([(round(time * 1000), 0, f"{pin} = 1'b{value};") for time, pin, value in changes]
                   + [(round(time * 1000), 1, f'$strobe("probe {label} %b %b %b", Q, ERR, dut.IQS);')
                      for time, label in probes], key=lambda event: event[:2])
    steps, now = [], 0
    for time, _, statement in timed:
        if time > now:
            steps.append(f"        #{(time - now) / 1000:.3f};")
            now = time
        steps.append(f"        {statement}")
    override = ", ".join(f".{name}({value})" for name, value in (overrides or {}).items())
    bench = "\n".join([
        "`timescale 1ns / 1ps", "module bench;", "    reg CLK, CLKD, D, RESTORE;", "    wire Q, ERR;",
        f"    razor_dfxtp_1 {'#(' + override + ') ' if override else ''}dut (.Q(Q), .ERR(ERR), .CLK(CLK), .CLKD(CLKD), "
        ".D(D), .RESTORE(RESTORE));",
        "    initial begin", *steps, "        #1;", "        $finish;", "    end", "endmodule", ""])
    (folder / "bench.v").write_text(bench)
    compiled = subprocess.run(["iverilog", *options, "-o", str(folder / "bench.vvp"), str(folder / "bench.v"), str(model)],
                              capture_output=True, text=True)
    messages = [line for line in compiled.stderr.splitlines() if "Timing checks are not supported" not in line]
    assert compiled.returncode == 0 and not messages, compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(folder / "bench.vvp")], capture_output=True, text=True, timeout=60)
    assert ran.returncode == 0, ran.stderr
    seen = {}
    for line in ran.stdout.splitlines():
        if line.startswith("probe "):
            _, label, q, err, shadow = line.split()
            seen[label] = {"Q": q, "ERR": err, "IQS": shadow}
    assert sorted(seen) == sorted(label for _, label in probes), ran.stdout
    for label, values in seen.items():
        print(f"razor model: {label}: Q {values['Q']}, ERR {values['ERR']}, shadow {values['IQS']}")
    return seen


def start(value):
    """Inputs at time zero: RESTORE low and D at a level that the first main edge stores."""
    return [(0, "D", value), (0, "RESTORE", 0)]


# Writer
def test_limits_are_the_greatest_table_values(limits):
    print(f"razor model: limits {limits}")
    assert limits == pytest.approx(LIMITS, abs=1e-9)


@pytest.mark.parametrize("old, new, limit, value", [
    ('"0.152, 0.405"', '"0.152, 0.605"', "SETUP_D_CLK", 0.605),
    ('"-0.098, -0.391"', '"0.125, -0.391"', "HOLD_D_CLKD", 0.125),
    ('"-0.241, -0.297"', '"-0.341, -0.297"', "LEAD_CLKD", 0.262),
    ('"0.203, 0.448"', '"0.503, 0.448"', "WIDTH_CLKD_LOW", 0.503),
], ids=["setup rise above fall", "hold fall above rise", "lead in another entry", "width first"])
def test_limit_follows_the_greatest_value(old, new, limit, value, tmp_path):
    written = verilog.write(edited(tmp_path, old, new), tmp_path, ENTRY)[0]
    found = parameters(written.read_text())[limit]
    print(f"razor model: {limit} {found} ns")
    assert found == pytest.approx(value, abs=1e-9)


def test_specify_block_at_the_entry(model):
    text = model.read_text()
    for line in ["(posedge CLK => (Q +: D)) = (0.3231, 0.3531);", "(posedge CLK => (ERR : D)) = (0.5048, 0.4929);",
                 "(negedge CLKD => (ERR : D)) = (0.5026, 0.4885);", "(D => ERR) = (0.4981, 0.4899);",
                 "$setuphold(posedge CLK &&& ~RESTORE, negedge D, 0.4860, 0.1670, notifier);",
                 "$setuphold(posedge CLKD, posedge D, 0.3380, 0.0830, notifier);",
                 "$setuphold(posedge CLK, negedge RESTORE, 0.4670, 0.0710, notifier);",
                 "$width(negedge CLKD, 0.4480);"]:
        print(f"razor model: specify {line}")
        assert f"        {line}\n" in text


def test_enumerated_statetable_is_accepted(tmp_path):
    rows = []
    for clock in ("R", "~R"):
        for delayed in "LH":
            for data in "LH":
                for restore in "LH":
                    for shadow in "LH":
                        main = "N" if clock == "~R" else shadow if restore == "H" else data
                        following = data if delayed == "L" else "N"
                        rows.append(f"{clock:>2} {delayed} {data} {restore} : - {shadow} : {main} {following}")
    text = CASE.read_text()
    table = re.search(r'table : "[^"]*";', text).group(0)
    path = tmp_path / CASE.name
    path.write_text(text.replace(table, 'table : "' + ", \\\n".join(rows) + '";'))
    print(f"razor model: {len(rows)} rows")
    written = verilog.write(path, tmp_path, ENTRY)[0]
    assert written.read_text() == verilog.write(CASE, tmp_path / "case", ENTRY)[0].read_text()


@pytest.mark.parametrize("old, new, words", [
    ("R H L L : - - : L N", "R H L L : - - : L L", "gives IQS L, not H"),
    ("R L L H : - H : H L", "R L L H : - H : L L", "gives IQ L, not H"),
    ("~R H - - : - - : N N", "~R H - - : - - : N L", "gives IQS L, not H"),
    ("R L H L : - - : H H, \\\n                    ", "", "no statetable row covers CLK R, CLKD L, D H, RESTORE L"),
    ('"IQ IQS"', '"IQ IQS IQT"', "two nodes"),
    ('"CLK CLKD D RESTORE", "IQ IQS"', '"CLK CLKD D SCE", "IQ IQS"', "statetable inputs are CLK CLKD D SCE"),
    ('state_function : "IQ ^ IQS"', 'state_function : "IQ & IQS"', "ERR is IQ & IQS"),
    ("R L L L : - - : L L", "R L L L : - - L L", "is not 4 inputs"),
    ("R L L L : - - : L L", "R L L Q : - - : L L", "'Q'"),
], ids=["shadow moves while CLKD high", "restore stores D", "shadow follows D while CLKD high", "missing row",
        "three nodes", "other input", "ERR function", "row without a colon", "unknown code"])
def test_statetable_of_another_shape_refused(old, new, words, tmp_path):
    with pytest.raises(verilog.VerilogError) as refused:
        verilog.write(edited(tmp_path, old, new), tmp_path, ENTRY)
    print(f"razor model: refused: {refused.value}")
    assert words in str(refused.value)


def test_statetable_beside_an_ff_refused(tmp_path):
    path = edited(tmp_path, '        statetable ("CLK', '        ff ("IQ", "IQ_N") {\n            clocked_on : "CLK";\n'
                  '            next_state : "D";\n        }\n        statetable ("CLK')
    with pytest.raises(verilog.VerilogError, match="one statetable alone") as refused:
        verilog.write(path, tmp_path, ENTRY)
    print(f"razor model: refused: {refused.value}")


@pytest.mark.parametrize("old, new, count, words", [
    ('when : "!RESTORE";\n                sdf_cond : "!RESTORE";\n', "", 2, "has when none, not !RESTORE"),
    ('when : "RESTORE";', 'when : "!RESTORE";', 1, "has when !RESTORE, not RESTORE"),
    ('when : "RESTORE";', 'when : "CLK";', 1, "has when CLK, not RESTORE"),
    ('related_pin : "CLKD";\n                timing_type : setup_rising;',
     'related_pin : "CLKD";\n                timing_type : setup_rising;\n                when : "!RESTORE";', 1,
     "has when !RESTORE, which the model does not check"),
], ids=["D setup and hold without when", "lead when low", "lead when CLK", "shadow setup with when"])
def test_other_when_refused(old, new, count, words, tmp_path):
    with pytest.raises(verilog.VerilogError) as refused:
        verilog.write(edited(tmp_path, old, new, count), tmp_path, ENTRY)
    print(f"razor model: refused: {refused.value}")
    assert words in str(refused.value)


@pytest.mark.parametrize("pattern, words", [
    (r'\s*fall_constraint \(constraint_template\) \{[^{}]*"0\.131, 0\.486"[^{}]*\}',
     "D: the setup_rising group of related pin CLK has 0 fall_constraint tables"),
    (r'\s*fall_constraint \(constraint_template\) \{[^{}]*"-0\.262, -0\.318"[^{}]*\}',
     "CLKD: the non_seq_hold_rising group of related pin CLK has 0"),
    (r'\s*fall_constraint \(pulse_template\) \{[^{}]*\}', "CLKD: the min_pulse_width group of related pin CLKD has 0"),
    (r'\s*rise_constraint \(constraint_template\) \{[^{}]*"-0\.021, -0\.214"[^{}]*\}',
     "RESTORE: the hold_rising group of related pin CLK has 0"),
    (r'\s*timing \(\) \{\s*related_pin : "CLK";\s*timing_type : hold_rising;\s*rise_constraint[^{}]*\{[^{}]*\}'
     r'\s*fall_constraint[^{}]*\{[^{}]*\}\s*\}', "RESTORE has 0 hold_rising groups of related pin CLK"),
    (r'\s*timing \(\) \{\s*related_pin : "D";\s*timing_sense : non_unate;\s*timing_type : combinational;'
     r'(\s*\w+ \(delay_template\) \{[^{}]*\})*\s*\}', "ERR has 0 combinational groups of related pin D"),
    (r'(?<=timing_type : falling_edge;)(\s*\w+ \(delay_template\) \{[^{}]*\}){2}',
     "related pin CLKD has 0 cell_rise groups"),
], ids=["setup fall", "lead", "pulse", "restore hold rise", "restore hold group", "D to ERR arc", "CLKD to ERR delay"])
def test_missing_table_refused(pattern, words, tmp_path):
    with pytest.raises(verilog.VerilogError) as refused:
        verilog.write(without(tmp_path, pattern), tmp_path, ENTRY)
    print(f"razor model: refused: {refused.value}")
    assert words in str(refused.value)


def test_garbled_library_fails(tmp_path):
    text = CASE.read_text()
    path = tmp_path / CASE.name
    path.write_text(text[:len(text) // 2])
    with pytest.raises(LibertyParserError) as refused:
        verilog.write(path, tmp_path, ENTRY)
    print(f"razor model: refused: {str(refused.value)[:120]}")


def test_garbled_table_values_fail(tmp_path):
    with pytest.raises(ValueError) as refused:
        verilog.write(edited(tmp_path, '"0.203, 0.448"', '"0.203, 0.4x48"'), tmp_path, ENTRY)
    print(f"razor model: refused: {refused.value}")


# Case library in OpenSTA
def read_in_sta(folder, library):
    assert shutil.which("sta"), "sta is not installed"
    script = folder / "read.tcl"
    script.write_text(f"read_liberty {library}\nreport_lib_cell sc12t_razor_case/razor_dfxtp_1\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout + done.stderr


def test_case_library_reads_in_sta(tmp_path):
    report = read_in_sta(tmp_path, CASE)
    print(f"razor model: sta: {len(report.splitlines())} lines, {report.count('Warning')} warnings")
    assert "Warning" not in report and "Error" not in report, report
    for arc in ["non-sequential hold\n  when RESTORE", "setup\n  when !RESTORE", " CLKD -> ERR\n  Reg Clk to Q",
                " D -> ERR\n  combinational", " CLKD -> CLKD\n  width\n  v -> ^"]:
        assert arc in report, arc


def test_short_statetable_row_warns_in_sta(tmp_path):
    report = read_in_sta(tmp_path, edited(tmp_path, '"CLK CLKD D RESTORE", "IQ IQS"', '"CLK CLKD D", "IQ IQS"'))
    print(f"razor model: sta: {[line for line in report.splitlines() if 'Warning' in line][:1]}")
    assert "Warning 1301" in report


# Compilation
@pytest.mark.parametrize("options", [[], ["-DUSE_POWER_PINS"], ["-gspecify"], ["-g2012", "-gspecify"]],
                         ids=["logic", "power pins", "specify", "SystemVerilog"])
def test_model_compiles_in_icarus(options, model, tmp_path):
    assert shutil.which("iverilog"), "iverilog is not installed"
    done = subprocess.run(["iverilog", *options, "-o", str(tmp_path / "model.vvp"), str(model)], capture_output=True, text=True)
    print(f"razor model: iverilog {' '.join(options)}: exit {done.returncode}, {len(done.stderr.splitlines())} lines of messages")
    assert done.returncode == 0, done.stderr
    messages = [line for line in done.stderr.splitlines() if "Timing checks are not supported" not in line]
    assert not messages, done.stderr


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]], ids=["logic", "power pins"])
def test_model_reads_in_yosys(defines, model):
    assert shutil.which("yosys"), "yosys is not installed"
    done = subprocess.run(["yosys", "-q", "-p", f"read_verilog {' '.join(defines)} -lib {model}; hierarchy -top razor_dfxtp_1"],
                          capture_output=True, text=True, timeout=120)
    print(f"razor model: yosys {' '.join(defines)}: exit {done.returncode}")
    assert done.returncode == 0 and "ERROR" not in done.stdout + done.stderr, done.stdout + done.stderr


# Behaviour
@pytest.mark.parametrize("value", [0, 1])
def test_capture_leaves_err_low(value, model, tmp_path):
    seen = simulate(tmp_path, model, clocks() + start(1 - value) + [(15, "D", value), (25, "D", 1 - value)],
                    [(21, "q20"), (24, "err20"), (31, "q30"), (34, "err30")])
    assert seen["q20"]["Q"] == str(value) and seen["err20"] == {"Q": str(value), "ERR": "0", "IQS": str(value)}
    assert seen["q30"]["Q"] == str(1 - value) and seen["err30"]["ERR"] == "0"


@pytest.mark.parametrize("margin, stored", [(STEP, True), (-STEP, False)], ids=["inside", "violated"])
@pytest.mark.parametrize("value", [0, 1])
def test_setup_d_clk(value, margin, stored, model, limits, tmp_path):
    moved = 20 - limits["SETUP_D_CLK"] - margin
    seen = simulate(tmp_path, model, clocks() + start(1 - value) + [(moved, "D", value)],
                    [(21, "q20"), (24, "err20"), (31, "q30"), (34, "err30")])
    assert seen["q20"]["Q"] == str(value if stored else 1 - value)
    assert seen["err20"] == {"Q": seen["q20"]["Q"], "ERR": "0" if stored else "1", "IQS": str(value)}
    assert seen["q30"]["Q"] == str(value) and seen["err30"]["ERR"] == "0"


@pytest.mark.parametrize("margin, stored", [(STEP, True), (-STEP, False)], ids=["inside", "violated"])
@pytest.mark.parametrize("value", [0, 1])
def test_hold_d_clk(value, margin, stored, model, limits, tmp_path):
    moved = 20 + limits["HOLD_D_CLK"] + margin
    seen = simulate(tmp_path, model, clocks() + start(1 - value) + [(15, "D", value), (moved, "D", 1 - value)],
                    [(21, "q20"), (24, "err20")])
    assert seen["q20"]["Q"] == str(value if stored else 1 - value)
    assert seen["err20"] == {"Q": seen["q20"]["Q"], "ERR": "1" if stored else "0", "IQS": str(1 - value)}


@pytest.mark.parametrize("margin, held", [(STEP, True), (-STEP, False)], ids=["inside", "violated"])
@pytest.mark.parametrize("value", [0, 1])
def test_setup_d_clkd(value, margin, held, model, limits, tmp_path):
    moved = 20 + DELAYED - limits["SETUP_D_CLKD"] - margin
    seen = simulate(tmp_path, model, clocks() + start(1 - value) + [(moved, "D", value)],
                    [(24, "err20"), (31, "q30"), (34, "err30")])
    assert seen["err20"] == ({"Q": str(1 - value), "ERR": "1", "IQS": str(value)} if held
                             else {"Q": str(1 - value), "ERR": "x", "IQS": "x"})
    assert seen["q30"]["Q"] == str(value) and seen["err30"] == {"Q": str(value), "ERR": "0", "IQS": str(value)}


@pytest.mark.parametrize("margin, held", [(STEP, True), (-STEP, False)], ids=["inside", "violated"])
@pytest.mark.parametrize("value", [0, 1])
def test_hold_d_clkd(value, margin, held, model, limits, tmp_path):
    moved = 20 + DELAYED + limits["HOLD_D_CLKD"] + margin
    seen = simulate(tmp_path, model, clocks() + start(value) + [(moved, "D", 1 - value)], [(24, "err20")])
    assert seen["err20"] == ({"Q": str(value), "ERR": "0", "IQS": str(value)} if held
                             else {"Q": str(value), "ERR": "x", "IQS": "x"})


def restore_case(value, falls=None):
    """The shadow holds value from edge 10, and D holds its complement from 15 ns."""
    return clocks(falls=falls) + start(value) + [(15, "D", 1 - value)]


@pytest.mark.parametrize("margin, loaded", [(STEP, True), (-STEP, False)], ids=["inside", "violated"])
@pytest.mark.parametrize("value", [0, 1])
def test_setup_restore(value, margin, loaded, model, limits, tmp_path):
    rose = 20 - limits["SETUP_RESTORE"] - margin
    seen = simulate(tmp_path, model, restore_case(value) + [(rose, "RESTORE", 1), (26, "RESTORE", 0)], [(21, "q20")])
    assert seen["q20"]["Q"] == (str(value) if loaded else "x")


@pytest.mark.parametrize("margin, loaded", [(STEP, True), (-STEP, False)], ids=["inside", "violated"])
@pytest.mark.parametrize("value", [0, 1])
def test_hold_restore(value, margin, loaded, model, limits, tmp_path):
    fell = 20 + limits["HOLD_RESTORE"] + margin
    seen = simulate(tmp_path, model, restore_case(value) + [(18, "RESTORE", 1), (fell, "RESTORE", 0)], [(21, "q20")])
    assert seen["q20"]["Q"] == (str(value) if loaded else "x")


@pytest.mark.parametrize("margin, held", [(STEP, True), (-STEP, False)], ids=["inside", "violated"])
@pytest.mark.parametrize("value", [0, 1])
def test_clkd_low_width(value, margin, held, model, limits, tmp_path):
    rose = 20 + limits["WIDTH_CLKD_LOW"] + margin
    seen = simulate(tmp_path, model, clocks(rises={20: rose}) + start(1 - value) + [(15, "D", value)], [(22, "err20")])
    assert seen["err20"] == ({"Q": str(value), "ERR": "0", "IQS": str(value)} if held
                             else {"Q": str(value), "ERR": "x", "IQS": "x"})


@pytest.mark.parametrize("margin, loaded", [(-STEP, True), (STEP, False)], ids=["inside", "violated"])
@pytest.mark.parametrize("value", [0, 1])
def test_clkd_lead_at_restore(value, margin, loaded, model, limits, tmp_path):
    fell = 20 - limits["LEAD_CLKD"] - margin
    seen = simulate(tmp_path, model, restore_case(value, {20: fell}) + [(18, "RESTORE", 1), (26, "RESTORE", 0)],
                    [(21, "q20"), (24, "err20")])
    assert seen["q20"]["Q"] == (str(value) if loaded else "x")
    assert seen["err20"]["IQS"] == str(1 - value)


@pytest.mark.parametrize("margin, loaded", [(STEP, True), (-STEP, False)], ids=["inside", "violated"])
def test_clkd_lag_at_restore(margin, loaded, model, tmp_path):
    fell = 20 + 0.1 + margin
    seen = simulate(tmp_path, model, restore_case(1, {20: fell}) + [(18, "RESTORE", 1), (26, "RESTORE", 0)],
                    [(21, "q20")], {"LEAD_CLKD": -0.1})
    assert seen["q20"]["Q"] == ("1" if loaded else "x")


@pytest.mark.parametrize("value", [0, 1])
@pytest.mark.parametrize("differs", [True, False], ids=["D differs", "D equal"])
def test_restore_loads_the_shadow(value, differs, model, tmp_path):
    data = 1 - value if differs else value
    seen = simulate(tmp_path, model, clocks() + start(value) + [(15, "D", data), (18, "RESTORE", 1), (26, "RESTORE", 0)],
                    [(19, "q10"), (21, "q20"), (24, "err20"), (31, "q30"), (34, "err30")])
    assert seen["q10"]["Q"] == str(value) and seen["q20"]["Q"] == str(value)
    assert seen["err20"] == {"Q": str(value), "ERR": "1" if differs else "0", "IQS": str(data)}
    assert seen["q30"]["Q"] == str(data) and seen["err30"]["ERR"] == "0"


@pytest.mark.parametrize("value", [0, 1])
def test_late_datum_raises_err(value, model, tmp_path):
    seen = simulate(tmp_path, model, clocks() + start(1 - value) + [(21, "D", value)],
                    [(22, "q20"), (24, "err20"), (31, "q30"), (34, "err30")])
    assert seen["q20"] == {"Q": str(1 - value), "ERR": "1", "IQS": str(value)}
    assert seen["err20"]["ERR"] == "1"
    assert seen["q30"]["Q"] == str(value) and seen["err30"]["ERR"] == "0"


@pytest.mark.parametrize("first", [True, False], ids=["D first", "clocks first"])
@pytest.mark.parametrize("at, probe, wanted, overrides", [
    (20, "Q", "0", None), (20, "Q", "0", {"SETUP_D_CLK": -0.05}), (20, "Q", "0", {"HOLD_D_CLK": -0.05}),
    (20 + DELAYED, "IQS", "x", None), (20 + DELAYED, "IQS", "x", {"SETUP_D_CLKD": -0.05}),
    (20 + DELAYED, "IQS", "x", {"HOLD_D_CLKD": -0.05}),
], ids=["main edge", "main edge, setup below zero", "main edge, hold below zero",
        "delayed edge", "delayed edge, setup below zero", "delayed edge, hold below zero"])
def test_data_at_the_instant_of_its_edge(first, at, probe, wanted, overrides, model, tmp_path):
    moved = [(at, "D", 1)]
    changes = moved + clocks() + start(0) if first else clocks() + start(0) + moved
    seen = simulate(tmp_path, model, changes, [(at + 0.5, "edge")], overrides)
    assert seen["edge"][probe] == wanted


@pytest.mark.parametrize("first", [True, False], ids=["RESTORE first", "clocks first"])
@pytest.mark.parametrize("overrides", [None, {"SETUP_RESTORE": -0.05}, {"HOLD_RESTORE": -0.05}],
                         ids=["limits", "setup below zero", "hold below zero"])
def test_restore_at_the_instant_of_the_edge(first, overrides, model, tmp_path):
    moved = [(20, "RESTORE", 1), (26, "RESTORE", 0)]
    changes = moved + restore_case(1) if first else restore_case(1) + moved
    seen = simulate(tmp_path, model, changes, [(21, "q20")], overrides)
    assert seen["q20"]["Q"] == "x"


@pytest.mark.parametrize("first", [True, False], ids=["D first", "clocks first"])
@pytest.mark.parametrize("value", [0, 1])
def test_restore_with_data_at_the_edge(value, first, model, tmp_path):
    moved = [(20, "D", 1 - value)]
    changes = clocks() + start(value) + [(18, "RESTORE", 1), (26, "RESTORE", 0)]
    seen = simulate(tmp_path, model, moved + changes if first else changes + moved, [(21, "q20"), (24, "err20")])
    assert seen["q20"]["Q"] == str(value) and seen["err20"] == {"Q": str(value), "ERR": "1", "IQS": str(1 - value)}


@pytest.mark.parametrize("setup, stored", [(None, True), (1.0, False)], ids=["default", "bench limit"])
def test_bench_overrides_a_limit(setup, stored, model, tmp_path):
    seen = simulate(tmp_path, model, clocks() + start(0) + [(20 - 0.9, "D", 1)], [(21, "q20")],
                    {"SETUP_D_CLK": setup} if setup else None)
    assert seen["q20"]["Q"] == ("1" if stored else "0")


@pytest.mark.parametrize("margin, stored", [(STEP, True), (-STEP, False)], ids=["inside", "violated"])
def test_setup_d_clk_with_path_delays(margin, stored, model, limits, tmp_path):
    moved = 20 - limits["SETUP_D_CLK"] - margin
    seen = simulate(tmp_path, model, clocks() + start(0) + [(moved, "D", 1)],
                    [(20.1, "early"), (21, "q20"), (24, "err20")], options=["-gspecify"])
    assert seen["early"]["Q"] == "0"
    assert seen["q20"]["Q"] == ("1" if stored else "0") and seen["err20"]["ERR"] == ("0" if stored else "1")
