# ==============================================================================
# kaitune/records/__init__.py   Sizing records read by every generator
# ==============================================================================

import tomllib
from pathlib import Path

FOLDER = Path(__file__).resolve().parent


def path(cell):
    return FOLDER / f"{cell}.toml"


def load(cell):
    with open(path(cell), "rb") as file:
        return tomllib.load(file)
