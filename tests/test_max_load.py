import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("max_load", ROOT / "benches" / "studies" / "max_load.py")
max_load = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(max_load)


def row(load, added=()):
    return {"load_ff": load, "added": list(added)}


@pytest.mark.parametrize("reverse", [False, True])
def test_the_largest_load_stops_below_the_first_that_adds_an_upset(reverse):
    rows = [row(6), row(7), row(8, ["x2 POUT pulled up, PA=0 PB=1, 10pC"]), row(9)]
    assert max_load.largest_passing(rows[::-1] if reverse else rows) == 7


def test_a_failing_least_load_gives_none_and_a_clean_search_its_greatest():
    assert max_load.largest_passing([row(1, ["a"]), row(2)]) is None
    assert max_load.largest_passing([row(39), row(40)]) == 40


@pytest.mark.parametrize("rows", [
    [],
    [{"load_ff": 1}],
    [{"load_ff": "1", "added": []}],
    [row(2), row(2)],
], ids=["none", "no added list", "load as text", "load twice"])
def test_missing_or_garbled_rows_fail(rows):
    with pytest.raises(ValueError):
        max_load.largest_passing(rows)
