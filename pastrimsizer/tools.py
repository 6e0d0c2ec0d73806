import os
import pathlib
import shutil

NEEDED = {
    "ngspice": "ngspice 45 runs the benches",
    "magic": "Magic 8.3 draws the layout",
}


class SetupError(RuntimeError):
    """The machine lacks a tool or the kit that a command needs."""


def require(tool):
    if tool not in NEEDED:
        raise ValueError(f"{tool!r} is not a tool of pastrimsizer")
    if shutil.which(tool) is None:
        raise SetupError(f"{tool} is not on PATH ({NEEDED[tool]})")
    return tool


def sky130a(*parts):
    """A path inside the sky130A kit under $PDK_ROOT, which must exist."""
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root.joinpath("sky130A", *parts)
    if not (root / "sky130A" / "libs.tech").is_dir():
        raise SetupError(f"PDK_ROOT={root} holds no sky130A (no {root / 'sky130A' / 'libs.tech'})")
    if not path.exists():
        raise SetupError(f"the sky130A kit in PDK_ROOT={root} lacks {path}")
    return path
