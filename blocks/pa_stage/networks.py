"""Designs the bench's matching networks for code 111 at tt from AC runs of the stage with its extracted power cells.

The output network presents the load line to the drain through a series capacitor and a shunt inductor
at the 50 ohm port, and the drain choke cancels the stage's output susceptance. The input network is a
shunt inductor at the port and a series inductor to RFIN that match the stage's input impedance to
50 ohm. Every inductor is the benches' Q = 10 model, so its loss is part of the design. The two halves
depend on each other through the stage, so they are designed in turn until both settle.
The networks only match, and the stage's own network keeps it stable (Design review of the plan,
finding V7).
"""

import argparse
import math
import re
import tempfile
from pathlib import Path

import numpy

import study

OMEGA = 2 * math.pi * 2.4e9

# The stage with all three cells on, and the benches' own inductor model
HEADER = """* matching network design, code 111 at tt
.param ena=1 enb=1 enc=1
{inductor}
{stage}
"""

# Output admittance with the input network and the 50 ohm source in place
OUTPUT = """Rsource 0 port_in 50
Xshunt_in port_in 0 inductor l={shunt_in}
Xseries_in port_in RFIN inductor l={series_in}
Vout RFOUT 0 dc {{vdd}} ac 1
.control
ac lin 1 2.4e9 2.4e9
let admittance = -i(Vout)
print admittance
.endc
.end
"""

# The choke and the output network, in place while the input impedance is taken
OUTPUT_NETWORK = """Xchoke VDD RFOUT inductor l={choke}
Cseries RFOUT port_out {series_out}
Xshunt_out port_out 0 inductor l={shunt_out}
Rload port_out 0 50"""


def inductor(inductance):
    """Impedance at 2.4 GHz of the benches' inductor: L with X/30 in series, shunted by 901 X/60."""
    reactance = OMEGA * inductance
    series = reactance / 30 + 1j * reactance
    shunt = reactance * 901 / 60
    return series * shunt / (series + shunt)


def solve(residual, start):
    """Two real unknowns of one complex equation, by Newton's method with numerical derivatives."""
    x = numpy.array(start, dtype=float)
    for _ in range(100):
        value = residual(x)
        jacobian = numpy.zeros((2, 2))
        for k in range(2):
            step = numpy.zeros(2)
            step[k] = x[k] * 1e-6
            change = (residual(x + step) - value) / step[k]
            jacobian[:, k] = [change.real, change.imag]
        move = numpy.linalg.solve(jacobian, [-value.real, -value.imag])
        x = x + move
        if numpy.all(numpy.abs(move) < 1e-10 * numpy.abs(x)):
            return x
    raise RuntimeError(f"no solution near {start}")


def choke_for(susceptance):
    """Inductance whose susceptance cancels the stage's output susceptance, by bisection."""
    low, high = 0.1e-9, 50e-9
    for _ in range(200):
        middle = (low + high) / 2
        if -(1 / inductor(middle)).imag > susceptance:
            low = middle
        else:
            high = middle
    return middle


def output_network(load_ohm, admittance):
    choke = choke_for(admittance.imag)
    quality = math.sqrt(50 / load_ohm - 1)
    start = [1 / (OMEGA * quality * load_ohm), 50 / quality / OMEGA]
    series, shunt = solve(lambda x: 1 / (1j * OMEGA * x[0]) + inductor(x[1]) * 50 / (inductor(x[1]) + 50) - load_ohm,
                          start)
    return choke, series, shunt


def input_network(impedance):
    resistance, reactance = impedance.real, impedance.imag
    if not 0 < resistance < 50:
        raise RuntimeError(f"the input resistance {resistance:.2f} ohm cannot be matched by a shunt inductor at the port")
    parallel = -math.sqrt(50 * resistance - resistance ** 2)
    start = [(resistance ** 2 + parallel ** 2) / -parallel / OMEGA, (parallel - reactance) / OMEGA]
    return solve(lambda x: 1 / inductor(x[0]) + 1 / (inductor(x[1]) + impedance) - 1 / 50, start)


def simulate(deck, folder):
    output = study.simulate(deck, "tt", folder)
    found = re.findall(rf"^\w+ = ({study.NUMBER}),({study.NUMBER})\s*$", output, re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError(f"ngspice printed {len(found)} complex values, not one, in {folder}")
    return complex(float(found[0][0]), float(found[0][1]))


def design(load_ohm, rounds):
    inductor, stage = study.bench_parts(study.STAGE_LINES)
    header = HEADER.format(inductor=inductor, stage=stage)
    values = {"shunt_in": 2e-9, "series_in": 3e-9}
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        for round_number in range(1, rounds + 1):
            admittance = simulate(header + OUTPUT.format(**values), folder)
            values["choke"], values["series_out"], values["shunt_out"] = output_network(load_ohm, admittance)
            output = OUTPUT_NETWORK.format(**values)
            impedance = simulate(study.INPUT_DECK.format(inductor=inductor, stage=f"{stage}\n{output}"), folder)
            values["shunt_in"], values["series_in"] = input_network(impedance)
            print(f"round {round_number}: output admittance {admittance.real * 1e3:.3f} "
                  f"{admittance.imag * 1e3:+.3f}j mS, input impedance {impedance.real:.2f} {impedance.imag:+.2f}j ohm")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--load-ohm", type=float, default=20.0, help="load line at the drain")
    parser.add_argument("--rounds", type=int, default=4)
    parser.add_argument("--cells", choices=["schematic", "extracted", "stage"], default="extracted",
                        help="the power cells' netlists from signoff extract (the hybrid), their schematics, or the "
                             "whole extracted stage")
    arguments = parser.parse_args()
    study.CELL_NETLISTS = study.cell_netlists(arguments.cells)
    values = design(arguments.load_ohm, arguments.rounds)
    print(f"input: shunt {values['shunt_in'] * 1e9:.2f} nH, series {values['series_in'] * 1e9:.2f} nH")
    print(f"output: choke {values['choke'] * 1e9:.2f} nH, series {values['series_out'] * 1e12:.2f} pF, "
          f"shunt {values['shunt_out'] * 1e9:.2f} nH")


if __name__ == "__main__":
    main()
