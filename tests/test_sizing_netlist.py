# Program sizes against the netlists

import pytest

from motmux.sizing import netlist, report
from motmux.sizing.corners import ROOT

REPORT = ROOT / "sizing" / "report.md"

TGATE = """* tgate
.subckt tgate in mux on on_b VDDA VSS
XMN1 in on mid VSS sg13_hv_nmos w=10.8u l=0.45u ng=4 $ switch
XMP1 in on_b mid well sg13_hv_pmos w=55.2u l=0.4u ng=12 $ switch
XMN2 mid on mux VSS sg13_hv_nmos w=10.8u l=0.45u ng=4 $ switch
XMP2 mid on_b mux well sg13_hv_pmos w=55.2u l=0.4u ng=12 $ switch
XMC mid hold VSS VSS sg13_hv_nmos w=15u l=0.45u ng=4 $ clamp
.ends tgate
"""

BUFFER = """* buffer
.subckt buffer inp inn out en en_b park ibn ibp VDDA VSS
XMN1 a inn t VSS sg13_hv_nmos w=94u l=3.05u ng=20 $ pair
XMN2 b inp t VSS sg13_hv_nmos w=94u l=3.05u ng=20 $ pair
XMP1 c inn u u sg13_hv_pmos w=77.6u l=1.05u ng=16
XMP2 d inp u u sg13_hv_pmos w=77.6u l=1.05u ng=16
XMB1 c r e VSS sg13_hv_nmos w=11.6u l=1.35u ng=4
XMB2 d r f VSS sg13_hv_nmos w=11.6u l=1.35u ng=4
XMT1 a g h VDDA sg13_hv_pmos w=44.5u l=1.45u ng=10
XMT2 b g i VDDA sg13_hv_pmos w=44.5u l=1.45u ng=10
XMPO out p VDDA VDDA sg13_hv_pmos w=46.8u l=0.4u ng=10
XMNO out n VSS VSS sg13_hv_nmos w=14.8u l=0.45u ng=4
XRB1 e VSS VSS rppd w=4u l=49.2u
.ends buffer
"""

PROGRAM = {("tgate", "Wn"): 10.842, ("tgate", "Ln"): 0.45, ("tgate", "Wp"): 55.056,
           ("tgate", "Lp"): 0.4, ("tgate_clamp", "Wc"): 14.923, ("tgate_clamp", "Lc"): 0.45,
           ("buffer_input", "Wpn"): 94.192, ("buffer_input", "Lpn"): 3.037,
           ("buffer_input", "Wpp"): 77.308, ("buffer_input", "Lpp"): 1.067,
           ("buffer_input", "Wsn"): 11.677, ("buffer_input", "Lsn"): 1.356,
           ("buffer_input", "Wsp"): 44.45, ("buffer_input", "Lsp"): 1.428,
           ("buffer_output", "Won"): 14.802, ("buffer_output", "Lon"): 0.45,
           ("buffer_output", "Wop"): 46.844, ("buffer_output", "Lop"): 0.4}


def write_netlists(folder, buffer=BUFFER):
    (folder / "tgate.sp").write_text(TGATE)
    (folder / "buffer.sp").write_text(buffer)
    return folder


def test_read_devices_known_answer(tmp_path):
    print("read W, L and fingers of each MOS instance, resistors left out")
    devices = netlist.read_devices(write_netlists(tmp_path) / "buffer.sp")
    assert devices["XMN1"] == netlist.Drawn("XMN1", 94.0, 3.05, 20)
    assert devices["XMNO"] == netlist.Drawn("XMNO", 14.8, 0.45, 4)
    assert "XRB1" not in devices


def test_grid_known_answer():
    print("round each finger and L to 0.05 um, fingers from the sweep's rule")
    assert netlist.on_grid(94.192, 3.037) == (94.0, 3.05, 20)
    assert netlist.on_grid(11.677, 1.356) == (11.6, 1.35, 4)
    assert netlist.on_grid(2.0, 0.4) == (2.0, 0.4, 2)
    assert netlist.tolerance(20) == pytest.approx((0.5, 0.025))


def test_matching_netlists_pass(tmp_path):
    print("netlists within the rounding of the program give no errors")
    rows, errors = netlist.compare(PROGRAM, write_netlists(tmp_path))
    assert errors == []
    assert len(rows) == 15


@pytest.mark.parametrize("old, new", [("w=94u l=3.05u ng=20 $ pair\nXMN2", "w=95.6u l=3.05u ng=20 $ pair\nXMN2"),
                                      ("XMT2 b g i VDDA sg13_hv_pmos w=44.5u l=1.45u",
                                       "XMT2 b g i VDDA sg13_hv_pmos w=44.5u l=1.5u")])
def test_a_device_off_the_program_fails(tmp_path, old, new):
    print("one device beyond the rounding in W or in L is reported")
    assert old in BUFFER
    rows, errors = netlist.compare(PROGRAM, write_netlists(tmp_path, BUFFER.replace(old, new)))
    assert len(errors) == 1
    assert "the program gives" in errors[0]


UNITS = ("XMN1 a inn t VSS sg13_hv_nmos w=94u l=3.05u ng=20 $ pair\n",
         "XMN1_1 a inn t VSS sg13_hv_nmos w=47u l=3.05u ng=10 $ unit\n"
         "XMN1_2 a inn t VSS sg13_hv_nmos w=47u l=3.05u ng=10 $ unit\n")


def test_units_are_totalled(tmp_path):
    print("a device split into units is compared as their sum")
    devices = netlist.read_devices(write_netlists(tmp_path, BUFFER.replace(*UNITS)) / "buffer.sp")
    assert netlist.total_units(devices, "XMN1") == netlist.Drawn("XMN1", 94.0, 3.05, 20)
    rows, errors = netlist.compare(PROGRAM, tmp_path)
    assert errors == []
    assert len(rows) == 15


@pytest.mark.parametrize("old, new", [("w=47u l=3.05u ng=10 $ unit\nXMN1_2", "w=47u l=3.1u ng=10 $ unit\nXMN1_2"),
                                      ("XMN1_2 a inn t VSS sg13_hv_nmos w=47u l=3.05u ng=10",
                                       "XMN1_2 a inn t VSS sg13_hv_nmos w=47u l=3.05u ng=5")])
def test_unmatched_units_fail(tmp_path, old, new):
    print("units of one device with another L or finger width are reported")
    text = BUFFER.replace(*UNITS)
    assert old in text
    rows, errors = netlist.compare(PROGRAM, write_netlists(tmp_path, text.replace(old, new)))
    assert len(errors) == 1
    assert "XMN1_2" in errors[0]


def test_a_unit_short_of_the_program_fails(tmp_path):
    print("a device that lost one of its units is reported")
    text = BUFFER.replace(*UNITS).replace(UNITS[1].splitlines()[1] + "\n", "")
    rows, errors = netlist.compare(PROGRAM, write_netlists(tmp_path, text))
    assert len(errors) == 1
    assert "XMN1 (input pair NMOS) is W 47" in errors[0]


def test_a_missing_device_fails(tmp_path):
    print("a sized device missing from its netlist is reported")
    text = "\n".join(line for line in BUFFER.splitlines() if not line.startswith("XMB2"))
    rows, errors = netlist.compare(PROGRAM, write_netlists(tmp_path, text))
    assert errors == ["buffer: XMB2 (summing sink NMOS) is not in the netlist"]


@pytest.mark.parametrize("bad", ["w=9x4u", "ng=two"])
def test_garbled_netlist_is_refused(tmp_path, bad):
    print(f"refuse a netlist line with {bad}")
    key = bad.split("=")[0]
    good = {"w": "w=94u", "ng": "ng=20"}[key]
    with pytest.raises(netlist.NetlistError, match="buffer.sp:3"):
        netlist.compare(PROGRAM, write_netlists(tmp_path, BUFFER.replace(good, bad, 1)))


def test_missing_netlist_is_refused(tmp_path):
    print("refuse a missing netlist")
    (tmp_path / "tgate.sp").write_text(TGATE)
    with pytest.raises(netlist.NetlistError, match="netlist not found"):
        netlist.compare(PROGRAM, tmp_path)


def test_report_table_round_trip():
    print("read the program's sizes back from the report's table")
    text = "\n".join([report.PROGRAM_TABLE, "|---|---|---|---|---|---|"]
                     + [f"| {block} | {label} | {PROGRAM[(key, w)]:.3f} | {PROGRAM[(key, l)]:.3f} "
                        f"| 2 | held |"
                        for key, label, block, w, l, _ in netlist.SIZED_DEVICES])
    assert report.read_program_sizes(text) == pytest.approx(PROGRAM)
    with pytest.raises(ValueError, match="no table"):
        report.read_program_sizes("# empty\n")
    with pytest.raises(ValueError, match="no numeric"):
        report.read_program_sizes(text.replace("| 94.192 |", "| wide |"))
    with pytest.raises(ValueError, match="lists no buffer output PMOS"):
        report.read_program_sizes(text.replace("output PMOS", "output device"))


def test_netlists_carry_the_program_sizes():
    print("circuit/ carries the sizes of sizing/report.md within the rounding")
    program = report.read_program_sizes(REPORT.read_text())
    rows, errors = netlist.compare(program)
    assert errors == [], "\n".join(errors)
    assert len(rows) == 15
