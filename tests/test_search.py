# Constraint search and session tests

import pytest

from sc12t.charz import search
from sc12t.charz.ngspice import SimulationError
from sc12t.charz.session import Session, read_step


def passes_above(limit):
    """A judge for points that pass at offsets at or above their limit."""
    return lambda offsets: [offset >= limit for offset in offsets]


# Bisection
@pytest.mark.parametrize("limit", [0.001, 0.5, 0.999])
def test_a_limit_inside_the_bracket_is_found_on_its_passing_side(limit):
    found, = search.run(passes_above(limit), [(1.0, 0.0)], 12)
    print(f"limit {limit}: found {found:.6f}")
    assert limit <= found <= limit + 1 / 2 ** 12


@pytest.mark.parametrize("limit, message", [(-0.001, "every offset"), (1.001, "no offset")])
def test_a_limit_just_outside_the_bracket_fails(limit, message):
    with pytest.raises(search.SearchError, match=message):
        search.run(passes_above(limit), [(1.0, 0.0)], 12)


def test_brackets_in_either_order_give_the_same_limit():
    judge = passes_above(0.3141)
    assert search.run(judge, [(1.0, -1.0)], 10) == search.run(judge, [(-1.0, 1.0)], 10)


def test_a_limit_that_passes_below_is_found_on_its_passing_side():
    found, = search.run(lambda offsets: [offset <= 0.25 for offset in offsets], [(0.0, 1.0)], 10)
    assert 0.25 - 1 / 2 ** 10 <= found <= 0.25


def test_points_are_searched_together_each_to_its_own_limit():
    limits = [0.2, 0.7]

    def judge(offsets):
        return [offset >= limit for offset, limit in zip(offsets, limits)]

    for order in (limits, limits[::-1]):
        limits[:] = order
        found = search.run(judge, [(1.0, 0.0)] * 2, 12)
        assert [round(value, 3) for value in found] == [round(limit, 3) for limit in order]


def test_the_passing_end_is_returned_even_when_a_midpoint_fails_last():
    search_ = search.Bisection([(1.0, 0.0)], 1)
    search_.update([True])
    search_.update([False])
    search_.update([False])
    assert search_.result() == [1.0]


@pytest.mark.parametrize("brackets, steps", [([(1.0, 1.0)], 4), ([(1.0, float("nan"))], 4), ([(1.0,)], 4),
                                             ([(1.0, 0.0)], 0), ([(1.0, 0.0)], 2.5), ([], 4)])
def test_a_bracket_or_step_count_that_holds_no_search_fails(brackets, steps):
    with pytest.raises(search.SearchError):
        search.Bisection(brackets, steps)


def test_outcomes_must_be_one_boolean_for_each_point():
    search_ = search.Bisection([(1.0, 0.0), (1.0, 0.0)], 4)
    with pytest.raises(search.SearchError):
        search_.update([True])
    with pytest.raises(search.SearchError):
        search_.update([True, 1])


def test_no_result_before_the_last_step():
    search_ = search.Bisection([(1.0, 0.0)], 3)
    search_.update([True])
    search_.update([False])
    with pytest.raises(search.SearchError, match="0 of its 3 steps"):
        search_.result()


# Reading a step
def test_a_step_reads_values_and_allowed_failures():
    lines = ["t0                  =  1.698151e-09\n", "g1                  =  1.799e+00 at=  2.3e-08\n",
             "\n", "Error: measure  t2  when(WHEN) : out of interval\n", " meas tran t2 when v(q2)=0.9 rise=1 failed!\n"]
    assert read_step(lines, ["t0", "g1", "t2"], ["t2"]) == {"t0": 1.698151e-09, "g1": 1.799, "t2": None}


@pytest.mark.parametrize("lines, message", [
    (["t0 = 1e-9\n"], "no value for 1 of 2"),
    (["t0 = 1e-9\n", "t1 = nan\n"], "gave t1 as 'nan'"),
    (["t0 = 1e-9\n", "t1 = 1.2.3\n"], "no number"),
    (["t0 = 1e-9\n", "t1 = 2e-9\n", "t1 = 2e-9\n"], "twice"),
    (["Error: measure  t1  when(WHEN) : out of interval\n", " meas tran t1 when v(q1)=0.9 rise=1 failed!\n", "t0 = 1e-9\n"], "t1"),
    (["t0 = 1e-9\n", "t1 = 2e-9\n", "Error: no such vector v(q9)\n"], "no such vector"),
])
def test_a_garbled_or_missing_step_fails(lines, message):
    with pytest.raises(SimulationError, match=message):
        read_step(lines, ["t0", "t1"], ["t0"])


# A session on a small RC circuit
RC = """* rc
v1 in 0 pwl(0 0 1n 0 1.1n 1)
r1 in out 1k
c1 out 0 1p
.end
"""


@pytest.fixture
def plain_spinit(tmp_path, monkeypatch):
    """A stand-in PDK_ROOT whose spinit sets nothing, so that the RC deck loads no kit."""
    combined = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    (combined / "spinit").write_text("set num_threads=4\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


def test_a_session_reruns_one_circuit_with_a_source_altered(tmp_path, plain_spinit):
    with Session(RC, tmp_path / "run", "rc") as session:
        first = read_step(session.send(["tran 1p 4n", "meas tran t0 when v(out)=0.5 rise=1"]), ["t0"])
        later = read_step(session.send(["alter @v1[pwl] = [ 0 0 2n 0 2.1n 1 ]", "tran 1p 4n",
                                        "meas tran t0 when v(out)=0.5 rise=1"]), ["t0"])
    print(f"50% at {first['t0'] * 1e9:.4f} ns, then {later['t0'] * 1e9:.4f} ns")
    assert later["t0"] - first["t0"] == pytest.approx(1e-9, rel=1e-3)
    assert (tmp_path / "run" / ".spiceinit").read_text().count("num_threads") == 1


def test_a_session_that_ngspice_leaves_fails(tmp_path, plain_spinit):
    session = Session(RC, tmp_path / "run", "rc")
    with pytest.raises(SimulationError, match="ended the session|left the session"):
        session.send(["quit"])
    session.close()


def test_a_deck_that_does_not_load_fails(tmp_path, plain_spinit):
    with pytest.raises(SimulationError):
        Session(RC.replace("c1 out 0 1p", "x1 out 0 nosuchcell"), tmp_path / "run", "rc")
