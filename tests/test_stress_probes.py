import re
from pathlib import Path

from cases import stage_cases

DECK = Path(__file__).resolve().parents[1] / "benches" / "stress.sp"


def test_stress_bench_probes_every_device():
    assert stage_cases.unprobed(DECK.read_text()) == []


def test_a_device_without_its_probe_is_found():
    deck = re.sub(r"^let lvgateclamp175_[dgs] = .*\n", "", DECK.read_text(), flags=re.MULTILINE)
    assert stage_cases.unprobed(deck) == [("lv", "xdut.gate175", "xdut.xoff175.off", "0")]


def test_a_probe_of_the_wrong_kind_is_found():
    deck = DECK.read_text().replace("hvclamp_", "lvclamp_")
    assert stage_cases.unprobed(deck) == [("hv", "xdut.cg", "xdut.xcascode.sense", "0")]


# The post script's --off-gates names the cells of a code's bits in order, and the deck writes their gates
def test_gates_file_holds_the_cells_of_the_post_options():
    deck = DECK.read_text()
    assert re.search(r"^wrdata \$gates rfin gate400 gate300 gate175$", deck, re.MULTILINE)
    for cell in ("400", "300", "175"):
        assert re.search(rf"^let gate{cell} = v\(xdut\.gate{cell}\)$", deck, re.MULTILINE)
    config = (DECK.parents[1] / "signoff" / "pa_stage.toml").read_text()
    assert "--off-gates 400,300,175" in config
    assert re.search(r"^Vena ENA 0 .*\nVenb ENB 0 .*\nVenc ENC 0 ", deck, re.MULTILINE)
