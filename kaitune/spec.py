# ==============================================================================
# kaitune/spec.py            Specification corners and rows
# ==============================================================================

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pll.limits.toml"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def load(path=LIMITS):
    with open(path, "rb") as file:
        return tomllib.load(file)


def corners(path=LIMITS):
    table = {}
    for row in load(path)["corner"]:
        table[row["name"]] = Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"]),
                                    row.get("res", "typ"), row.get("cap", "typ"))
    return table


def corner(name, path=LIMITS):
    table = corners(path)
    if name not in table:
        raise KeyError(f"corner {name!r} is not in {path.name}; known: {', '.join(table)}")
    return table[name]


def row(name, path=LIMITS):
    for spec in load(path)["spec"]:
        if spec["name"] == name:
            return spec
    raise KeyError(f"row {name!r} is not in {path.name}")
