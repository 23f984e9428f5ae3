# Bisection of many constraint points at once

import math


class SearchError(ValueError):
    pass


class Bisection:
    """One bracket for each point, searched together: each step asks one offset of every point.

    A bracket is two offsets in either order. The search first tries both ends: exactly one of them
    must pass, or the point fails, since an end that is returned untried could lie anywhere. Then each
    step halves every bracket. The result is the passing end, so it errs on the side of the pass."""

    def __init__(self, brackets, steps, names=None):
        if type(steps) is not int or steps < 1:
            raise SearchError(f"a search needs one or more steps, not {steps!r}")
        self.names = list(names) if names is not None else [f"point {number}" for number in range(len(brackets))]
        if len(self.names) != len(brackets) or not brackets:
            raise SearchError("a search needs one bracket for each named point, and at least one")
        self.ends = []
        for name, bracket in zip(self.names, brackets):
            try:
                first, second = (float(value) for value in bracket)
            except (TypeError, ValueError):
                raise SearchError(f"{name}: a bracket is two offsets, not {bracket!r}") from None
            if not (math.isfinite(first) and math.isfinite(second)) or first == second:
                raise SearchError(f"{name}: the bracket {first:g}, {second:g} holds no interval")
            self.ends.append([first, second])
        self.steps, self.done, self.phase = steps, 0, 0
        self.passing, self.failing = [None] * len(brackets), [None] * len(brackets)
        self.first = None

    @property
    def finished(self):
        return self.phase == 2 and self.done == self.steps

    def offsets(self):
        """The offset of each point that the next step tries."""
        if self.phase == 0:
            return [first for first, _ in self.ends]
        if self.phase == 1:
            return [second for _, second in self.ends]
        if self.finished:
            raise SearchError("the search has ended")
        return [(good + bad) / 2 for good, bad in zip(self.passing, self.failing)]

    def update(self, passes):
        """Take the outcome (True for a pass) of each point at the offsets of this step."""
        passes = list(passes)
        if len(passes) != len(self.ends) or any(type(value) is not bool for value in passes):
            raise SearchError(f"a step needs {len(self.ends)} outcomes, each True or False")
        tried = self.offsets()
        if self.phase == 0:
            self.first, self.phase = passes, 1
            return
        if self.phase == 1:
            for number, (name, (first, second), one, two) in enumerate(zip(self.names, self.ends, self.first, passes)):
                if one and two:
                    raise SearchError(f"{name}: every offset of the bracket {first:g} to {second:g} passes, so the limit lies outside it")
                if not one and not two:
                    raise SearchError(f"{name}: no offset of the bracket {first:g} to {second:g} passes")
                self.passing[number], self.failing[number] = (first, second) if one else (second, first)
            self.phase = 2
            return
        for number, (offset, passed) in enumerate(zip(tried, passes)):
            if passed:
                self.passing[number] = offset
            else:
                self.failing[number] = offset
        self.done += 1

    def result(self):
        """The passing end of each bracket after the last step."""
        if not self.finished:
            raise SearchError(f"the search has taken {self.done} of its {self.steps} steps")
        return list(self.passing)


def run(judge, brackets, steps, names=None):
    """Search every bracket with judge(offsets) -> outcomes; return the passing ends."""
    search = Bisection(brackets, steps, names)
    while not search.finished:
        search.update(judge(search.offsets()))
    return search.result()
