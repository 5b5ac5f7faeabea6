import re
from pathlib import Path

import pytest

from cases import passive_cases
from cases.primitive_cases import load_block

ROOT = Path(__file__).resolve().parents[1]
STAGE = ROOT / "blocks" / "pa_stage"
CELLS = {"400": "A", "300": "B", "175": "C"}
OFF_LIMIT = 0.1
ON_LEAST = 0.3
BARE_MU_LEAST = 1.001


def stage_deck(code):
    includes = "\n".join(f".include {STAGE / name}.spice" for name in ["pa_cell_400", "pa_cell_300", "pa_cell_175",
                                                                         "pa_stage"])
    enables = "\n".join(f"Ven{letter.lower()} EN{letter} 0 {{vdd*{bit}}}" for letter, bit in zip("ABC", code))
    prints = "\n".join(f"let gate{cell} = abs(v(xdut.gate{cell}))\nprint gate{cell}" for cell in CELLS)
    return f"""* RF at each cell's gate, code {code}
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.8
{includes}
Vdd VDD 0 {{vdd}}
{enables}
Vin RFIN 0 dc 0 ac 1
Vout RFOUT 0 {{vdd}}
Xdut RFIN RFOUT VDD 0 ENA ENB ENC TEMP_P TEMP_N PROC pa_stage
Rtemp_p TEMP_P 0 1meg
Rtemp_n TEMP_N 0 1meg
Rproc PROC 0 1meg
.control
ac lin 1 2.4e9 2.4e9
{prints}
.endc
.end
"""


# An off cell's gate must not follow the RF input, or the drive turns the cell on through its DC block
@pytest.mark.parametrize("code", ["001", "010", "100", "000"])
def test_off_cells_hold_their_gates(tmp_path, code):
    values = passive_cases.simulate(stage_deck(code), tmp_path, [f"gate{cell}" for cell in CELLS])
    for (cell, _), bit in zip(CELLS.items(), code):
        if bit == "1":
            assert values[f"gate{cell}"] > ON_LEAST, f"on-cell gate{cell} takes only {values[f'gate{cell}']:.3f} of RFIN"
        else:
            assert values[f"gate{cell}"] < OFF_LIMIT, (f"off-cell gate{cell} follows RFIN at {values[f'gate{cell}']:.3f} "
                                                       f"of its amplitude")


def test_stage_has_the_plan_pins():
    text = (STAGE / "pa_stage.spice").read_text()
    pins = re.search(r"^\.subckt pa_stage (.*)$", text, re.MULTILINE).group(1).split()
    assert pins == ["RFIN", "RFOUT", "VDD", "VSS", "ENA", "ENB", "ENC", "TEMP_P", "TEMP_N", "PROC"]


# The cells' middle node couples to the output only once they are extracted, so the stage's output
# damping is judged on the hybrid, the stage's schematic with the power cells as signoff extracts them.
def test_bare_stage_on_extracted_cells_is_stable(tmp_path, monkeypatch):
    study = load_block("study")
    monkeypatch.setattr(study, "CELL_NETLISTS", study.cell_netlists("extracted"))
    study.simulate((ROOT / "benches" / "stability.sp").read_text(), "fast", tmp_path)
    figures = study.post("stability_post.py", tmp_path, [])
    assert "mu_bare_min" in figures, "the stability post script left the bare stage's figure out"
    assert figures["mu_bare_min"] >= BARE_MU_LEAST, (f"the bare stage on its extracted cells has a least mu of "
                                                      f"{figures['mu_bare_min']:.4f} from 1 GHz to 10 GHz at the fast corner")
