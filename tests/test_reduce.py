import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tabrel import reduce

CASES = Path(__file__).parent / "cases" / "reduce"


def reduced(name, threshold="0.1f", keep=("g",)):
    netlist = reduce.parse((CASES / name).read_text())
    summary = reduce.reduce(netlist, reduce.number(threshold), "vss", list(keep))
    return netlist, summary


def by_name(netlist):
    return {device.name: device for device in netlist.devices}


# KNOWN ANSWERS

def test_parallel_strips_merge_with_areas_turned():
    netlist, summary = reduced("strips.spice")
    devices = by_name(netlist)
    merged = devices["X0"]
    assert merged.nodes == ["out", "g", "vss", "vss"]
    assert merged.params["w"] == pytest.approx(4e-6)
    assert merged.params["ng"] == 4
    assert merged.params["ad"] == pytest.approx(0.6e-12)
    assert merged.params["as"] == pytest.approx(0.8e-12)
    assert merged.params["pd"] == pytest.approx(4.2e-6)
    assert merged.params["ps"] == pytest.approx(6.6e-6)


def test_other_finger_width_and_shorted_dummy():
    netlist, _ = reduced("strips.spice")
    devices = by_name(netlist)
    assert devices["X3"].params["w"] == pytest.approx(2e-6)
    assert "ng" not in devices["X3"].params
    assert "X4" not in devices
    assert sorted(devices) == ["X0", "X3", "X5"]


def test_series_segments_merge_and_move_their_capacitance():
    netlist, _ = reduced("strips.spice")
    resistor = by_name(netlist)["X5"]
    assert resistor.nodes == ["in", "out", "vss"]
    assert resistor.params["l"] == pytest.approx(40e-6)
    caps = netlist.capacitors
    # mid1 sits a quarter of the way from in: 3 fF goes 0.75 to in and 0.25 to out, and the
    # 0.085 fF left between in and out is under the threshold
    assert caps[("in", "vss")] == pytest.approx(2.335e-15)
    assert caps[("out", "vss")] == pytest.approx(0.835e-15)
    assert ("in", "out") not in caps


def test_small_capacitors_on_kept_nets_stay():
    netlist, summary = reduced("strips.spice")
    assert netlist.capacitors[("g", "out")] == pytest.approx(0.01e-15)
    assert netlist.capacitors[("in", "vdd")] == pytest.approx(0.2e-15)
    assert netlist.capacitors[("float", "vdd")] == pytest.approx(1e-15)
    assert netlist.floating == ["float"]
    assert summary["capacitance_before"] == pytest.approx(5.62e-15)
    assert summary["capacitance_after"] == pytest.approx(5.59e-15)


def test_without_kept_net_the_small_coupling_goes_to_ground():
    netlist, _ = reduced("strips.spice", keep=())
    assert ("g", "out") not in netlist.capacitors
    assert netlist.capacitors[("g", "vss")] == pytest.approx(0.01e-15)


def test_threshold_order():
    low, _ = reduced("strips.spice", threshold="0.01f")
    high, _ = reduced("strips.spice", threshold="1f")
    assert ("in", "out") in low.capacitors
    assert ("in", "vdd") not in high.capacitors
    assert len(high.capacitors) < len(low.capacitors)


def test_written_netlist_reads_again(tmp_path):
    netlist, summary = reduced("strips.spice")
    text = reduce.write(netlist, summary)
    assert text.splitlines()[0].endswith("do not edit")
    with pytest.raises(reduce.NetlistError, match="already reduced"):
        reduce.parse(text)
    again = reduce.parse(text.replace("written by tabrel.reduce", "as written"))
    assert len(again.devices) == 3


# REFUSALS

@pytest.mark.parametrize("text, says", [
    ("", "empty"),
    ("* only a comment\n", "empty"),
    ("X0 a b c d sg13_hv_nmos w=1u l=1u\n.ends x\n", "does not open"),
    (".subckt x a b\nX0 a b a b sg13_hv_nmos w=1u l=1u\n", "does not close"),
    (".subckt x a b\n.ends x\n", "no device"),
    (".subckt x a b\nX0 a b a b sg13_hv_nmos w=1u l=zz\n.ends x\n", "not a number"),
    (".subckt x a b\nX0 a b a sg13_hv_nmos w=1u l=1u\n.ends x\n", "takes 4 nodes"),
    (".subckt x a b\nX0 a b nfet w=1u l=1u\n.ends x\n", "unknown device"),
    (".subckt x a b\nX0 a b a b sg13_hv_nmos w=1u\n.ends x\n", "no w or l"),
    (".subckt x a b\nX0 a b a b sg13_hv_nmos w=1u l=1u m=2\n.ends x\n", "m is not 1"),
    (".subckt x a b\nX0 a b a b sg13_hv_nmos w=1u l=1u\nC0 a b\n.ends x\n", "garbled capacitor"),
    (".subckt x a b\nX0 a b a b sg13_hv_nmos w=1u l=1u\nC0 a b -1f\n.ends x\n", "negative"),
    (".subckt x a b\nX0 a b a b sg13_hv_nmos w=1u l=1u\nL0 a b 1n\n.ends x\n", "unexpected line"),
])
def test_garbled_netlists_are_refused(text, says):
    with pytest.raises(reduce.NetlistError, match=says):
        reduce.parse(text)


def test_ground_must_be_a_port():
    netlist = reduce.parse((CASES / "strips.spice").read_text())
    with pytest.raises(reduce.NetlistError, match="ground"):
        reduce.reduce(netlist, 1e-16, "gnd", [])


def test_netlist_older_than_its_layout_is_refused(tmp_path, capsys):
    netlist = tmp_path / "cell.spice"
    layout = tmp_path / "cell.gds"
    netlist.write_text((CASES / "strips.spice").read_text())
    layout.write_bytes(b"gds")
    os.utime(netlist, (1_000_000, 1_000_000))
    out = tmp_path / "reduced.spice"
    assert reduce.main([str(netlist), "--layout", str(layout), "--out", str(out)]) == 1
    assert "older than" in capsys.readouterr().err
    assert not out.exists()
    os.utime(netlist, None)
    assert reduce.main([str(netlist), "--layout", str(layout), "--out", str(out), "--keep", "g",
                        "--least", "0.99"]) == 0
    assert out.exists()


def test_missing_files_and_unknown_kept_nets_are_refused(tmp_path, capsys):
    out = tmp_path / "reduced.spice"
    layout = tmp_path / "cell.gds"
    layout.write_bytes(b"gds")
    assert reduce.main([str(tmp_path / "none.spice"), "--layout", str(layout), "--out", str(out)]) == 1
    netlist = tmp_path / "cell.spice"
    netlist.write_text((CASES / "strips.spice").read_text())
    assert reduce.main([str(netlist), "--layout", str(layout), "--out", str(out), "--keep", "nowhere"]) == 1
    assert "no ports" in capsys.readouterr().err


def test_too_little_capacitance_left_is_refused(tmp_path, capsys):
    netlist = tmp_path / "cell.spice"
    netlist.write_text((CASES / "strips.spice").read_text())
    layout = tmp_path / "cell.gds"
    layout.write_bytes(b"gds")
    os.utime(layout, (1_000_000, 1_000_000))
    # the strips case loses 0.5% of its net capacitance between inner nets and their chain's end
    assert reduce.main([str(netlist), "--layout", str(layout), "--out", str(tmp_path / "r.spice"),
                        "--least", "0.999"]) == 1
    assert "is left" in capsys.readouterr().err


# MERGED AND UNMERGED SIMULATE ALIKE

DECK = """pair {name}
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include {netlist}
vdd vdd 0 3.3
iload vdd out 1u
vin in 0 pulse(0.6 1.2 10n 1n 1n 20n 50n)
xdut vdd 0 in out pair
.control
op
print i(vdd)
tran 0.1n 100n
meas tran vmin min v(out)
meas tran vend find v(out) at=100n
.endc
.end
"""


def simulate(folder, name, netlist):
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(name=name, netlist=netlist))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True,
                            text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    values = {}
    for key, pattern in (("supply", r"i\(vdd\)\s*=\s*(\S+)"), ("vmin", r"vmin\s*=\s*(\S+)"),
                         ("vend", r"vend\s*=\s*(\S+)")):
        match = re.search(pattern, log)
        assert match, log
        values[key] = float(match[1])
    return values


def test_merged_pair_simulates_like_its_strips(tmp_path):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert kit.exists(), f"no {kit}"
    shutil.copy(kit, tmp_path / ".spiceinit")
    netlist, summary = reduced("pair.spice", threshold="1f", keep=())
    assert len(netlist.devices) == 4
    (tmp_path / "reduced.spice").write_text(reduce.write(netlist, summary))
    strips = simulate(tmp_path, "strips", CASES / "pair.spice")
    merged = simulate(tmp_path, "merged", tmp_path / "reduced.spice")
    # the merged rhigh loses the heads of its inner segments, 0.13% of the bias resistor
    assert merged["supply"] == pytest.approx(strips["supply"], rel=5e-3)
    assert merged["vmin"] == pytest.approx(strips["vmin"], abs=0.01)
    assert merged["vend"] == pytest.approx(strips["vend"], abs=0.01)
