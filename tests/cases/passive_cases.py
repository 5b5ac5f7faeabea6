"""ngspice runs of a passive subcircuit with the kit's models, for the hand-calculation checks."""

import os
import re
import shutil
import subprocess
from pathlib import Path

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def kit_ngspice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / ".spiceinit").is_file():
        raise RuntimeError(f"no .spiceinit of the ihp-sg13g2 kit in {folder}")
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    return folder


def simulate(deck, folder, names):
    """Run deck in folder with the kit's .spiceinit and return the printed values of names."""
    kit = kit_ngspice()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                            text=True, timeout=120)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed:\n{result.stdout}\n{result.stderr}")
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", result.stdout, re.MULTILINE)
        if len(found) != 1:
            raise RuntimeError(f"ngspice printed {len(found)} values of {name}:\n{result.stdout}")
        values[name] = float(found[0])
    return values


def capacitance_deck(subcircuit, name, frequency=1e6):
    return f"""* cap_cmim bank against its hand calculation
.lib cornerCAP.lib cap_typ
{subcircuit}
X1 top 0 {name}
V1 top 0 dc 0 ac 1
.control
ac lin 1 {frequency:g} {frequency:g}
let capacitance = -imag(i(V1)) / (2 * pi * {frequency:g})
print capacitance
.endc
.end
"""


def resistance_deck(subcircuit, name, ports, taps, corner="res_typ"):
    """Drive top at 1 V with bottom and the bulk grounded; print the resistance and each tap."""
    nets = {"top": "top", "bottom": "0", "b": "0"}
    nets.update({tap: tap for tap in taps})
    instance = " ".join(nets[port] for port in ports)
    prints = "\n".join(f"let tap_{tap} = v({tap})\nprint tap_{tap}" for tap in taps)
    return f"""* rppd divider against its hand calculation
.lib cornerRES.lib {corner}
{subcircuit}
X1 {instance} {name}
V1 top 0 dc 1
.control
op
let resistance = -1 / i(V1)
print resistance
{prints}
.endc
.end
"""


def subcircuit_ports(subcircuit):
    first = subcircuit.splitlines()[0].split()
    return first[2:]
