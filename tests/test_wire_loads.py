import pytest

from mahtix import wire_loads

LIMITS = """
[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125

[[corner]]
name = "tt"
process = "tt"
vdd = 0.7
temp = 25

[[spec]]
name = "range_high"
figure = "dco.fmax_ghz"
min = 4.75
at = {temp = [-40, 25, 125]}

[[spec]]
name = "offset"
figure = "pd.offset_ps"
max = 8

[[spec]]
name = "lock_tt"
figure = "loop.locked"
min = 1
at = {fallback = 0}
corners = ["tt"]

[[spec]]
name = "lock_corners"
figure = "loop.locked"
min = 1
at = {fallback = 0}

[[spec]]
name = "wire2x_range_high"
figure = "dco.fmax_ghz"
min = 4.75
at = {cwire = 3.0e-16}
stretch = true

[[spec]]
name = "wire2x_offset"
figure = "pd.offset_ps"
max = 8
at = {cwire = 3.0e-16}
stretch = true

[[spec]]
name = "wire2x_lock"
figure = "loop.locked"
min = 1
at = {cwire = 3.0e-16, fallback = 0}
corners = ["tt"]
stretch = true
"""

VALUES = """row,where,value,unit,netlist
range_high,ss temp=-40,5.5,GHz,schematic
range_high,ss temp=25,5.0,GHz,schematic
range_high,ss temp=125,4.9,GHz,schematic
offset,ss,2.0,ps,schematic
offset,tt,3.0,ps,schematic
lock_tt,tt fallback=0,1.0,,schematic
lock_corners,tt fallback=0,1.0,,schematic
lock_corners,ss fallback=0,0.0,,schematic
wire2x_range_high,ss cwire=3e-16,4.85,GHz,schematic
wire2x_offset,ss cwire=3e-16,3.0,ps,schematic
wire2x_offset,tt cwire=3e-16,2.5,ps,schematic
wire2x_lock,tt cwire=3e-16 fallback=0,0.0,,schematic
"""


def files(tmp_path, values=VALUES, limits=LIMITS):
    (tmp_path / "values.csv").write_text(values)
    (tmp_path / "limits.toml").write_text(limits)
    return tmp_path / "values.csv", tmp_path / "limits.toml"


def found(tmp_path, **texts):
    values_path, limits_path = files(tmp_path, **texts)
    values, units = wire_loads.read_values(values_path)
    return {(pair.row, pair.where): pair for pair in wire_loads.pairs(values, units, limits_path)}


def test_margin_moves_have_the_sign_of_the_bound(tmp_path):
    pairs = found(tmp_path)
    # A lower bound loses margin as the figure falls, an upper one as it rises
    high = pairs[("wire2x_range_high", "ss")]
    # The doubled-wire run takes the corner's own 125 C, not 25 C
    assert high.nominal_row == "range_high" and high.nominal == 4.9
    assert high.margin(high.nominal) == pytest.approx(0.15)
    assert high.move == pytest.approx(-0.05)
    offset = pairs[("wire2x_offset", "ss")]
    assert offset.margin(offset.nominal) == pytest.approx(6.0)
    assert offset.move == pytest.approx(-1.0)
    # A figure that improves with the doubled load gains margin
    assert pairs[("wire2x_offset", "tt")].move == pytest.approx(0.5)


def test_the_row_at_the_same_corners_is_the_nominal_one(tmp_path):
    lock = found(tmp_path)[("wire2x_lock", "tt fallback=0")]
    assert lock.nominal_row == "lock_tt"
    assert lock.move == pytest.approx(-1.0)


def test_page_lists_every_pair(tmp_path):
    pairs = list(found(tmp_path).values())
    page = wire_loads.render(pairs, "the signoff run of commit abc")
    assert page.count("   * - ") == len(pairs) + 1
    assert "commit abc" in page and "at most 8 ps" in page


def test_missing_nominal_figure_fails(tmp_path):
    values = "\n".join(line for line in VALUES.splitlines() if not line.startswith("offset,ss"))
    with pytest.raises(wire_loads.WireLoadError):
        found(tmp_path, values=values)


def test_garbled_value_fails(tmp_path):
    with pytest.raises(wire_loads.WireLoadError):
        found(tmp_path, values=VALUES.replace("4.85,GHz", "n/a,GHz"))


def test_missing_columns_or_file_fail(tmp_path):
    with pytest.raises(wire_loads.WireLoadError):
        found(tmp_path, values="row,value\nrange_high,5\n")
    with pytest.raises(wire_loads.WireLoadError):
        wire_loads.read_values(tmp_path / "none.csv")


def test_limits_without_doubled_rows_fail(tmp_path):
    limits = LIMITS.split('[[spec]]\nname = "wire2x_range_high"')[0]
    with pytest.raises(wire_loads.WireLoadError):
        found(tmp_path, limits=limits)


LOOP_LIMITS = """
[[spec]]
name = "lock_tt_rs"
figure = "loop.locked"
min = 1
at = {fallback = 0}
corners = ["tt"]

[[spec]]
name = "spur"
figure = "loop.spur_dbc"
max = -35
unit = "dBc"
at = {fallback = 0}
"""

LOOP_VALUES = """row,where,value,unit,netlist
lock_tt_rs,tt fallback=0,1.0,,schematic
spur,tt fallback=0,-51.05,dBc,schematic
spur,ss fallback=0,-60.0,dBc,schematic
"""


def loop_files(tmp_path, log):
    (tmp_path / "loop.log").write_text(log)
    (tmp_path / "limits.toml").write_text(LOOP_LIMITS)
    (tmp_path / "values.csv").write_text(LOOP_VALUES)
    return tmp_path / "loop.log", tmp_path / "limits.toml", tmp_path / "values.csv"


def test_loop_log_gives_lock_and_spur_against_the_nominal_run(tmp_path):
    log, limits, values = loop_files(tmp_path, "cycle  0: divider\nlocked = 1\npower_mw = 3.9\nspur_dbc = -52.55\n")
    found = wire_loads.loop_pairs(wire_loads.loop_log(log), limits, wire_loads.read_values(values))
    lock, spur = found
    assert (lock.row, lock.doubled, lock.nominal, lock.margin(lock.doubled)) == ("lock_tt_rs", 1.0, 1.0, 0.0)
    assert (spur.row, spur.doubled, spur.nominal) == ("spur", -52.55, -51.05)
    assert spur.margin(spur.doubled) == pytest.approx(17.55)
    assert spur.move == pytest.approx(1.5)


def test_a_loop_that_did_not_lock_is_recorded_without_spur(tmp_path):
    log, limits, _ = loop_files(tmp_path, "locked = 0\nthe loop is not locked, so power and spur are not printed\n")
    found = wire_loads.loop_pairs(wire_loads.loop_log(log), limits)
    assert [pair.doubled for pair in found] == [0.0, None]
    page = wire_loads.render_loop(found, "a run")
    assert "not printed, not locked" in page and "not given" in page
    assert "- -1" in page


@pytest.mark.parametrize("log", ["spur_dbc = -50\n", "locked = 1\n", "locked = yes\n", "locked = 1\nlocked = 1\nspur_dbc = -50\n",
                                 "locked = 2\n"])
def test_a_loop_log_without_its_figures_fails(tmp_path, log):
    path, _, _ = loop_files(tmp_path, log)
    with pytest.raises(wire_loads.WireLoadError):
        wire_loads.loop_log(path)


def test_a_missing_loop_log_fails(tmp_path):
    with pytest.raises(wire_loads.WireLoadError):
        wire_loads.loop_log(tmp_path / "none.log")
