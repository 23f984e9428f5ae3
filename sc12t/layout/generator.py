# gdstk cell generators

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


class GeneratorError(RuntimeError):
    pass


def load(name, root=ROOT):
    """The build(template) function of the cell's own gdstk generator, cells/NAME.py."""
    source = root / "cells" / f"{name}.py"
    if not source.exists():
        raise GeneratorError(f"{source}: no such file, and {name} has no other layout route")
    spec = importlib.util.spec_from_file_location(f"sc12t_cell_{name}", source)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except (SyntaxError, ImportError) as error:
        raise GeneratorError(f"{source}: cannot be loaded ({error})") from None
    if not hasattr(module, "build"):
        raise GeneratorError(f"{source}: no build(template) function")
    return module.build
