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
