import pytest

from halo_rail.corners import CornerError, open_corners

LIMITS = """
kind = "models"
[[corner]]
name = "tt"
[[corner]]
name = "ss"
"""


def test_corner_with_lib_and_corner_on_the_list():
    found = open_corners(LIMITS, {"tt"}, "halo-rail:liberty:ss/present  not characterised yet\n")
    assert found == {"tt": "lib", "ss": "pending"}


def test_characterised_corner_that_the_limits_do_not_name_fails():
    with pytest.raises(CornerError, match="corner ff has a Liberty file but is not a corner"):
        open_corners(LIMITS, {"tt", "ss", "ff"}, "")


def test_named_corner_that_is_not_characterised_fails():
    with pytest.raises(CornerError, match="corner ss has no Liberty file"):
        open_corners(LIMITS, {"tt"}, "halo-rail:liberty:ff/present  not characterised yet\n")


def test_every_named_corner_characterised():
    assert open_corners(LIMITS, {"tt", "ss"}, "") == {"tt": "lib", "ss": "lib"}


def test_corner_with_neither_fails():
    with pytest.raises(CornerError, match="corner ss has no Liberty file"):
        open_corners(LIMITS, {"tt"}, "")


def test_row_for_a_built_corner_must_go():
    with pytest.raises(CornerError, match="must go"):
        open_corners(LIMITS, {"tt", "ss"}, "halo-rail:liberty:ss/present  not characterised yet\n")


def test_commented_row_does_not_count():
    with pytest.raises(CornerError, match="corner ss"):
        open_corners(LIMITS, {"tt"}, "# halo-rail:liberty:ss/present  not characterised yet\n")


def test_garbled_limits_fail():
    with pytest.raises(CornerError, match="can't read"):
        open_corners("[[corner]\nname = tt", {"tt"}, "")
    with pytest.raises(CornerError, match="names no corner"):
        open_corners('kind = "models"\n', {"tt"}, "")
