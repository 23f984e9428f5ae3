# Interactive ngspice session

import os
import re
import subprocess
import time
from pathlib import Path

from sc12t.charz.ngspice import NUMBER, SimulationError, complete, number, spiceinit

PROMPT = re.compile(r"^ngspice \d+ -> ")
# A measurement prints its value, and a max or min also the time at which it fell
RESULT = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+at\s*=\s*{NUMBER})?\s*$")
FAILED = re.compile(r"^\s*meas\s+tran\s+([A-Za-z_]\w*)\s.*\bfailed!\s*$", re.I)
ERROR = re.compile(r"^\s*(?:Error\b|.*\bfailed!)", re.I)
# The lines that a failed measurement prints before its 'failed!' line
MEASURE_NOTE = re.compile(r"^\s*Error: measure\s+([A-Za-z_]\w*)\s+(?:when|trig|targ|find)\b", re.I)


class Session:
    """ngspice in pipe mode on one deck: the models load once, and each step's commands run in the same circuit.

    Each batch of commands ends with an echo of a marker, and the reply is what ngspice printed up to it.
    A session that ngspice leaves, or that gives no marker within `lines` lines, fails."""

    def __init__(self, deck_text, folder, stem, lines=2_000_000):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        spiceinit(self.folder)
        self.deck = self.folder / f"{stem}.sp"
        self.deck.write_text(deck_text)
        self.log = open(self.folder / f"{stem}.log", "w")
        self.lines, self.count, self.began = lines, 0, time.monotonic()
        self.wall = self.cpu = None
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=self.folder, env=environment, text=True,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, bufsize=1)
        except FileNotFoundError:
            self.log.close()
            raise SimulationError("ngspice is not installed") from None
        self.usage = None
        loaded = self.send([])
        errors = [line.strip() for line in loaded if ERROR.match(line)]
        if errors:
            self.close()
            raise SimulationError(f"ngspice reported {len(errors)} errors loading {self.deck}, first: {errors[0]}")

    def send(self, commands):
        """Run commands; return the lines that ngspice printed for them."""
        self.count += 1
        marker = f"@@sc12t-done-{self.count}"
        try:
            self.process.stdin.write("".join(f"{command}\n" for command in commands) + f"echo {marker}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SimulationError(f"ngspice left the session on {self.deck}; see {self.log.name}") from None
        reply = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(reply))
                self.log.flush()
                raise SimulationError(f"ngspice ended the session on {self.deck} before it answered; see {self.log.name}")
            if line.strip() == marker:
                break
            reply.append(PROMPT.sub("", line))
            if len(reply) > self.lines:
                raise SimulationError(f"ngspice printed more than {self.lines} lines for one step on {self.deck}")
        self.log.write("".join(reply))
        self.log.flush()
        return reply

    def close(self):
        """End the session; return (wall seconds, CPU seconds)."""
        if self.wall is not None:
            return self.wall, self.cpu
        # A session that ngspice has left takes no quit, and its pipe may refuse even the close
        for step in (lambda: self.process.stdin.write("quit\n"), self.process.stdin.close):
            try:
                step()
            except OSError:
                pass
        rest = self.process.stdout.read()
        self.log.write(rest)
        self.log.close()
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.wall, self.cpu = time.monotonic() - self.began, usage.ru_utime + usage.ru_stime
        return self.wall, self.cpu

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()


def read_step(lines, expected, may_fail=()):
    """{name: value or None} from one step's printed lines.

    Every expected name must be printed once as a number. A name in may_fail may instead fail as a
    measurement (ngspice's 'failed!' line), which gives None. Any other error fails."""
    found, failed, wanted = {}, set(), set(expected)
    for line in lines:
        failure = FAILED.match(line)
        if failure:
            if failure[1] not in may_fail:
                raise SimulationError(f"the measurement {failure[1]} failed: {line.strip()}")
            failed.add(failure[1])
            continue
        note = MEASURE_NOTE.match(line)
        if note:
            if note[1] not in may_fail:
                raise SimulationError(f"ngspice: {line.strip()}")
            continue
        if ERROR.match(line):
            raise SimulationError(f"ngspice: {line.strip()}")
        match = RESULT.match(line)
        if not match or match[1] not in wanted:
            continue
        name = match[1]
        value = number(name, match[2])
        if name in found or name in failed:
            raise SimulationError(f"ngspice gave {name} twice in one step")
        found[name] = value
    for name in failed:
        if name in found:
            raise SimulationError(f"ngspice gave {name} and also failed it in one step")
        found[name] = None
    return complete(found, expected)
