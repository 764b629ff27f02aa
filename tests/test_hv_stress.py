"""Tests of the HV terminal-pair stress measurement."""

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import hv_stress  # noqa: E402

NETLIST = """* stress case
.subckt pair in out top vss
* comment line
XMP out in top top sg13_hv_pmos w=1u l=1u
XMN out in mid vss sg13_hv_nmos w=1u
+ l=1u
XML mid in vss vss sg13_lv_nmos w=1u l=1u
.ends pair
Xdut a y vdd 0 pair
.control
tran 1n 1u
.endc
.end
"""


def write_raw(path, names, rows, cut=0):
    values = numpy.array(rows, dtype="<f8")
    header = ["Title: case", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = values.tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])


def test_finds_only_hv_devices_with_flat_nets():
    subckts, top = hv_stress.parse(NETLIST)
    devices = hv_stress.hv_devices(subckts, top)
    assert [(path, nets) for path, _, nets in devices] == [
        ("xdut.xmp", {"d": "y", "g": "a", "s": "vdd", "b": "vdd"}),
        ("xdut.xmn", {"d": "y", "g": "a", "s": "xdut.mid", "b": "0"}),
    ]


@pytest.mark.parametrize("gate, expected, pair", [(0.0, 3.3, "vgs"), (3.3, 3.3, "vgb")])
def test_worst_pair_known_answer(tmp_path, gate, expected, pair):
    names = ["time", "v(a)", "v(y)", "v(vdd)", "v(xdut.mid)"]
    rows = [[0.0, 1.0, 1.0, 3.3, 0.2], [1e-6, gate, 2.0, 3.3, 0.5]]
    write_raw(tmp_path / "hv.raw", names, rows)
    subckts, top = hv_stress.parse(NETLIST)
    peak, path, found = hv_stress.worst_pair(hv_stress.hv_devices(subckts, top),
                                             hv_stress.read_raw(tmp_path / "hv.raw"))
    assert peak == pytest.approx(expected)
    assert found == pair
    assert path == ("xdut.xmp" if pair == "vgs" else "xdut.xmn")


def test_negative_difference_counts_by_magnitude(tmp_path):
    names = ["time", "a", "y", "vdd", "xdut.mid"]
    rows = [[0.0, 0.0, 0.0, 0.0, 0.0], [1e-6, 0.0, 4.0, 0.5, 0.0]]
    write_raw(tmp_path / "hv.raw", names, rows)
    subckts, top = hv_stress.parse(NETLIST)
    peak, _, _ = hv_stress.worst_pair(hv_stress.hv_devices(subckts, top),
                                      hv_stress.read_raw(tmp_path / "hv.raw"))
    assert peak == pytest.approx(4.0)


def test_missing_net_fails(tmp_path):
    write_raw(tmp_path / "hv.raw", ["time", "v(a)", "v(y)"], [[0, 0, 0], [1e-6, 1, 1]])
    subckts, top = hv_stress.parse(NETLIST)
    with pytest.raises(hv_stress.StressError):
        hv_stress.worst_pair(hv_stress.hv_devices(subckts, top),
                             hv_stress.read_raw(tmp_path / "hv.raw"))


def test_cut_raw_fails(tmp_path):
    write_raw(tmp_path / "hv.raw", ["time", "v(a)"], [[0, 0], [1e-6, 1]], cut=8)
    with pytest.raises(hv_stress.StressError):
        hv_stress.read_raw(tmp_path / "hv.raw")


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "hv.raw").write_bytes(b"Title: x\nNo. Points: two\n")
    with pytest.raises(hv_stress.StressError):
        hv_stress.read_raw(tmp_path / "hv.raw")


def test_no_hv_device_fails(tmp_path):
    write_raw(tmp_path / "hv.raw", ["time", "v(a)"], [[0, 0], [1e-6, 1]])
    subckts, top = hv_stress.parse("Xa a 0 0 0 sg13_lv_nmos w=1u l=1u\n.end\n")
    with pytest.raises(hv_stress.StressError):
        hv_stress.worst_pair(hv_stress.hv_devices(subckts, top),
                             hv_stress.read_raw(tmp_path / "hv.raw"))


def test_extracted_netlist_replaces_schematic(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("* case\nXr vf vs vgh tail vdd 0 vf_reg\n.end\n")
    extracted = tmp_path / "vf_reg.spice"
    extracted.write_text(".subckt vf_reg vf vs vgh ib_tail vdd vss\n"
                         "X0 vf net_7 vdd vdd sg13_hv_pmos w=1u l=1u\n.ends\n")
    schematic = hv_stress.save_list(deck)
    assert ".save v(xr.ga)" in schematic
    replaced = hv_stress.save_list(deck, [extracted])
    assert ".save v(xr.net_7)" in replaced
    assert "xr.ga" not in replaced


def test_window_leaves_out_earlier_samples(tmp_path):
    names = ["time", "v(a)", "v(y)", "v(vdd)", "v(xdut.mid)"]
    rows = [[0.0, 0.0, 0.0, 3.6, 0.0], [1e-6, 1.0, 1.0, 2.0, 0.5], [2e-6, 1.0, 1.5, 2.2, 0.5]]
    write_raw(tmp_path / "hv.raw", names, rows)
    subckts, top = hv_stress.parse(NETLIST)
    devices = hv_stress.hv_devices(subckts, top)
    waves = hv_stress.read_raw(tmp_path / "hv.raw")
    assert hv_stress.worst_pair(devices, waves)[0] == pytest.approx(3.6)
    later = hv_stress.window(waves, hv_stress.seconds("1u"))
    assert hv_stress.worst_pair(devices, later)[0] == pytest.approx(1.2)


def test_window_after_the_run_fails(tmp_path):
    write_raw(tmp_path / "hv.raw", ["time", "v(a)"], [[0.0, 0.0], [1e-6, 1.0]])
    with pytest.raises(hv_stress.StressError):
        hv_stress.window(hv_stress.read_raw(tmp_path / "hv.raw"), 2e-6)


def test_garbled_time_fails():
    with pytest.raises(hv_stress.StressError):
        hv_stress.seconds("15x0u")
