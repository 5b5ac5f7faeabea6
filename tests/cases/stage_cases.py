"""Flattening of the stage's schematic, for the test that the stress bench probes every device."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCHEMATICS = [ROOT / "blocks" / "pa_stage" / f"{name}.spice" for name in
              ("pa_cell_400", "pa_cell_300", "pa_cell_175", "pa_stage")]
KINDS = {"sg13_lv_nmos": "lv", "sg13_hv_nmos": "hv"}


def subcircuits(texts):
    """{name: (ports, [(instance, nets, model)])} of every subcircuit in the texts."""
    found = {}
    current = None
    for text in texts:
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = words[1]
                found[current] = ([word for word in words[2:] if "=" not in word], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current and words[0][0].upper() == "X":
                nets = [word for word in words[1:] if "=" not in word]
                found[current][1].append((words[0], nets[:-1], nets[-1]))
    return found


def devices(texts, top, nets):
    """(kind, drain, gate, source) of every MOS device under top, with net names as ngspice prints them."""
    table = subcircuits(texts)

    def walk(name, path, mapping):
        ports, instances = table[name]
        for instance, connections, model in instances:
            named = [mapping.get(net, f"{path}.{net}".lower()) for net in connections]
            if model in KINDS:
                yield KINDS[model], named[0], named[1], named[2]
            elif model in table:
                inner = f"{path}.{instance}".lower()
                yield from walk(model, inner, dict(zip(table[model][0], named)))

    ports = table[top][0]
    yield from walk(top, "xdut", dict(zip(ports, nets)))


def probes(deck):
    """{prefix: (drain, gate, source)} of the stress deck's let lines."""
    found = {}
    for prefix, terminal, value in re.findall(r"^let (\w+)_([dgs]) = (\S+)$", deck, re.MULTILINE):
        net = "0" if value == "ground" else re.fullmatch(r"v\((.+)\)", value).group(1).lower()
        found.setdefault(prefix, {})[terminal] = net
    return {prefix: (terminals["d"], terminals["g"], terminals["s"]) for prefix, terminals in found.items()}


def unprobed(deck):
    """Devices of the stage that no probe of the deck covers, with the kind of device it names."""
    instance = re.search(r"^Xdut (.*) pa_stage$", deck, re.MULTILINE).group(1).split()
    nets = ["0" if net == "0" else net.lower() for net in instance]
    covered = {(prefix[:2], *triple) for prefix, triple in probes(deck).items()}
    texts = [path.read_text() for path in SCHEMATICS]
    return sorted({device for device in devices(texts, "pa_stage", nets) if device not in covered})
