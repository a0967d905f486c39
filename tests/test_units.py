import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import units  # noqa: E402

NETLIST = """.subckt mirror IN OUT VSS
N1 IN IN VSS VSS nmos_lvt l=60n nfin=3
N2 OUT IN VSS VSS nmos_lvt l=60n nfin=1
C1 IN VSS 1f
.ends mirror
.subckt other A B
N1 A B B B nmos_lvt l=20n nfin=4
.ends other
"""


def test_units_of_one_fin():
    text = units.split_units(NETLIST, ["mirror"])
    assert units.device_count(text, "mirror") == 4
    assert units.device_count(text, "other") == 1
    assert "N1_2 IN IN VSS VSS nmos_lvt l=60n nfin=1" in text
    assert "N2_0 OUT IN VSS VSS nmos_lvt l=60n nfin=1" in text
    assert "C1 IN VSS 1f" in text


def test_each_unit_takes_the_next_offset_in_order():
    text = units.split_units(NETLIST, ["mirror"], iter([0.01, -0.02, 0.03, -0.04]))
    assert "N1_0 IN IN VSS VSS nmos_lvt l=60n nfin=1 delvtrand=0.010000" in text
    assert "N1_1 IN IN VSS VSS nmos_lvt l=60n nfin=1 delvtrand=-0.020000" in text
    assert "N2_0 OUT IN VSS VSS nmos_lvt l=60n nfin=1 delvtrand=-0.040000" in text
    assert "delvtrand" not in text.split(".subckt other")[1]


def test_a_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="not found"):
        units.split_units(NETLIST, ["mirror", "absent"])


def test_a_device_without_fins_fails():
    with pytest.raises(ValueError, match="without nfin"):
        units.split_units(".subckt bad A B\nN1 A B B B nmos_lvt l=20n\n.ends\n", ["bad"])


def test_too_few_offsets_fail():
    with pytest.raises(StopIteration):
        units.split_units(NETLIST, ["mirror"], iter([0.01]))
