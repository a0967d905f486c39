import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import deck  # noqa: E402

HEADER = "* tt\n.include models.pm\n.temp 25\n.param vdd=0.7\n"


def test_other_temperature_replaces_the_corner_temperature():
    other = deck.at_temperature({"header": HEADER, "vdd": 0.7}, -40.0)
    assert ".temp -40\n" in other["header"]
    assert ".temp 25" not in other["header"]
    assert other["tag"] == "_t-40"


def test_a_header_without_temperature_fails():
    with pytest.raises(deck.BenchError, match="holds 0 .temp lines"):
        deck.at_temperature({"header": "* tt\n.param vdd=0.7\n"}, 125.0)


def test_a_header_with_two_temperatures_fails():
    with pytest.raises(deck.BenchError, match="holds 2 .temp lines"):
        deck.at_temperature({"header": HEADER + ".temp 125\n"}, 125.0)
