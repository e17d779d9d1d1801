import pytest

from thorn_timer.engine import corners
from thorn_timer.engine.corners import CornerError
from thorn_timer.ngspice import Corner
from conftest import CASES, ROOT

LIMITS = CASES / "limits"

LOCKED = (
    Corner("tt", "tt", 1.2, 27),
    Corner("ss_1v0_m40", "ss", 1.0, -40, "high", "high"),
    Corner("ss_1v0_125", "ss", 1.0, 125, "high", "high"),
    Corner("ff_1v4_m40", "ff", 1.4, -40, "low", "low"),
    Corner("ff_1v4_125", "ff", 1.4, 125, "low", "low"),
    Corner("sf_1v0_m40", "sf", 1.0, -40),
    Corner("fs_1v0_m40", "fs", 1.0, -40),
)


def test_the_locked_corners_in_their_order():
    assert corners.LIMITS == ROOT / "signoff" / "wta16.limits.toml"
    assert corners.locked() == LOCKED


def test_the_grid_is_every_process_supply_and_temperature():
    grid = corners.grid()
    assert len(grid) == 45
    assert [corner.process for corner in grid[::9]] == ["tt", "ss", "ff", "sf", "fs"]
    assert [(corner.vdd, corner.temp) for corner in grid[:9]] == [
        (vdd, temp) for vdd in (1.0, 1.2, 1.4) for temp in (-40, 27, 125)]
    assert {(corner.process, corner.res, corner.cap) for corner in grid} == {
        ("tt", "nom", "nom"), ("ss", "high", "high"), ("ff", "low", "low"), ("sf", "nom", "nom"), ("fs", "nom", "nom")}
    assert len({corner.name for corner in grid}) == 45


def test_grid_names_match_the_locked_names():
    grid = corners.grid()
    for corner in LOCKED[1:]:
        assert corners.by_name(grid, corner.name) == corner
    assert corners.by_name(grid, "tt_1v2_27") == Corner("tt_1v2_27", "tt", 1.2, 27)
    assert corners.name("ss", 1.0, -40) == "ss_1v0_m40"


def test_the_grid_follows_the_limits_file():
    grid = corners.grid(LIMITS / "other_grid.toml")
    assert [corner.name for corner in grid] == [
        "tt_1v6_0", "tt_1v6_85", "tt_1v8_0", "tt_1v8_85", "ss_1v6_0", "ss_1v6_85", "ss_1v8_0", "ss_1v8_85"]
    assert corners.by_name(grid, "ss_1v8_0") == Corner("ss_1v8_0", "ss", 1.8, 0, "high", "high")


def test_a_grid_of_chosen_processes():
    grid = corners.grid(processes=["ff"])
    assert len(grid) == 9 and {corner.process for corner in grid} == {"ff"}
    with pytest.raises(CornerError, match="no locked corner uses the process xx"):
        corners.grid(processes=["xx"])


@pytest.mark.parametrize("file, words", [
    ("absent.toml", "no limits file"),
    ("garbled.toml", "not valid TOML"),
    ("no_vdd.toml", "corner 1: missing vdd"),
    ("unknown_process.toml", "corner 2: process 'xx'"),
    ("no_corners.toml", r"no \[\[corner\]\] entries"),
    ("typical_res.toml", "corner 1: res = 'typical' is not low, high or nominal"),
    ("vdd_string.toml", "corner 1: vdd must be a finite number"),
    ("vdd_bool.toml", "corner 1: vdd must be a finite number"),
    ("temp_string.toml", "corner 2: temp must be a finite number"),
    ("temp_bool.toml", "corner 1: temp must be a finite number"),
    ("high_res_alone.toml", "corner 1: res and cap must be both nominal or both low or high"),
    ("low_cap_nominal_res.toml", "corner 2: res and cap must be both nominal or both low or high"),
    ("repeated_name.toml", "a corner name is used twice"),
    ("name_list.toml", "corner 1: name must be a word"),
    ("corner_number.toml", "corner 1: not a table"),
    ("vdd_nan.toml", "corner 1: vdd must be a finite number"),
    ("temp_infinite.toml", "corner 1: temp must be a finite number"),
])
def test_a_bad_limits_file_raises(file, words):
    with pytest.raises(CornerError, match=words):
        corners.locked(LIMITS / file)
    with pytest.raises(CornerError, match=words):
        corners.grid(LIMITS / file)


def test_low_resistors_with_high_capacitors_are_kept():
    # The kit carries res_low__cap_high, so only a nominal side paired with a corner side is refused.
    corner = Corner("ff_1v4_m40", "ff", 1.4, -40, "low", "high")
    assert corners.locked(LIMITS / "low_res_high_cap.toml") == (corner,)
    assert corners.grid(LIMITS / "low_res_high_cap.toml") == (corner,)


def test_one_process_with_two_sets_of_passives_raises():
    assert len(corners.locked(LIMITS / "two_passives.toml")) == 2
    with pytest.raises(CornerError, match="process ss two sets of passive corners"):
        corners.grid(LIMITS / "two_passives.toml")


def test_an_unknown_corner_name_raises():
    with pytest.raises(CornerError, match="no corner named 'xx_1v0_m40'"):
        corners.by_name(corners.grid(), "xx_1v0_m40")


def test_close_supplies_give_distinct_names():
    grid = corners.grid(LIMITS / "close_supplies.toml")
    assert len({corner.name for corner in grid}) == len(grid)
