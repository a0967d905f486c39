import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import ccro_mc  # noqa: E402
import deck  # noqa: E402

CELLS = """.subckt dcell IN C OUT VR VSS
N1 OUT IN VR VR pmos_lvt l=20n nfin=3
N2 OUT C VSS VSS nmos_lvt l=20n nfin={dcell_nc}
C1 OUT VSS 0.15f
.ends dcell
"""


def fins(text):
    return sum(int(value) for value in re.findall(r"nfin=(\d+)", text))


def test_unit_view_keeps_total_fins():
    unit = ccro_mc.blocks(ccro_mc.unit_view(CELLS, ("dcell",), {"dcell_nc": "4"}))["dcell"]
    devices = [line for line in unit.splitlines() if line.startswith("N")]
    assert len(devices) == 7
    assert all("nfin=1" in line for line in devices)
    assert fins(unit) == 7
    assert sum(line.startswith("N2_") for line in devices) == 4
    assert "C1 OUT VSS 0.15f" in unit


def test_mismatch_one_offset_per_device(monkeypatch):
    monkeypatch.setattr(ccro_mc, "MATCHED", ("dcell",))
    monkeypatch.setattr(ccro_mc, "PARENTS", ("ccro",))
    levels = {"ccro": "xfirst A B C VR VSS dcell\nxsecond C B A VR VSS dcell\ncload A VSS 1f"}
    copies, rewritten, drawn = ccro_mc.mismatched(CELLS, levels, np.random.default_rng(3))
    assert drawn == 4
    assert rewritten["ccro"].splitlines()[0].split()[-1] == "dcell_0"
    assert rewritten["ccro"].splitlines()[1].split()[-1] == "dcell_1"
    offsets = [float(value) for value in re.findall(r"delvtrand=(\S+)", copies)]
    expected = np.random.default_rng(3).normal(0, 0.02, 4)
    assert np.allclose(offsets, expected, atol=1e-6)
    again, _, _ = ccro_mc.mismatched(CELLS, levels, np.random.default_rng(3))
    assert again == copies


def test_mismatch_rejects_missing_cell(monkeypatch):
    monkeypatch.setattr(ccro_mc, "MATCHED", ("dcell", "tapbuf"))
    with pytest.raises(deck.BenchError, match="tapbuf"):
        ccro_mc.mismatched(CELLS, {"ccro": "", "mdll": ""}, np.random.default_rng(1))
