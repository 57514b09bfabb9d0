import os
from pathlib import Path

from .rules import RuleError, check_kit


class KitError(RuleError):
    pass


def root(name):
    check_kit(name)
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set; it must hold the ihp-sg13g2 kit")
    path = Path(base) / name
    if not path.is_dir():
        raise KitError(f"{path}: kit folder not found")
    return path


def file(name, relative):
    path = root(name) / relative
    if not path.is_file():
        raise KitError(f"{path}: kit file not found")
    return path


def layer_properties(name):
    return file(name, "libs.tech/klayout/tech/sg13g2.lyp")
