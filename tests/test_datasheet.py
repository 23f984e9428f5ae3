# Datasheet tests

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sc12t import datasheet

CASES = Path(__file__).parent / "cases" / "datasheet"
ROOT = Path(__file__).resolve().parents[1]
CELLS = ("xor2_1", "dlxtp_1", "dfxtp_1", "tap_1", "razor_dfxtp_1")


def arguments(case, out, *names):
    return [*names, "--out", str(out), "--lib", str(case / "lib"), "--lef", str(case / "lef"),
            "--library", str(case / "library.toml"), "--cells", str(case / "cells"),
            "--routes", str(case / "routes.toml"), "--compare", str(case / "cell_compare.json")]


def written(case, out, *names):
    assert datasheet.main(arguments(case, out, *names)) == 0
    return {name: (out / f"{name}.md").read_text() for name in names}


def edited(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new))


@pytest.fixture
def case(tmp_path):
    """A copy of the test inputs that a test can spoil."""
    return Path(shutil.copytree(CASES, tmp_path / "case"))


def test_page_figures(tmp_path):
    page = written(CASES, tmp_path, "xor2_1")["xor2_1"]
    print(page)
    lines = page.splitlines()
    assert lines[0] == datasheet.HEADER and "python -m sc12t.datasheet" in lines[0]
    assert lines[1] == "# xor2_1"
    assert "Two-input exclusive OR with drive strength 1, `X = A ^ B`." in page

    # Check the tt pin capacitance, and the ss delays of the group with when from a library in ps
    assert "| A | input | 4.56 |  |  |" in page
    assert "| X | B | `!A` | positive unate | 111.1 | 77.7 | 211.1 | 155.5 | 55.5 | 39.9 |" in page
    assert "input slew of 0.1225 ns and a load of 8 fF (entry 2, 2" in page
    assert "| Width in sites | 6 of sc12t_site (0.46 um) |" in page
    assert "| Layout route | lclayout, 7 routing iterations |" in page
    assert "| ss_125C_1v60 | ss | 1.6 | 125 | 12.3 |" in page
    assert "Sizing: every nfet is 0.65 um" in page


def test_ratio_is_sc12t_over_kit(tmp_path):
    page = written(CASES, tmp_path, "xor2_1")["xor2_1"]
    rise = next(line for line in page.splitlines() if line.startswith("| FO4 delay, rise (ps) |"))
    print(rise)
    assert rise == "| FO4 delay, rise (ps) | 150.0 | 100.0 | 1.50 |"
    assert "| FO4 delay, fall (ps) | 120.0 | 160.0 | 0.75 |" in page
    assert "make compare on 2026-12-20, sources at 16d2dd4-dirty" in page and "corner tt_027C_1v80" in page


def test_latch_page(tmp_path):
    page = written(CASES, tmp_path, "dlxtp_1")["dlxtp_1"]
    print(page)
    assert "Latch with drive strength 1. Q follows D while GATE is high and holds it while GATE is low." in page
    assert "| GATE | input, clock | 2.90 |  |  |" in page and "| Q | output |  | `IQ` | 8.00 |" in page
    assert "| Transistors | 4 |" in page

    # Check GATE to Q and D to Q at the entry, and the ss figures from a library in ps
    assert "| Q | GATE | rising edge | 320.0 | 370.0 | 480.0 | 555.0 | 224.0 | 259.0 |" in page
    assert "| Q | D | positive unate | 270.0 | 300.0 | 405.0 | 450.0 | 189.0 | 210.0 |" in page

    # Check setup and hold by clock slew and data slew, to the closing edge
    assert "between the D edge and the falling edge of GATE, which closes the latch" in page
    assert "| setup | rise | 1.5 | 0.01 | -150.0 | -225.0 | -105.0 |" in page
    assert "| setup | fall | 0.01 | 1.5 | 520.0 | 780.0 | 364.0 |" in page
    assert "| hold | fall | 1.5 | 0.01 | -60.0 | -90.0 | -42.0 |" in page
    assert "| high | 1.5 | 270.0 | 405.0 | 189.0 |" in page and "| low |" not in page

    # Check the leakage of a corner and of a state
    assert "| ss_125C_1v60 | ss | 1.6 | 125 | 1.50 |" in page
    assert "| `!D & !GATE & Q` | 0.500 | 0.750 | 0.350 |" in page

    # Check the bench row, whose setup edges differ between the two sides
    assert "| Clock-to-Q, Q rise (ps) | 290.0 | 360.0 | 0.81 |" in page
    assert "| Setup, D fall (ps) | 190.0 | 40.0 | 4.75 |" in page
    assert "| Setup, larger (ps) | 190.0 | 200.0 | 0.95 |" in page
    assert "| Energy per clock edge (fJ) | 34.00 | 30.00 | 1.13 |" in page


def test_flip_flop_page(tmp_path):
    page = written(CASES, tmp_path, "dfxtp_1")["dfxtp_1"]
    print(page)
    assert "Flip-flop with drive strength 1. Q takes the value of D at each rising edge of CLK." in page
    assert "| Q | CLK | rising edge | 320.0 | 370.0 |" in page and "| Q | D |" not in page
    assert "measured between the D edge and the rising edge of CLK, with the output at the first load of the delay tables." in page
    assert "| setup | rise | 0.01 | 0.01 | 90.0 | 115.0 | 75.0 |" in page
    assert "| high | 0.01 | 140.0 | 210.0 | 98.0 |" in page and "| low | 1.5 | 460.0 | 690.0 | 322.0 |" in page
    assert "The comparison with sky130_fd_sc_hd__dfxtp_1 has not been run for this cell." in page


def test_register_page_takes_the_push_out_from_the_settings(tmp_path, monkeypatch):
    settings = datasheet.config.settings()
    settings["constraints"]["pushout_pct"] = 25
    monkeypatch.setattr(datasheet.config, "settings", lambda: settings)
    page = written(CASES, tmp_path, "razor_dfxtp_1")["razor_dfxtp_1"]
    assert "one D-to-ERR delay, plus the 25% push-out that the setup allows" in page and "10% push-out" not in page

def test_tap_page(tmp_path):
    page = written(CASES, tmp_path, "tap_1")["tap_1"]
    print(page)
    assert "ties the n-well and the substrate" in page
    assert "| Layout route | gdstk |" in page and "| Transistors | 0 |" in page
    assert "## Pins" not in page and "## Comparison" not in page


def test_register_page(tmp_path):
    page = written(CASES, tmp_path, "razor_dfxtp_1")["razor_dfxtp_1"]
    print(page)
    assert page.startswith(f"{datasheet.HEADER}\n# razor_dfxtp_1\n\nRazor register with drive strength 1.")
    assert "| Q | output |  | `IQ` | 8.00 |" in page and "| ERR | output |  | `IQ ^ IQS` | 8.00 |" in page
    assert "| CLKD | input, clock | 3.14 |  |  |" in page

    # Check the function in words and the statetable's rows
    assert "The main flip-flop, node IQ, drives Q." in page and "The shadow latch, node IQS, is transparent while CLKD is low" in page
    assert "| CLK | CLKD | D | RESTORE | IQ | IQS | next IQ | next IQS |" in page
    assert "| R | L | L | H | - | H | H | L |" in page and "| ~R | H | - | - | - | - | N | N |" in page
    assert "one D-to-ERR delay, plus the 10% push-out that the setup allows, after the latest datum" in page
    assert "until the next rising edge of CLK or falling edge of CLKD, whichever comes first." in page

    # Check the tiled layout, the leaf cells' transistors and the kit cells of the same schematic
    assert "| Width in sites | 55 of sc12t_site (0.46 um) |" in page
    assert "| Layout route | tiled from inv_1, dlxtp_1, mux2_1, dfxtp_1 and xor2_1 |" in page
    assert "| Transistors | 24 |" in page
    assert ("| Kit cells of the same schematic | sky130_fd_sc_hd__inv_1 + sky130_fd_sc_hd__dlxtp_1 + sky130_fd_sc_hd__mux2_1 + "
            "sky130_fd_sc_hd__dfxtp_1 + sky130_fd_sc_hd__xor2_1 |") in page

    # Check each arc at the entry, with the ss figures from a library in ps
    assert "| Q | CLK | rising edge | 323.1 | 353.1 | 484.6 | 529.6 | 226.2 | 247.2 |" in page
    assert "| ERR | CLKD | falling edge | 502.6 | 488.5 | 753.9 | 732.8 | 351.8 | 341.9 |" in page
    assert "| ERR | D | non unate | 498.1 | 489.9 |" in page

    # Check every constraint group at every corner
    assert "| setup | D rise | CLK rise | `!RESTORE` | 0.01 | 0.01 | 152.0 | 228.0 | 106.4 |" in page
    assert "| hold | D fall | CLK rise | `!RESTORE` | 1.5 | 0.01 | 167.0 | 250.5 | 116.9 |" in page
    assert "| setup | D fall | CLKD rise |  | 0.01 | 1.5 | 552.0 | 828.0 | 386.4 |" in page
    assert "| hold | D rise | CLKD rise |  | 1.5 | 0.01 | 83.0 | 124.5 | 58.1 |" in page
    assert "| setup | RESTORE rise | CLK rise |  | 1.5 | 1.5 | 322.0 | 483.0 | 225.4 |" in page
    assert "| hold | RESTORE fall | CLK rise |  | 0.01 | 0.01 | 4.0 | 6.0 | 2.8 |" in page
    assert sum(line.startswith(("| setup |", "| hold |")) for line in page.splitlines()) == 6 * 2 * 4
    assert "Every check is measured with the output at the first load of the delay tables." in page

    # Check the lead with its sign turned and the low pulse of CLKD
    assert "non_seq_hold_rising check of CLKD to CLK when `RESTORE`" in page
    assert "| 0.01 | 0.01 | 262.0 | 393.0 | 183.4 |" in page and "| 1.5 | 1.5 | 297.0 | 445.5 | 207.9 |" in page
    assert "| 0.01 | 203.0 | 304.5 | 142.1 |" in page and "| 1.5 | 448.0 | 672.0 | 313.6 |" in page

    # Check the leakage and the bench row beside the kit composite
    assert "| ss_125C_1v60 | ss | 1.6 | 125 | 7.23 |" in page and "| `CLK & CLKD` | 2.64 | 7.92 | 1.32 |" in page
    assert ("| Cell | razor_dfxtp_1 | sky130_fd_sc_hd__inv_1 + sky130_fd_sc_hd__dlxtp_1 + sky130_fd_sc_hd__mux2_1 + "
            "sky130_fd_sc_hd__dfxtp_1 + sky130_fd_sc_hd__xor2_1 |  |") in page
    assert "| Area (um2) | 103.22 | 58.81 | 1.76 |" in page
    assert "| Clock-to-Q, Q rise (ps) | 380.0 | 440.0 | 0.86 |" in page and "| Setup, larger (ps) | 210.0 | 370.0 | 0.57 |" in page
    assert "CLKD rises once before the measured edges, so the shadow latch holds 0 and ERR follows Q." in page


def test_register_width_just_inside_and_just_past_whole_sites(case, tmp_path):
    edited(case / "lef" / "razor_dfxtp_1.lef", "SIZE 25.300 BY", "SIZE 25.3000002 BY")
    assert "| Width in sites | 55 of sc12t_site (0.46 um) |" in written(case, tmp_path / "inside", "razor_dfxtp_1")["razor_dfxtp_1"]
    edited(case / "lef" / "razor_dfxtp_1.lef", "SIZE 25.3000002 BY", "SIZE 25.3001 BY")
    assert datasheet.main(arguments(case, tmp_path / "past", "razor_dfxtp_1")) == 1


# Each fault of the register's inputs with the words that its error must hold
REGISTER_FAULTS = {"statetable row short of an input": "is not 4 input states", "statetable symbol unknown": "is not 4 input states",
                   "statetable missing": "0 statetable groups", "lead missing": "0 non_seq_hold_rising timing groups",
                   "when unlike at one corner": "at different corners", "bench row without parts": "no parts",
                   "leaf schematic missing": "no schematic", "leaf without a kit cell": "no kit cell for the leaf cell mux2_1",
                   "garbled parts": "no list of cell names"}


@pytest.mark.parametrize("fault", REGISTER_FAULTS)
def test_faulty_register_input_fails(case, tmp_path, capsys, fault):
    tt, ss, ff = (case / "lib" / f"sc12t__{corner}.lib" for corner in ("tt_027C_1v80", "ss_125C_1v60", "ff_n40C_1v95"))
    if fault == "statetable row short of an input":
        edited(tt, '"R L L L : - - : L L,', '"R L L : - - : L L,')
    elif fault == "statetable symbol unknown":
        edited(tt, "~R H - - : - - : N N", "~R H - - : - - : N Q")
    elif fault == "statetable missing":
        edited(tt, 'statetable ("CLK CLKD D RESTORE"', 'state_table ("CLK CLKD D RESTORE"')
    elif fault == "lead missing":
        edited(ss, "timing_type : non_seq_hold_rising;", "timing_type : non_seq_setup_rising;")
    elif fault == "when unlike at one corner":
        text = ff.read_text()
        ff.write_text(text.replace('when : "!RESTORE";', 'when : "RESTORE";', 1))
    elif fault == "bench row without parts":
        edited(case / "cell_compare.json", '55.0,\n           "parts"', '55.0,\n           "kit_parts"')
    elif fault == "leaf schematic missing":
        (case / "cells" / "mux2_1.cdl").unlink()
    elif fault == "leaf without a kit cell":
        edited(case / "library.toml", 'kit = "sky130_fd_sc_hd__mux2_1"\n', "")
    else:
        edited(case / "cell_compare.json", '"parts": ["sky130_fd_sc_hd__inv_1",', '"parts": [7,')

    # Expect one line of error and no pages
    out = tmp_path / "out"
    assert datasheet.main(arguments(case, out, *CELLS)) == 1
    error = capsys.readouterr().err
    print(f"{fault}: {error.strip()}")
    assert error.startswith("datasheet: error: ") and error.count("\n") == 1
    assert REGISTER_FAULTS[fault] in error
    assert not out.exists() or not any(out.iterdir())


# Each fault with the words that its error must hold
FAULTS = {"missing Liberty": "no Liberty file", "garbled Liberty": "does not parse as Liberty",
          "LEF without SIZE": "gives no SIZE", "garbled JSON": "is no JSON", "CDL without sizing": "no '* Sizing:' paragraph",
          "cell missing from a Liberty": "has no cell xor2_1", "cell missing from the routes": "has no entry for xor2_1",
          "latch missing from a Liberty": "has no cell dlxtp_1", "setup index not that of its template": "is not that of its template",
          "pulse width missing": "0 min_pulse_width timing groups", "garbled bench row of a latch": "has no number setup_ps",
          "latch without a clock pin": "does not name its clock"}


@pytest.mark.parametrize("fault", FAULTS)
def test_faulty_input_fails(case, tmp_path, capsys, fault):
    # Spoil one input
    if fault == "missing Liberty":
        (case / "lib" / "sc12t__ss_125C_1v60.lib").unlink()
    elif fault == "garbled Liberty":
        text = (case / "lib" / "sc12t__ff_n40C_1v95.lib").read_text()
        (case / "lib" / "sc12t__ff_n40C_1v95.lib").write_text(text[:len(text) // 2])
    elif fault == "LEF without SIZE":
        edited(case / "lef" / "xor2_1.lef", "  SIZE 2.760 BY 4.080 ;\n", "")
    elif fault == "garbled JSON":
        edited(case / "cell_compare.json", '"cells": [', '"cells": [[')
    elif fault == "CDL without sizing":
        edited(case / "cells" / "xor2_1.cdl", "* Sizing:", "* Widths:")
    elif fault == "cell missing from a Liberty":
        edited(case / "lib" / "sc12t__tt_027C_1v80.lib", "cell (xor2_1)", "cell (xor2_2)")
    elif fault == "cell missing from the routes":
        edited(case / "routes.toml", "[xor2_1]", "[xor2_2]")
    elif fault == "latch missing from a Liberty":
        edited(case / "lib" / "sc12t__ff_n40C_1v95.lib", "cell (dlxtp_1)", "cell (dlxtp_2)")
    elif fault == "setup index not that of its template":
        edited(case / "lib" / "sc12t__tt_027C_1v80.lib", '                    index_2 ("0.01, 1.5");', '                    index_2 ("10, 1500");')
    elif fault == "pulse width missing":
        edited(case / "lib" / "sc12t__tt_027C_1v80.lib", "timing_type : min_pulse_width;", "timing_type : minimum_period;")
    elif fault == "garbled bench row of a latch":
        edited(case / "cell_compare.json", '"setup_ps": 190.0', '"setup_ps": "190"')
    else:
        edited(case / "library.toml", 'clock = "GATE"\n', "")

    # Expect one line of error and no pages
    out = tmp_path / "out"
    assert datasheet.main(arguments(case, out, *CELLS)) == 1
    error = capsys.readouterr().err
    print(f"{fault}: {error.strip()}")
    assert error.startswith("datasheet: error: ") and error.count("\n") == 1
    assert FAULTS[fault] in error
    assert not out.exists() or not any(out.iterdir())


def test_same_pages_twice(tmp_path):
    command = [sys.executable, "-m", "sc12t.datasheet", *arguments(CASES, tmp_path / "first", *CELLS)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(run.stdout, run.stderr)
    assert run.returncode == 0 and len(run.stdout.splitlines()) == len(CELLS)
    second = written(CASES, tmp_path / "second", *CELLS)
    for name in CELLS:
        assert (tmp_path / "first" / f"{name}.md").read_bytes() == second[name].encode()


def test_committed_pages_match_the_committed_views():
    names = list(datasheet.config.read_toml(ROOT / "cells" / "library.toml"))
    found = datasheet.pages(names, ROOT / "lib", ROOT / "lef", ROOT / "cells" / "library.toml", ROOT / "cells",
                            ROOT / "cells" / "routes.toml", ROOT / "doc" / "cell_compare.json")
    committed = sorted(path.stem for path in (ROOT / "doc" / "datasheets").glob("*.md"))
    print(f"{len(found)} pages regenerated, {len(committed)} committed")
    assert committed == sorted(found)
    for name, text in found.items():
        assert (ROOT / "doc" / "datasheets" / f"{name}.md").read_text() == text, f"doc/datasheets/{name}.md is stale; run make results"
