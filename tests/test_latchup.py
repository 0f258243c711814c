import pytest

from onelna import latchup

from support import CASES


def distance(name):
    _, value, _, _, _ = latchup.measure(CASES / f"{name}.gds")
    return value


@pytest.mark.parametrize("name, expected", [
    ("lu_inside", 19.9),
    ("lu_outside", 20.1),
    ("lu_diagonal", 25.0),
    ("lu_long", 30.0),
    ("lu_no_contact", 24.0),
])
def test_known_distance(name, expected):
    assert distance(name) == pytest.approx(expected, abs=0.01)


def test_limit_edge():
    assert latchup.main([str(CASES / "lu_inside.gds")]) == 0
    assert latchup.main([str(CASES / "lu_outside.gds")]) == 1


def test_worst_of_two_areas_in_either_order():
    assert distance("lu_two_near_first") == pytest.approx(15.0, abs=0.01)
    assert distance("lu_two_far_first") == pytest.approx(15.0, abs=0.01)


def test_nplus_in_nwell_ignored():
    assert distance("lu_nwell") == 0.0


def test_no_tie_fails():
    assert distance("lu_no_tie") == float("inf")
    assert latchup.main([str(CASES / "lu_no_tie.gds")]) == 1


def test_one_failing_file_fails_the_run():
    files = [str(CASES / "lu_inside.gds"), str(CASES / "lu_outside.gds")]
    assert latchup.main(files) == 1
    assert latchup.main(files[::-1]) == 1


@pytest.mark.parametrize("name", ["lu_missing", "lu_garbled"])
def test_unreadable_file_fails(name):
    with pytest.raises(latchup.LayoutError):
        latchup.measure(CASES / f"{name}.gds")
    assert latchup.main([str(CASES / f"{name}.gds")]) == 1
