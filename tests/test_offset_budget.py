import math

import pytest

from yelenv import offset_budget

CELL = """* test cell
.subckt cell VDD VSS INP INN NL NR
XMDL0 NL NL VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 nf=1  $ note = 1
XMDL1 NL NL VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 nf=1
XM1 NL INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
XMU4_0A C4 NB K4 VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 nf=1
XMU4_15A C4 NB K4 VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 nf=1
XMU4_3B K4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 nf=1
XMT0 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1
XMS4L NL T4 C4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
.ends cell
"""


def test_groups_count_units_and_skip_switches():
    found = offset_budget.groups(offset_budget.parse_devices(CELL))
    assert {key: entry["count"] for key, entry in found.items()} == {
        "XMDL": 2, "XM": 1, "XMU4_A": 2, "XMU4_B": 1}


def test_sigma_follows_area():
    devices = {device["name"]: device for device in offset_budget.parse_devices(CELL)}
    assert offset_budget.sigma_vt(devices["XMDL0"]) == pytest.approx(5.856e-3 / math.sqrt(2))
    assert offset_budget.sigma_vt(devices["XM1"]) == pytest.approx(3.356e-3 / math.sqrt(8))


@pytest.mark.parametrize("name, gate, sign", [("XMDL0", "NL", 1), ("XM1", "INP", -1)])
def test_shift_is_a_gate_source_of_the_right_sign(name, gate, sign):
    # A higher threshold lowers an nfet's gate and raises a pfet's.
    devices = {device["name"]: device for device in offset_budget.parse_devices(CELL)}
    text = offset_budget.shifted_text(CELL, devices[name], 2e-3)
    lines = text.splitlines()
    device_line = next(line for line in lines if line.startswith(name + " "))
    assert device_line.split()[2] == name + "_DVT"
    assert "V%s_DVT %s_DVT %s %g" % (name, name, gate, sign * 2e-3) in lines
    assert sum(line.startswith("XM") for line in lines) == sum(line.startswith("XM") for line in CELL.splitlines())


@pytest.mark.parametrize("line", [
    "XMQ1 A B C D sky130_fd_pr__nfet_01v8 l=2 nf=1",
    "XMQ2 A B C D nokit_nfet w=1 l=2",
    "XMQ3 A B C",
])
def test_unparsed_device_refused(line):
    with pytest.raises(offset_budget.BudgetError):
        offset_budget.parse_devices(line + "\n")


def test_table_scales_by_count_and_sums_in_quadrature():
    nominal = {"centre_rx_mv": 1.0, "centre_cal_mv": 0.5, "lsb_mv": 1.0, "lsb_rx_mv": 1.1,
               "hyst_mv": 60.0, "delay_ns": 200.0, "delay_10mv_ns": 270.0}
    first = dict(nominal, centre_rx_mv=1.3, centre_cal_mv=0.6)
    second = dict(nominal, centre_rx_mv=0.6, centre_cal_mv=0.5)
    rows = [("XMA", 4, 0.5, 4, 4e-3), ("XMB", 1, 2, 4, 1e-3)]
    text = offset_budget.table(rows, {"nominal": nominal, "XMA": first, "XMB": second})
    lines = {line.split()[0]: line.split() for line in text.splitlines()}
    # XMA: (0.3, 0.1) mV a unit, times sqrt(4); XMB: (-0.4, 0) mV
    assert [float(value) for value in lines["XMA"][5:8]] == pytest.approx([0.6, 0.2, 0.4])
    assert [float(value) for value in lines["XMB"][5:8]] == pytest.approx([-0.4, 0.0, -0.4])
    assert [float(value) for value in lines["rss"][5:8]] == pytest.approx(
        [math.hypot(0.6, 0.4), 0.2, math.hypot(0.4, 0.4)], abs=1e-3)


def test_missing_figure_refused():
    with pytest.raises(offset_budget.BudgetError, match="delay_10mv_ns"):
        offset_budget.read_figures("centre_rx_mv = 1\ncentre_cal_mv = 1\nlsb_mv = 1\n"
                                   "lsb_rx_mv = 1\nhyst_mv = 60\ndelay_ns = 100\n")
