# Tests of the wiring study's netlist copy

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import add_wiring  # noqa: E402

UNIT = """** sch_path: foudra_unit.sch
.subckt foudra_unit p_pdrv p_ndrv m_pdrv m_ndrv en top_p top_m vdd vss
XM1 p_pa p_pdrv vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2
.ends
.end
"""
FULL = ["pa=14.9", "na=14.1", "pg=15.5", "ng=12.2", "bot=18.9", "px=5.3", "nx=5.5", "cp=6.4", "cn=6"]


def test_each_inner_net_of_both_sides_gets_its_capacitor():
    print("adding the drawn unit's wiring to a small unit netlist")
    text = add_wiring.add_wiring(UNIT, add_wiring.capacitance(FULL))
    lines = [line for line in text.splitlines() if line.startswith("cwire_")]
    assert len(lines) == 18
    assert "cwire_p_pg p_pg vss 15.5f" in lines
    assert "cwire_m_cn m_cn vss 6f" in lines
    # The capacitors stand inside the subcircuit, ahead of its .ends
    assert text.index("cwire_m_cn") < text.index(".ends")


@pytest.mark.parametrize("wiring", [FULL[:-1], FULL + ["pa=1"], FULL[:-1] + ["xx=1"], FULL[:-1] + ["cn=-1"]])
def test_missing_repeated_or_unknown_net_fails(wiring):
    with pytest.raises(ValueError):
        add_wiring.capacitance(wiring)


def test_netlist_without_the_unit_fails():
    with pytest.raises(ValueError):
        add_wiring.add_wiring(".subckt other a b\n.ends\n", add_wiring.capacitance(FULL))


def test_command_line_writes_the_copy(tmp_path):
    source = tmp_path / "unit.spice"
    target = tmp_path / "wired.spice"
    source.write_text(UNIT)
    assert add_wiring.main([str(source), str(target), *FULL]) == 0
    assert target.read_text().count("cwire_") == 18
    assert add_wiring.main([str(source), str(target), *FULL[:-1]]) == 1
