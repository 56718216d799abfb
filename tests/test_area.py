import pytest

from mahtix.area import AreaError, blocks, gate_pitch, kit_areas, logic_area, tally, value

LEF = """SITE asap7sc7p5t
 CLASS CORE ;
 SIZE 0.054 BY 0.270 ;
END asap7sc7p5t

MACRO INVx1_ASAP7_75t_R
  CLASS CORE ;
  SIZE 0.162 BY 0.27 ;
END INVx1_ASAP7_75t_R
"""

LEAF = """.subckt leaf a b vdd vss
N1 a b vss vss nmos_lvt l=20n nfin=3 $ three fins
N2 a b vdd vdd pmos_lvt l=20n nfin=1
C1 a vss {100f*cscale} $ holds a
C2 b vss {cwire} $ local wire load
R1 a b {10k*rscale}
.ends
"""

TOP = """.subckt top a b vdd vss
X1 a b vdd vss leaf
X2 b a vdd vss leaf
Xinv vss vdd a b INVx1_ASAP7_75t_R
.ends
"""


def top_tally(leaf=LEAF):
    found = blocks([leaf, TOP])
    return tally("top", found, kit_areas(LEF), gate_pitch(LEF))


@pytest.mark.parametrize("text, farads", [("200f", 2e-13), ("{85f*cscale}", 8.5e-14), ("9.333k", 9333.0),
                                          ("{0.96k*rscale}", 960.0), ("10p", 1e-11), ("1meg", 1e6)])
def test_values(text, farads):
    assert value(text) == pytest.approx(farads, rel=1e-9)


def test_wire_load_is_no_value():
    assert value("{cwire}") is None


@pytest.mark.parametrize("text", ["abc", "{85x*cscale}", "", "{vdd*2}"])
def test_garbled_value_fails(text):
    with pytest.raises(AreaError):
        value(text)


def test_two_instances_count_twice():
    result = top_tally()
    assert result.transistors == 4
    assert result.fins == 8
    # Eight fins of 27 nm by two gate pitches of 54 nm
    assert result.device_um2 == pytest.approx(8 * 0.027 * 0.108, rel=1e-9)
    # 200 fF at 4 fF/um2, the wire loads left out
    assert result.capacitance == pytest.approx(2e-13, rel=1e-9)
    assert result.capacitor_um2 == pytest.approx(50.0, rel=1e-9)
    assert result.resistance == pytest.approx(2e4, rel=1e-9)
    assert result.kit_cells == 1
    assert result.kit_um2 == pytest.approx(0.162 * 0.27, rel=1e-9)
    assert result.total_um2 == pytest.approx(8 * 0.027 * 0.108 + 50.0 + 0.162 * 0.27, rel=1e-9)


def test_kit_and_site_from_the_lef():
    assert kit_areas(LEF)["invx1_asap7_75t_r"] == pytest.approx(0.04374)
    assert gate_pitch(LEF) == pytest.approx(0.054)


@pytest.mark.parametrize("leaf", [LEAF.replace(" nfin=3", ""), LEAF.replace("nfin=1", "nfin=x"),
                                  LEAF.replace("nfin=1", "nfin=0"), LEAF.replace(" {10k*rscale}", ""),
                                  LEAF.replace("{10k*rscale}", "{cwire}")])
def test_unreadable_device_fails(leaf):
    with pytest.raises(AreaError):
        top_tally(leaf)


def test_missing_and_twice_defined_subcircuits_fail():
    with pytest.raises(AreaError):
        tally("top", blocks([TOP]), kit_areas(LEF), gate_pitch(LEF))
    with pytest.raises(AreaError):
        blocks([LEAF, LEAF])
    with pytest.raises(AreaError):
        kit_areas("")
    with pytest.raises(AreaError):
        gate_pitch("MACRO x\n SIZE 1 BY 1 ;\n")


def test_logic_area_from_the_flow_bench():
    text = "setup_slack_slow_ns = 0.8367\narea_um2 = 384.0000\nutilization_pct = 47.0000\n"
    assert logic_area(text) == (384.0, 47.0)


@pytest.mark.parametrize("text", ["", "area_um2 = 384\n", "area_um2 = x\nutilization_pct = 47\n",
                                  "area_um2 = 384\nutilization_pct = 0\n"])
def test_garbled_logic_area_fails(text):
    with pytest.raises(AreaError):
        logic_area(text)
