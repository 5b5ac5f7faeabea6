"""Takes the wiring of chosen nets of the extracted stage back to the schematic.

Magic writes each net as nodes NET or NET__... joined by wire resistors Rw.... For each chosen net we
remove the wire resistors between two of its nodes and name all its nodes after the net, so that the
net is one node as in the schematic while every other net keeps its extracted wiring. Running the
benches on such netlists one net at a time shows where the extracted stage loses its power.
"""

import argparse
import re
import sys
from pathlib import Path

WIRE_RESISTOR = re.compile(r"Rw\d+")
STAGE = re.compile(r"^\.subckt\s+pa_stage\s", re.MULTILINE | re.IGNORECASE)


class SplitError(ValueError):
    pass


def net_of(node, nets):
    """The net of nets that the node belongs to, or None."""
    for net in nets:
        if node == net or node.startswith(net + "__"):
            return net
    return None


def cards(text):
    """The netlist's lines with each continuation line joined to the line it continues."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] = f"{joined[-1]} {line[1:].strip()}"
        else:
            joined.append(line)
    return joined


def node_places(words):
    """Places of the node words of an element card, its name and parameters left out.

    The last word of a subcircuit instance names the subcircuit, so it is no node either.
    """
    places = [index for index, word in enumerate(words) if index > 0 and "=" not in word]
    if words[0][0] in "Xx" and places:
        places.pop()
    return places


def merge_nets(text, nets, removed=None):
    """The netlist with each of nets made one node; removed, if given, receives the count of resistors by net."""
    nets = list(dict.fromkeys(nets))
    if not nets:
        raise SplitError("no net to merge")
    if not STAGE.search(text):
        raise SplitError("the netlist has no line '.subckt pa_stage'")
    for net in nets:
        if not re.fullmatch(r"\w+", net) or "__" in net:
            raise SplitError(f"'{net}' is no net name of the extraction")

    counts = dict.fromkeys(nets, 0)
    seen = set()
    lines = []
    for line in cards(text):
        words = line.split()
        if not words or words[0][0] in "*.":
            lines.append(line)
            continue
        places = node_places(words)
        owners = {index: net_of(words[index], nets) for index in places}
        seen.update(net for net in owners.values() if net)

        # wire resistor inside one net
        if WIRE_RESISTOR.fullmatch(words[0]) and len(words) >= 4 and owners.get(1) and owners.get(1) == owners.get(2):
            counts[owners[1]] += 1
            continue

        if any(owners.values()):
            words = [owners.get(index) or word for index, word in enumerate(words)]
            line = " ".join(words)
        lines.append(line)

    missing = [net for net in nets if net not in seen]
    if missing:
        raise SplitError(f"the netlist has no node of net {', '.join(missing)}")
    if removed is not None:
        removed.update(counts)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="extracted netlist holding .subckt pa_stage")
    parser.add_argument("out", type=Path)
    parser.add_argument("--net", action="append", required=True, help="a net to make one node, such as RFOUT")
    arguments = parser.parse_args()
    removed = {}
    try:
        text = merge_nets(arguments.netlist.read_text(), arguments.net, removed)
    except (OSError, SplitError) as error:
        sys.exit(f"wiring_split: {error}")
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    for net, count in removed.items():
        print(f"{net}: {count} wire resistors removed")
    print(f"total: {sum(removed.values())} wire resistors removed")


if __name__ == "__main__":
    main()
