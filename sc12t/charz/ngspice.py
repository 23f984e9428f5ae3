# ngspice runs and their measurements

import math
import os
import re
import subprocess
import time
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESULT = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
ERROR = re.compile(r"^\s*(?:Error|.*\bfailed!)", re.I)


class SimulationError(RuntimeError):
    pass


def spiceinit(folder):
    """Write the kit's ngspice settings, on one thread, into a run folder."""
    root = os.environ.get("PDK_ROOT")
    source = Path(root or "") / "sky130A" / "libs.tech" / "combined" / "spinit"
    if not root or not source.is_file():
        raise SimulationError(f"the kit's spinit is missing: {source}")
    lines = [line for line in source.read_text().splitlines() if not line.strip().startswith("set num_threads")]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines + ["set num_threads=1"]) + "\n")


def read_measurements(text, expected):
    """{name: value} for each expected name, from ngspice's printed results."""
    errors = [line.strip() for line in text.splitlines() if ERROR.match(line)]
    if errors:
        raise SimulationError(f"ngspice reported {len(errors)} errors, first: {errors[0]}")
    found = {}
    wanted = set(expected)
    for line in text.splitlines():
        match = RESULT.match(line)
        if not match or match[1] not in wanted:
            continue
        name, word = match[1], match[2]
        value = number(name, word)
        if name in found and found[name] != value:
            raise SimulationError(f"ngspice gave {name} twice, as {found[name]:g} and {value:g}")
        found[name] = value
    return complete(found, expected)


def number(name, word):
    """A measurement's value, which must be a finite number."""
    if not re.fullmatch(NUMBER, word):
        raise SimulationError(f"ngspice gave {name} as {word!r}, which is no number")
    value = float(word)
    if not math.isfinite(value):
        raise SimulationError(f"ngspice gave {name} as {word}")
    return value


def complete(found, expected):
    """The measurements, once every expected name is among them."""
    missing = [name for name in expected if name not in found]
    if missing:
        raise SimulationError(f"ngspice gave no value for {len(missing)} of {len(expected)} measurements, first {missing[0]}")
    return found


def run(deck_text, folder, stem, expected):
    """Run one deck in batch mode in its folder; return (measurements, wall seconds, CPU seconds)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck, log = folder / f"{stem}.sp", folder / f"{stem}.log"
    deck.write_text(deck_text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    began = time.monotonic()
    try:
        with open(log, "w") as output:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                       stdout=output, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    _, status, usage = os.wait4(process.pid, 0)
    wall, cpu = time.monotonic() - began, usage.ru_utime + usage.ru_stime
    code = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    if code != 0:
        raise SimulationError(f"ngspice exited with {code} on {deck}; see {log}")
    try:
        return read_measurements(text, expected), wall, cpu
    except SimulationError as error:
        raise SimulationError(f"{error} (see {log})") from None
