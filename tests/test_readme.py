import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent


def example():
    blocks = re.findall(r"```python\n(.*?)```", (ROOT / "README.md").read_text(), re.DOTALL)
    assert len(blocks) == 1, f"README.md has {len(blocks)} Python examples"
    return blocks[0]


def test_readme_example_writes_layout_and_subcircuit(tmp_path):
    (tmp_path / "example.py").write_text(example())
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "example.py"], cwd=tmp_path, env=environment, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stderr

    library = gdstk.read_gds(tmp_path / "lv_array.gds")
    assert [cell.name for cell in library.top_level()] == ["lv_array"]
    assert (tmp_path / "lv_array.spice").read_text().splitlines() == [
        ".subckt lv_array d g s b", "XM1 d g s b sg13_lv_nmos w=40u l=0.13u ng=8", ".ends lv_array"]
