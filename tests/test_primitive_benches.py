import re
import subprocess

import numpy
import pytest

from cases import passive_cases
from cases import sweep_cases as cases
from duiprimkit.cmim_bank import unit_capacitance_ff
from duiprimkit.nmos_array import nmos_array
from duiprimkit.tables import tomllib

sizes = cases.load("sizes")
benches = cases.load("benches")

LIMITS = cases.ROOT / "signoff" / "pa_stage.limits.toml"

# Magic's typical extraction values for the kit (its Magic extraction rules, style ngspice), in ohm
# per square and ohm per cut
METAL1_SHEET = 0.110
METAL_SHEET = 0.088
CONTACT = 17.0
VIA = 9.0


def generate(tmp_path, *arguments, sizes_path=cases.SIZES, limits=LIMITS):
    return benches.main(["--sizes", str(sizes_path), "--limits", str(limits), "--out", str(tmp_path / "decks"),
                         *arguments])


# Configuration

def test_committed_configuration_is_the_generated_one(tmp_path):
    assert generate(tmp_path, "--check", str(cases.CONFIGURATION)) == 0
    assert sorted(path.name for path in (tmp_path / "decks").iterdir()) == [f"{bench}.sp" for bench in
                                                                           sorted(benches.BENCHES)]


def test_stale_configuration_fails(tmp_path, capsys):
    stale = tmp_path / "primitives.toml"
    stale.write_text(cases.CONFIGURATION.read_text().replace("min = 0.95\n", "min = 0.94\n", 1))
    assert generate(tmp_path, "--check", str(stale)) == 1
    assert "is not the configuration of the sweep" in capsys.readouterr().err


def test_missing_configuration_fails(tmp_path):
    assert generate(tmp_path, "--check", str(tmp_path / "none.toml")) == 1


@pytest.mark.parametrize("text, message", [
    (None, "No such file"),
    ("[[corner]\nname = ", "Expected"),
    ('kind = "analog"\n', "has no [[corner]]"),
])
def test_unreadable_limits_fail(tmp_path, capsys, text, message):
    limits = tmp_path / "limits.toml"
    if text is not None:
        limits.write_text(text)
    assert generate(tmp_path, "--config", str(tmp_path / "out.toml"), limits=limits) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out.toml").exists()


def test_corners_are_the_locked_ones():
    configuration = tomllib.loads(cases.CONFIGURATION.read_text())
    locked = tomllib.loads(LIMITS.read_text())
    assert configuration["corner"] == locked["corner"]
    assert [corner["name"] for corner in configuration["corner"]] == ["tt", "slow", "fast"]


def test_every_cell_has_its_rows():
    configuration = tomllib.loads(cases.CONFIGURATION.read_text())
    entries = sizes.load(cases.SIZES)
    expected = {entry["name"]: 1 + len(entry.get("taps", {})) for entry in entries}
    counted = {}
    for spec in configuration["spec"]:
        counted[spec["cell"]] = counted.get(spec["cell"], 0) + 1
        assert spec["figure"].split(".")[0] in benches.BENCHES
    assert counted == expected


def test_only_a_widened_top_plate_makes_a_stretch_row():
    configuration = tomllib.loads(cases.CONFIGURATION.read_text())
    stretch = [spec["name"] for spec in configuration["spec"] if spec.get("stretch")]
    assert stretch == ["bank_least_unit_capacitance"]


# Decks

def deck_of(bench, *entries, tmp_path):
    path = cases.write(tmp_path / "sizes.toml", *entries)
    return benches.deck(bench, sizes.load(path))


def test_bare_devices_have_the_schematic_sizes():
    entries = sizes.load(cases.SIZES)
    decks = {bench: benches.deck(bench, entries) for bench in ("arrays", "pairs")}
    for entry in entries:
        if entry["kind"] in (sizes.BANK, sizes.DIVIDER):
            continue
        deck = decks["pairs" if entry["kind"] == sizes.PAIR else "arrays"]
        schematic = [line.split() for line in sizes.build(entry).subcircuit.splitlines() if line.startswith("X")]
        bare = [line.split() for line in deck.splitlines() if line.startswith(f"X{entry['name']}_bare")]
        assert [words[-4:] for words in bare] == [words[-4:] for words in schematic]


def test_array_bias_is_the_nominal_supply(tmp_path):
    deck = deck_of("arrays", cases.array(name="low", kind="sg13_lv_nmos"), cases.array(name="high", kind="sg13_hv_nmos",
                   l=0.45), tmp_path=tmp_path)
    assert "Xlow_drawn low_drawn gate_sg13_lv_nmos 0 0 low" in deck
    assert "Vlow_drawn low_drawn 0 1.2" in deck and "Vhigh_bare high_bare 0 3.3" in deck
    assert "Vgate_sg13_hv_nmos gate_sg13_hv_nmos 0 3.3" in deck


def test_divider_taps_are_counted_from_the_bottom(tmp_path):
    deck = deck_of("dividers", cases.divider(bodies=4, taps="{low = 0.25, high = 0.75}"), tmp_path=tmp_path)
    assert "Xdivider_drawn divider_drawn divider_low divider_high 0 0 divider" in deck
    assert "let divider_low_ratio_error = v(divider_low) / v(divider_drawn) - 1 / 4" in deck
    assert "let divider_high_ratio_error = v(divider_high) / v(divider_drawn) - 3 / 4" in deck
    bodies = [line.split() for line in deck.splitlines() if line.startswith("Xdivider_bare_")]
    assert [words[1:3] for words in bodies] == [["divider_bare", "divider_bare_3"], ["divider_bare_3", "divider_bare_2"],
                                                ["divider_bare_2", "divider_bare_1"], ["divider_bare_1", "0"]]


def test_bank_units_are_repeated(tmp_path):
    deck = deck_of("banks", cases.bank(columns=3, rows=2), tmp_path=tmp_path)
    assert sum(line.startswith("Xbank_bare_") for line in deck.splitlines()) == 6
    assert "ac lin 1 1meg 1meg" in deck


def test_bench_with_no_cell_is_refused(tmp_path, capsys):
    path = cases.write(tmp_path / "sizes.toml", cases.array())
    with pytest.raises(benches.sweep.Refused, match="bench pairs has no cell of kind cascode_pair"):
        benches.deck("pairs", sizes.load(path))
    assert generate(tmp_path, sizes_path=path) == 1
    assert "bench pairs has no cell" in capsys.readouterr().err


# Cross-checks of the sign-off figures at tt

def bench_figures(bench):
    """The figures that signoff sim prints for one bench at tt on the extracted sweep cells."""
    result = subprocess.run(["signoff", "sim", str(cases.CONFIGURATION), bench, "--corner", "tt"], cwd=cases.ROOT,
                            capture_output=True, text=True, timeout=600)
    found = re.search(rf"^{bench} tt: (.*)$", result.stdout, re.MULTILINE)
    assert result.returncode == 0 and found, result.stdout + result.stderr
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", found.group(1))}


@pytest.fixture(scope="module")
def extracted():
    result = subprocess.run(["signoff", "extract", str(cases.CONFIGURATION), "lv_widest_finger", "bank_narrow_row"],
                            cwd=cases.ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return cases.ROOT / "build" / "extracted"


def lumped_fraction(tmp_path, source, drain):
    deck = f"""* bare device against one with lumped wiring
.lib cornerMOSlv.lib mos_tt
Vgate gate 0 1.2
Vbare bare 0 1.2
Xbare bare gate 0 0 sg13_lv_nmos w=20u l=0.13u ng=1
Vwired wired 0 1.2
Rdrain wired drain {drain}
Rsource source 0 {source}
Xwired drain gate source 0 sg13_lv_nmos w=20u l=0.13u ng=1
.control
op
let fraction = i(Vwired) / i(Vbare)
print fraction
.endc
.end
"""
    return passive_cases.simulate(deck, tmp_path, ["fraction"])["fraction"]


def hand_line_resistance(array, line, length):
    """Cuts, finger line and strap from the line to the strap's pin, worked by hand."""
    geometry = array.geometry
    cuts = geometry["line_cuts"]
    width = geometry["line_width"]
    stack = 1 / (1 / METAL1_SHEET + 4 / METAL_SHEET)
    x, terminal, _ = geometry["lines"][line]
    strap = geometry["source_strap" if terminal == "s" else "drain_strap"]
    along_strap = abs(x - (strap[0] + strap[2]) / 2)
    return (CONTACT / cuts["contact"] + VIA / cuts["Via1"]
            # Via2 to Via4 carry the shares of Metal3 to Metal5, three, two and one quarter
            + VIA / cuts["Via2"] * (3 + 2 + 1) / 4
            + stack * length / width
            + METAL_SHEET / 4 * along_strap / (strap[3] - strap[1]))


def net_resistance(netlist, pin, node):
    """Resistance between a pin and one node of its net in an extracted netlist, by nodal analysis."""
    pieces = [line.split() for line in netlist.read_text().splitlines() if line.startswith("Rw")]
    pieces = [words for words in pieces if words[1].split("__")[0] == pin]
    nodes = sorted({name for words in pieces for name in words[1:3]} - {pin})
    index = {name: number for number, name in enumerate(nodes)}
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for _, first, second, value in pieces:
        for one, other in ((first, second), (second, first)):
            if one != pin:
                conductance[index[one], index[one]] += 1 / float(value)
                if other != pin:
                    conductance[index[one], index[other]] -= 1 / float(value)
    current = numpy.zeros(len(nodes))
    current[index[node]] = 1
    return numpy.linalg.solve(conductance, current)[index[node]]


def test_array_current_fraction_against_hand_resistance(tmp_path, extracted):
    """lv_widest_finger, one finger of 20 um, at 1.2 V on gate and drain."""
    figure = bench_figures("arrays")["lv_widest_finger_current_fraction"]
    array = nmos_array("sg13_lv_nmos", 20.0, 0.13, 1, current_ma=2.0)

    # The hand model puts the whole finger line in series. Current spread evenly along the finger
    # would see a third of it, which makes the hand loss lower still.
    source = hand_line_resistance(array, 0, 20.0)
    drain = hand_line_resistance(array, 1, 20.0)
    hand = lumped_fraction(tmp_path / "hand", source, drain)
    assert 0.75 < (1 - figure) / (1 - hand) < 1.35, (figure, hand, source, drain)

    # The extracted netlist reduced to one resistance a terminal gives the bench's figure again
    netlist = extracted / "lv_widest_finger.spice"
    device = next(line.split() for line in netlist.read_text().splitlines() if line.startswith("X0 "))
    reduced = lumped_fraction(tmp_path / "reduced", net_resistance(netlist, "S", device[3]),
                              net_resistance(netlist, "D", device[1]))
    assert abs((1 - figure) / (1 - reduced) - 1) < 0.01, (figure, reduced)


def test_bank_ratio_against_hand_value(extracted):
    """bank_narrow_row, six units of 1.2 x 8 um: kit units by hand and the plates' wiring from pex."""
    figure = bench_figures("banks")["bank_narrow_row_capacitance_ratio"]
    units = 6 * unit_capacitance_ff(1.2, 8.0)
    wiring = sum(float(words[3]) * 1e15 for words in
                 (line.split() for line in (extracted / "bank_narrow_row.spice").read_text().splitlines())
                 if words and words[0].startswith("Cw") and {words[1].split("__")[0], words[2].split("__")[0]}
                 == {"TOP", "BOTTOM"})
    assert wiring > 0
    hand = (units + wiring) / units
    assert abs((figure - 1) / (hand - 1) - 1) < 0.1, (figure, hand, wiring)


def test_taps_against_k_over_n():
    """divider_odd_string, five bodies of 2 x 20 um with taps at 1/5 and 3/5."""
    figures = bench_figures("dividers")
    for tap in ("low", "high"):
        assert abs(figures[f"divider_odd_string_{tap}_ratio_error"]) < 1e-4
