import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import core  # noqa: E402


def instances():
    return core.schematic([ROOT / path for path in core.SCHEMATIC])


def test_table_matches_schematic():
    core.check(instances())


def test_resized_device_is_refused():
    found = instances()
    nets, model, params = found["XMNF"]
    found["XMNF"] = (nets, model, dict(params, w="260u"))
    with pytest.raises(AssertionError, match="XMNF"):
        core.check(found)


def test_finger_count_follows_schematic():
    found = instances()
    nets, model, params = found["XMNF"]
    found["XMNF"] = (nets, model, dict(params, ng="25"))
    with pytest.raises(AssertionError, match="XMNF has ng=25"):
        core.check(found)


def test_resized_resistor_is_refused():
    found = instances()
    nets, model, params = found["XRND"]
    found["XRND"] = (nets, model, dict(params, w="3u"))
    with pytest.raises(AssertionError, match="XRND"):
        core.check(found)


def test_bent_resistor_is_refused():
    found = instances()
    nets, model, params = found["XRCB"]
    found["XRCB"] = (nets, model, dict(params, b="1"))
    with pytest.raises(AssertionError, match="XRCB is bent"):
        core.check(found)


def test_device_left_out_is_refused():
    found = instances()
    found["XMNX"] = found["XMNO"]
    with pytest.raises(AssertionError, match="XMNX"):
        core.check(found)


def test_unit_count_follows_schematic():
    for letter, prefix in core.CAPACITORS["devices"].items():
        units = [name for name in instances() if name.split("_")[0] == prefix]
        assert len(units) == sum(row.count(letter) for row in core.CAPACITORS["rows"])
