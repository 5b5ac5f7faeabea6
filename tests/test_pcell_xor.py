import pytest

from cases import xor_cases as cases
from duiprimkit import pcell_xor, rules
from duiprimkit.pcell_xor import Comparison, Row, XorError, compare, rank

LEAST_LV = {"device": "sg13_lv_nmos", "w": 0.30, "l": 0.13, "ng": 1}


def pair(tmp_path, ours, kit, texts=()):
    return (cases.write(tmp_path / "ours.gds", ours, texts), cases.write(tmp_path / "kit.gds", kit))


def row(areas, channel=0.0):
    return Row(dict(LEAST_LV), Comparison(areas, channel, 0.039, {"ours": set(), "kit": set()}))


# Areas

def test_identical_layouts_give_zero(tmp_path):
    result = compare(*pair(tmp_path, cases.transistor(), cases.transistor()))
    assert set(result.areas) == {rules.ACTIV, rules.GATPOLY, rules.CONT, rules.METAL1}
    assert all(area == 0 for area in result.areas.values())
    assert result.channel == 0
    assert result.channel_area == pytest.approx(2 * cases.LENGTH * cases.FINGER)


# A gate moved by 10 nm leaves a 0.01 um sliver of channel on each side, each as long as the finger
# is wide: 2 x 0.01 um x 1.0 um = 0.02 um2 per moved gate. Its GatPoly runs 0.18 um past Activ at
# both ends, so the GatPoly slivers are 2 x 0.01 um x 1.36 um = 0.0272 um2 per moved gate.
@pytest.mark.parametrize("moved, channel, gate_poly", [((1,), 0.02, 0.0272), ((0, 1), 0.04, 0.0544)])
def test_moved_gate_channel_area(tmp_path, moved, channel, gate_poly):
    result = compare(*pair(tmp_path, cases.transistor(), cases.transistor(moved=moved)))
    assert result.channel == pytest.approx(channel, abs=1e-9)
    assert result.areas[rules.GATPOLY] == pytest.approx(gate_poly, abs=1e-9)
    assert result.areas[rules.ACTIV] == 0


def test_layers_only_in_one_file_are_compared(tmp_path):
    extra = {rules.METAL2: [(0.0, 0.0, 1.0, 0.5)], (51, 0): [(0.34, -0.18, 0.47, 1.18)]}
    result = compare(*pair(tmp_path, cases.transistor(extra={rules.METAL2: extra[rules.METAL2]}),
                           cases.transistor(extra={(51, 0): extra[(51, 0)]})))
    assert result.areas[rules.METAL2] == pytest.approx(0.5, abs=1e-9)
    assert result.areas[(51, 0)] == pytest.approx(0.13 * 1.36, abs=1e-9)
    assert result.channel == 0


def test_texts_carry_no_area(tmp_path):
    result = compare(*pair(tmp_path, cases.transistor(), cases.transistor(), texts=[((63, 0), "nmos", 0.4, 0.5)]))
    assert result.areas[(63, 0)] == 0
    assert result.labelled["ours"] == {(63, 0)}


# Ranking

@pytest.mark.parametrize("metal1, metal2", [(0.2, 0.1), (0.1, 0.2)])
def test_greatest_difference_ranked_first(tmp_path, metal1, metal2):
    extra = {rules.METAL1: [(2.0, 0.0, 3.0, metal1)], rules.METAL2: [(2.0, 0.0, 3.0, metal2)]}
    result = compare(*pair(tmp_path, cases.transistor(extra=extra), cases.transistor()))
    order = rank(result.areas)
    assert order[0] == (rules.METAL1 if metal1 > metal2 else rules.METAL2)
    assert order[1] == (rules.METAL2 if metal1 > metal2 else rules.METAL1)


@pytest.mark.parametrize("areas", [{(30, 0): 1.0, (10, 0): 1.0, (8, 2): 1.0, (8, 0): 0.5},
                                   {(8, 0): 0.5, (8, 2): 1.0, (10, 0): 1.0, (30, 0): 1.0}])
def test_equal_areas_ranked_by_layer_then_datatype(areas):
    assert rank(areas) == [(8, 2), (10, 0), (30, 0), (8, 0)]


# Inputs that stop the comparison

@pytest.mark.parametrize("role", ["ours", "kit"])
@pytest.mark.parametrize("layer, name", [(rules.GATPOLY, "GatPoly"), (rules.ACTIV, "Activ")])
def test_missing_channel_layer_fails(tmp_path, role, layer, name):
    layouts = {"ours": cases.transistor(), "kit": cases.transistor()}
    layouts[role] = cases.transistor(drop=(layer,))
    with pytest.raises(XorError, match=rf"{role}\.gds has no {name} \({layer[0]}/{layer[1]}\)"):
        compare(*pair(tmp_path, layouts["ours"], layouts["kit"]))


def test_missing_file_fails(tmp_path):
    ours = cases.write(tmp_path / "ours.gds", cases.transistor())
    with pytest.raises(XorError, match="no such file"):
        compare(ours, tmp_path / "kit.gds")


def test_unreadable_file_fails(tmp_path):
    ours = cases.write(tmp_path / "ours.gds", cases.transistor())
    garbage = tmp_path / "kit.gds"
    garbage.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(XorError, match="cannot read"):
        compare(ours, garbage)


def test_activ_away_from_origin_fails(tmp_path):
    with pytest.raises(XorError, match=r"starts at \(0\.5, 0\) um, not at the origin"):
        compare(*pair(tmp_path, cases.transistor(), cases.transistor(origin=(0.5, 0.0))))


# Report

def test_difference_without_reason_fails():
    rows = [row({rules.ACTIV: 0.0, rules.METAL1: 0.1, rules.METAL2: 0.2})]
    with pytest.raises(XorError, match=r"no reason .* Metal1 \(8/0\)"):
        pcell_xor.report(rows, "command", reasons={"Metal2": "ours only"})


def test_unnamed_layer_without_reason_fails():
    with pytest.raises(XorError, match=r"99/0 \(99/0\)"):
        pcell_xor.tables([row({(99, 0): 0.1})])


def test_tables_list_differing_layers_greatest_first():
    sizes, layers = pcell_xor.tables([row({rules.ACTIV: 0.0, rules.METAL1: 0.1, rules.METAL2: 0.2})],
                                     reasons={"Metal1": "wider lines", "Metal2": "ours only"})
    assert sizes[0] == "| device | w (um) | l (um) | ng | finger (um) | channel | Metal2 | Metal1 |"
    assert sizes[2] == "| sg13_lv_nmos | 0.3 | 0.13 | 1 | 0.3 | 0 | 0.2 | 0.1 |"
    assert [line.split(" | ")[0] for line in layers[2:]] == ["| Metal2", "| Metal1"]


def test_small_area_never_prints_as_zero():
    assert pcell_xor.format_area(0.000025) == "0.000025"
    assert pcell_xor.format_area(0.0) == "0"


def test_check_fails_on_channel_difference(tmp_path, monkeypatch, capsys):
    rows = [row({rules.ACTIV: 0.0}, channel=0.02)]
    report = tmp_path / "report.md"
    report.write_text(pcell_xor.report(rows, "command"))
    monkeypatch.setattr(pcell_xor, "run", lambda sizes, out: rows)
    assert pcell_xor.main(["--sizes", "blocks/primitives/pcell_xor.toml", "--out", str(tmp_path),
                           "--check", str(report)]) == 1
    assert "lv_w0p3_l0p13_ng1: channel XOR area 0.02 um2" in capsys.readouterr().err


def test_check_fails_without_table(tmp_path, monkeypatch, capsys):
    report = tmp_path / "report.md"
    report.write_text("no table here\n")
    monkeypatch.setattr(pcell_xor, "run", lambda sizes, out: [row({rules.ACTIV: 0.0})])
    assert pcell_xor.main(["--sizes", "blocks/primitives/pcell_xor.toml", "--out", str(tmp_path),
                           "--check", str(report)]) == 1
    assert "holds no table" in capsys.readouterr().err


# Size list

@pytest.mark.parametrize("text, message", [
    ('[[size]]\ndevice = "nokit"\nw = 1.0\nl = 0.13\nng = 1\n', "unknown device 'nokit'"),
    ('[[size]]\ndevice = "sg13_lv_nmos"\nw = 1.0\nl = 0.13\n', "missing ng"),
    ('[[size]]\ndevice = "sg13_lv_nmos"\nw = 1.0\nl = 0.13\nng = 1.5\n', "ng must be a whole number"),
    ('[[size]]\ndevice = "sg13_lv_nmos"\nw = 1.0\nl = 0.13\nng = 1\nm = 2\n', "unknown key m"),
    ('[[size]]\ndevice = "sg13_lv_nmos"\nw = 1.0\nl = 0.13\nng = 1\n' * 2, "size given twice"),
    ("size = 1\nw =\n", "not valid TOML"),
])
def test_bad_size_list_refused(tmp_path, text, message):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(XorError, match=message):
        pcell_xor.load_sizes(path)


def test_committed_size_list_loads():
    sizes = pcell_xor.load_sizes("blocks/primitives/pcell_xor.toml")
    assert {size["device"] for size in sizes} == set(pcell_xor.PCELLS)


# Kit

def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(XorError, match="PDK_ROOT is not set"):
        pcell_xor.load_kit()


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(XorError, match="the ihp-sg13g2 kit is not under PDK_ROOT"):
        pcell_xor.load_kit()


def test_wrong_kit_name_fails():
    with pytest.raises(XorError, match="the nokit kit is not under PDK_ROOT"):
        pcell_xor.load_kit("nokit")


def test_check_without_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    report = tmp_path / "report.md"
    report.write_text("| a |\n")
    assert pcell_xor.main(["--sizes", "blocks/primitives/pcell_xor.toml", "--out", str(tmp_path),
                           "--check", str(report)]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


# Needs the kit under PDK_ROOT
@pytest.mark.parametrize("device, l", [("sg13_lv_nmos", 0.13), ("sg13_hv_nmos", 0.45)])
def test_kit_and_ours_share_the_channel(tmp_path, device, l):
    size = {"device": device, "w": 0.30, "l": l, "ng": 1}
    [result] = pcell_xor.run([size], tmp_path)
    assert result.comparison.channel == 0
    assert result.comparison.channel_area == pytest.approx(0.30 * l, abs=1e-9)
    assert result.comparison.areas[rules.ACTIV] == 0


# Needs the kit under PDK_ROOT
def test_report_then_check_round_trip(tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text('[[size]]\ndevice = "sg13_lv_nmos"\nw = 0.30\nl = 0.13\nng = 1\n')
    report = tmp_path / "report.md"
    arguments = ["--sizes", str(sizes), "--out", str(tmp_path / "out")]
    assert pcell_xor.main(arguments + ["--report", str(report)]) == 0
    assert pcell_xor.main(arguments + ["--check", str(report)]) == 0
    text = report.read_text()
    report.write_text(text.replace("| sg13_lv_nmos | 0.3 | 0.13 | 1 | 0.3 | 0 |",
                                   "| sg13_lv_nmos | 0.3 | 0.13 | 1 | 0.3 | 0.01 |"))
    assert report.read_text() != text
    assert pcell_xor.main(arguments + ["--check", str(report)]) == 1
