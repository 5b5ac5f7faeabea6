import math
import re
import sys
from pathlib import Path

import pytest

from cases import passive_cases

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
DECKS = ["power.sp", "power_mc.sp", "stress.sp", "ladder.sp", "stability.sp"]
SOURCE_DECKS = DECKS[:-1]
sys.path.insert(0, str(ROOT / "blocks" / "pa_stage"))
import networks  # noqa: E402
import study  # noqa: E402

# Lines that every deck must carry alike: the inductor model, the networks and the stage's supplies
SHARED = re.compile(r"^(\.subckt inductor|\.param reactance|L1 |R1 |R2 |\.ends inductor|Rsource |Xshunt_in |Xseries_in |"
                    r"Vdd |Vena |Venb |Venc |Xdut |Rtemp_p |Rtemp_n |Rproc |Xchoke |Cseries |Xshunt_out |Rload )")


def shared_lines(deck):
    return [line for line in (BENCHES / deck).read_text().splitlines() if SHARED.match(line)]


def test_decks_share_networks_and_stage():
    lines = {deck: shared_lines(deck) for deck in DECKS}
    assert len(lines["power.sp"]) == 21
    for deck in SOURCE_DECKS[1:]:
        assert lines[deck] == lines["power.sp"], deck


def test_stability_ports_replace_source_and_load():
    power = [line for line in shared_lines("power.sp") if not line.startswith(("Rsource ", "Rload "))]
    assert shared_lines("stability.sp") == power
    deck = (BENCHES / "stability.sp").read_text()
    assert re.search(r"^V1 port_in 0 dc 0 ac 1 portnum 1 z0 50$", deck, re.MULTILINE)
    assert re.search(r"^V2 port_out 0 dc 0 ac 0 portnum 2 z0 50$", deck, re.MULTILINE)


def test_ladder_reads_only_the_load_and_the_supplies():
    control = (BENCHES / "ladder.sp").read_text().split(".control", 1)[1]
    probes = set(re.findall(r"\b([vi])\(([^)]*)\)", control))
    assert probes == {("v", "port_out"), ("v", "VDD"), ("i", "Vdd"), ("i", "Vena"), ("i", "Venb"), ("i", "Venc")}


def test_stage_instance_has_the_schematic_pins():
    schematic = (ROOT / "blocks" / "pa_stage" / "pa_stage.spice").read_text()
    pins = re.search(r"^\.subckt pa_stage (.*)$", schematic, re.MULTILINE).group(1).split()
    assert len(pins) == 10
    for deck in DECKS:
        [instance] = [line for line in shared_lines(deck) if line.startswith("Xdut ")]
        assert len(instance.split()) == len(pins) + 2


def test_power_mc_is_power_for_code_111_alone():
    power = (BENCHES / "power.sp").read_text().splitlines()
    start = power.index("alterparam ena=0")
    end = power.index("wrdata power_001.txt vout pin_dbm idd vsupply")
    assert (BENCHES / "power_mc.sp").read_text().splitlines()[1:] == power[1:start] + power[end + 1:]


def test_no_multiplier_on_our_subcircuits():
    for path in [*(BENCHES / deck for deck in DECKS), ROOT / "blocks" / "pa_stage" / "pa_stage.spice"]:
        assert not re.search(r"\bm\s*=", path.read_text(), re.IGNORECASE), path


# Inductor model against its definition, by hand and in ngspice

def dc_resistance(inductance):
    reactance = 2 * math.pi * 2.4e9 * inductance
    series, shunt = reactance / 30, reactance * 901 / 60
    return series * shunt / (series + shunt)


def test_inductor_quality_is_ten_with_a_third_of_its_loss_at_dc():
    impedance = networks.inductor(4e-9)
    assert impedance.imag / impedance.real == pytest.approx(10, rel=1e-9)
    assert dc_resistance(4e-9) == pytest.approx(impedance.real / 3, rel=0.01)


def test_inductor_model_in_ngspice(tmp_path):
    model = "\n".join(line for line in shared_lines("power.sp")[:6])
    deck = f"""* bench inductor
{model}
V1 a 0 dc 0 ac 1
X1 a 0 inductor l=4n
.control
ac lin 1 2.4e9 2.4e9
let quality = imag(-1 / i(V1)) / real(-1 / i(V1))
print quality
op
let resistance = -1 / i(V1)
.endc
.end
"""
    deck = deck.replace("V1 a 0 dc 0 ac 1", "V1 a 0 dc 1 ac 1").replace("let resistance = -1 / i(V1)\n",
                                                                       "let resistance = -1 / i(V1)\nprint resistance\n")
    values = passive_cases.simulate(deck, tmp_path, ["quality", "resistance"])
    assert values["quality"] == pytest.approx(10, rel=1e-6)
    assert values["resistance"] == pytest.approx(dc_resistance(4e-9), rel=1e-6)


# Network design

def test_output_network_gives_the_load_line():
    choke, series, shunt = networks.output_network(20.0, 8.7e-3 + 15.4e-3j)
    load = 1 / (1j * networks.OMEGA * series) + networks.inductor(shunt) * 50 / (networks.inductor(shunt) + 50)
    assert load == pytest.approx(20.0, abs=1e-6)
    assert -(1 / networks.inductor(choke)).imag == pytest.approx(15.4e-3, rel=1e-6)


def test_input_network_matches_fifty_ohm():
    impedance = 26.6 - 33.2j
    shunt, series = networks.input_network(impedance)
    port = 1 / (1 / networks.inductor(shunt) + 1 / (networks.inductor(series) + impedance))
    assert port == pytest.approx(50.0, abs=1e-6)


@pytest.mark.parametrize("resistance", [50.0, 60.0, -1.0])
def test_input_network_refuses_what_it_cannot_match(resistance):
    with pytest.raises(RuntimeError):
        networks.input_network(complex(resistance, -30.0))


# The layout's design current and widths, where the configuration repeats them

def configuration():
    try:
        import tomllib
    except ImportError:
        import tomli as tomllib
    return tomllib.loads((ROOT / "signoff" / "pa_stage.toml").read_text())


def test_configuration_holds_the_layout_design_current():
    import power_cells
    rows = {row["figure"]: row for row in configuration()["spec"]}
    for figure in ("power.idd_max_ma_per_um", "ladder.idd_max_ma_per_um"):
        assert rows[figure]["max"] == power_cells.CURRENT_DENSITY_MA_PER_UM, figure


# ENA, ENB and ENC enable the cells of 400, 300 and 175 um in the stage's schematic
def test_configuration_holds_the_cells_lv_widths():
    import power_cells
    widths = [power_cells.cell_sizes(name, 1.0, 1.0)[0][0] for name in ("pa_cell_400", "pa_cell_300", "pa_cell_175")]
    posts = {bench["name"]: bench["post"] for bench in configuration()["bench"]}
    assert re.search(r"--widths (\S+)", posts["ladder"]).group(1) == ",".join(f"{width:g}" for width in widths)
    codes = dict(re.findall(r"--code (\d{3}):(\S+)", posts["power"]))
    assert {code: float(width) for code, width in codes.items()} == {"111": sum(widths), "001": widths[2]}


# Maximum gain of the network study by hand

@pytest.mark.parametrize("s, gain_db, kind", [
    ({"1_1": 0, "1_2": 0.1, "2_1": 2, "2_2": 0}, 10 * math.log10(4), "MAG"),
    ({"1_1": 0.5, "1_2": 0.1, "2_1": 3, "2_2": 0.5}, 10 * math.log10(30), "MSG"),
    ({"1_1": 0, "1_2": 0.5, "2_1": 2, "2_2": 0}, 10 * math.log10(4), "MSG"),
])
def test_maximum_gain(s, gain_db, kind):
    assert study.maximum_gain({key: complex(value) for key, value in s.items()}) == (pytest.approx(gain_db, abs=1e-9), kind)
