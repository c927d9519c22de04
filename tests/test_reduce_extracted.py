"""Merging of parallel fingers in an extracted netlist (yelenv.reduce_extracted)."""

import pytest

from yelenv import reduce_extracted

HEADER = [".subckt cell A B C VDD VSS"]
FOOTER = [".ends cell"]
N = "sky130_fd_pr__nfet_01v8"


def reduced(body):
    """Instance and other lines between .subckt and .ends, and the three counts."""
    text, counts = reduce_extracted.reduce(HEADER + body + FOOTER)
    assert text[0] == HEADER[0] and text[-1] == FOOTER[0]
    return text[1:-1], counts["transistors"], counts["dummies"], counts["instances"]


def test_shorted_dummy_dropped_and_fingers_merged():
    body = [
        "X0 A B C VSS %s ad=0.2 pd=1 as=0.4 ps=2 w=1 l=0.5" % N,
        "X1 A B C VSS %s ad=0.2 pd=1 as=0.2 ps=1 w=1 l=0.5" % N,
        "X2 VSS VSS VSS VSS %s ad=0.2 pd=1 as=0.2 ps=1 w=1 l=0.5" % N,
        "C0 A B 1e-15",
    ]
    text, fingers, dummies, instances = reduced(body)
    assert (fingers, dummies, instances) == (3, 1, 1)
    assert text[0].split()[:6] == ["X0", "A", "B", "C", "VSS", N]
    assert "m=2" in text[0].split() and "mult=2" in text[0].split()
    assert "as=0.3" in text[0].split() and "ps=1.5" in text[0].split()
    assert text[1] == "C0 A B 1e-15"


def test_swapped_drain_and_source_merge_with_their_areas_swapped():
    body = [
        "X0 A B C VSS %s ad=0.1 pd=1 as=0.3 ps=3 w=1 l=0.5" % N,
        "X1 C B A VSS %s ad=0.3 pd=3 as=0.1 ps=1 w=1 l=0.5" % N,
    ]
    text, _, _, instances = reduced(body)
    assert instances == 1
    fields = text[0].split()
    assert "ad=0.1" in fields and "as=0.3" in fields and "m=2" in fields


def test_different_width_gate_or_body_stay_apart():
    body = [
        "X0 A B C VSS %s w=1 l=0.5" % N,
        "X1 A B C VSS %s w=2 l=0.5" % N,
        "X2 A C B VSS %s w=1 l=0.5" % N,
        "X3 A B C VDD %s w=1 l=0.5" % N,
    ]
    _, _, _, instances = reduced(body)
    assert instances == 4


def test_dummy_with_one_terminal_off_the_rail_is_kept():
    text, _, dummies, instances = reduced(["X0 A VSS VSS VSS %s w=1 l=0.5" % N])
    assert (dummies, instances) == (0, 1)


def test_unparsed_field_is_an_error():
    with pytest.raises(reduce_extracted.NetlistError):
        reduced(["X0 A B C VSS %s w=1 l=0.5 junk" % N])


def test_continuation_line_is_an_error():
    with pytest.raises(reduce_extracted.NetlistError):
        reduced(["X0 A B C VSS %s w=1" % N, "+ l=0.5"])


def test_multiplied_input_is_an_error():
    with pytest.raises(reduce_extracted.NetlistError):
        reduced(["X0 A B C VSS %s w=1 l=0.5 m=2" % N])
