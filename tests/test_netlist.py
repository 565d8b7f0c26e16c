import json

import pytest

from tabrel.netlist import NetlistError, kit_ports, write

LIBRARY = kit_ports("""
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D
+ RESET_B VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
""")


def design():
    with open("tests/cases/netlist/small.json") as handle:
        return json.load(handle)


def test_ports_follow_the_library_order():
    assert LIBRARY["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]


def test_known_netlist():
    lines = write(design(), "pair", LIBRARY).splitlines()
    assert lines[0] == ".subckt pair a clk q_0 q_1 VDD VSS"
    assert "xu1 inner a VDD VSS sg13g2_inv_1" in lines
    assert "xu2 q_0 clk inner n7 VDD VSS sg13g2_dfrbpq_1" in lines
    assert "xu4 q_1 q_0 VDD VSS sg13g2_buf_1" in lines
    assert lines[-1] == ".ends pair"


def test_unknown_cell_fails():
    broken = design()
    broken["modules"]["pair"]["cells"]["u1"]["type"] = "sg13g2_nokit_1"
    with pytest.raises(NetlistError, match="does not hold"):
        write(broken, "pair", LIBRARY)


def test_open_pin_fails():
    broken = design()
    del broken["modules"]["pair"]["cells"]["u2"]["connections"]["RESET_B"]
    with pytest.raises(NetlistError, match="open"):
        write(broken, "pair", LIBRARY)


def test_constant_on_pin_fails():
    broken = design()
    broken["modules"]["pair"]["cells"]["u2"]["connections"]["RESET_B"] = ["1"]
    with pytest.raises(NetlistError, match="constant"):
        write(broken, "pair", LIBRARY)


def test_shared_port_net_fails():
    broken = design()
    broken["modules"]["pair"]["ports"]["q"]["bits"] = [4, 4]
    with pytest.raises(NetlistError, match="share"):
        write(broken, "pair", LIBRARY)


def test_missing_top_fails():
    with pytest.raises(NetlistError, match="no module"):
        write(design(), "absent", LIBRARY)
