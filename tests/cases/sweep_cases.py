"""Sizes files for the sweep generator tests, and the generator and draw scripts as modules."""

import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PRIMITIVES = ROOT / "blocks" / "primitives"
SIZES = ROOT / "tests" / "cases" / "primitive_sizes.toml"
CONFIGURATION = ROOT / "signoff" / "primitives.toml"


def load(name):
    if str(PRIMITIVES) not in sys.path:
        sys.path.insert(0, str(PRIMITIVES))
    spec = importlib.util.spec_from_file_location(name, PRIMITIVES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def array(name="array", kind="sg13_lv_nmos", w=2.0, l=0.13, ng=2, current_ma=0.1):
    return (f'[[cell]]\nname = "{name}"\nkind = "{kind}"\nw = {w}\nl = {l}\nng = {ng}\n'
            f"current_ma = {current_ma}\n")


def pair(name="pair", lv=(2.0, 0.13, 2), hv=(5.0, 0.45, 2), current_ma=0.1):
    return (f'[[cell]]\nname = "{name}"\nkind = "cascode_pair"\n'
            f"lv = {{w = {lv[0]}, l = {lv[1]}, ng = {lv[2]}}}\nhv = {{w = {hv[0]}, l = {hv[1]}, ng = {hv[2]}}}\n"
            f"current_ma = {current_ma}\n")


def write(path, *entries):
    path.write_text("\n".join(entries))
    return path


def bank(name="bank", w=5.0, l=5.0, columns=2, rows=1):
    return f'[[cell]]\nname = "{name}"\nkind = "cmim_bank"\nw = {w}\nl = {l}\ncolumns = {columns}\nrows = {rows}\n'


def divider(name="divider", w=1.0, l=2.0, bodies=4, taps="{tap = 0.25}"):
    return f'[[cell]]\nname = "{name}"\nkind = "rppd_divider"\nw = {w}\nl = {l}\nbodies = {bodies}\ntaps = {taps}\n'
