import pytest

from onelna import vias

from support import CASES


def outside(name):
    _, _, found = vias.measure(CASES / f"{name}.gds")
    return {(cut, side): len(centres) for cut, side, centres in found}


def run(*names):
    return vias.main([str(CASES / f"{name}.gds") for name in names])


@pytest.mark.parametrize("name", ["via_inside", "via_on_edge", "via_under_plate", "via_on_mim"])
def test_cuts_inside_pass(name):
    assert outside(name) == {}
    assert run(name) == 0


@pytest.mark.parametrize("name, expected", [
    ("via_past_edge", {("Via1", "Metal2"): 1}),
    ("via_no_metal1", {("Via1", "Metal1"): 1}),
    ("via_no_metal2", {("Via1", "Metal2"): 1}),
    ("via_mixed", {("Via1", "Metal1"): 1, ("Via1", "Metal2"): 2}),
    ("via_below_plate", {("TopVia2", "TopMetal2"): 10}),
    ("via_half_plate", {("TopVia2", "TopMetal2"): 10}),
])
def test_cuts_outside_counted(name, expected):
    assert outside(name) == expected
    assert run(name) == 1


def test_count_and_places(capsys):
    name, total, found = vias.measure(CASES / "via_mixed.gds")
    assert (name, total) == ("via_mixed", 5)
    places = {side: [(round(point.x, 3), round(point.y, 3)) for point in centres] for _, side, centres in found}
    assert places == {"Metal1": [(4.095, 0.095)], "Metal2": [(2.095, 0.095), (8.095, 0.095)]}

    run("via_below_plate")
    printed = capsys.readouterr().out
    assert "cuts_outside = 10 of 10 cuts, FAIL" in printed
    assert "(0.45, 0.45), (2.45, 0.45), (4.45, 0.45) and 7 more" in printed


def test_no_cuts_fails():
    assert run("via_none") == 1


def test_one_failing_file_fails_the_run():
    assert run("via_inside", "via_below_plate") == 1
    assert run("via_below_plate", "via_inside") == 1


@pytest.mark.parametrize("name", ["via_missing", "via_garbled"])
def test_unreadable_file_fails(name):
    with pytest.raises(vias.LayoutError):
        vias.measure(CASES / f"{name}.gds")
    assert run(name) == 1

