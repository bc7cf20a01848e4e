"""Tests of the npn13G2 hierarchy walk."""

import pytest

from lahar import MeasurementError
from lahar.netlist import npn_terminals, switch_terminals

DECK = """* two-level hierarchy
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include cells.spice
.global VBIAS_G

.SUBCKT Leg IN Out Tail gnd
* upper device
XQ1 Out IN Mid gnd
+ npn13G2 Nx = 4 le=0.9u $ continued line
XQ2 Mid VBIAS_G Tail gnd npn13G2 ; lower device
xballast tail gnd gnd rppd w=10u l=0.7u
.ENDS Leg

.subckt pair a b out gnd params: n=1
xleft a out t1 gnd leg
xright b out t2 0 leg
rbias t1 t2 1k
.ends pair

* a second definition, which ngspice ignores
.subckt leg in out tail gnd
xwrong in out tail gnd npn13g2
.ends

vcc vcc 0 dc 1.5
XDUT a b out gnd pair n=2
xq3 out a 0 0 npn13g2
.control
xnot_an_instance
.endc
.end
xafter a b c d pair
"""


def test_walks_two_levels_and_maps_ports_to_parent_nodes():
    assert npn_terminals(DECK, "xdut") == [
        ("xdut.xleft.xq1", "v(out)", "v(xdut.xleft.mid)"),
        ("xdut.xleft.xq2", "v(xdut.xleft.mid)", "v(xdut.t1)"),
        ("xdut.xright.xq1", "v(out)", "v(xdut.xright.mid)"),
        ("xdut.xright.xq2", "v(xdut.xright.mid)", "v(xdut.t2)"),
    ]


def test_top_level_device_and_ground():
    assert npn_terminals(DECK, "XQ3") == [("xq3", "v(out)", None)]


def test_ground_and_global_nodes():
    deck = """.global vg
.subckt cell c e
xq c vg e gnd npn13g2
xq2 vg 0 c gnd npn13g2
.ends
x1 vcc gnd cell
"""
    assert npn_terminals(deck, "x1") == [("x1.xq", "v(vcc)", None), ("x1.xq2", "v(vg)", "v(vcc)")]


@pytest.mark.parametrize("deck, instance, message", [
    (DECK, "xmissing", "not a top-level instance"),
    (DECK, "xafter", "not a top-level instance"),
    (DECK.replace("xleft a out t1 gnd leg", "xleft a out t1 gnd lag"), "xdut", "unknown subcircuit lag"),
    (DECK.replace("xright b out t2 0 leg", "xright b out 0 leg"), "xdut", "3 nodes, subcircuit leg has 4"),
    (DECK.replace("XQ2 Mid VBIAS_G Tail gnd", "XQ2 Mid VBIAS_G Tail"), "xdut", "3 nodes, npn13G2 needs 4"),
    (DECK.replace(".ends pair", ""), "xdut", "nested"),
    (".subckt a x\nx1 x a\n.ends\nxtop n a\n", "xtop", "inside itself"),
])
def test_bad_netlist_is_refused(deck, instance, message):
    with pytest.raises(MeasurementError, match=message):
        npn_terminals(deck, instance)


def test_devices_with_collector_on_emitter_are_left_out():
    deck = """* dummies
.subckt core in out gnd
xreal out in mid gnd npn13g2 nx=4
xdummy gnd gnd gnd gnd npn13g2 nx=4
xtied mid in mid gnd npn13g2
.ends core
xdut a b 0 core
"""
    assert npn_terminals(deck, "xdut") == [("xdut.xreal", "v(b)", "v(xdut.mid)")]


SWITCHED = """* band switches in two blocks
.subckt network in out band gnd
xswitch_shunt tap band gnd gnd sg13_hv_nmos w=40u l=0.45u ng=8
xcap in tap cap_cmim w=20u l=20u
xpull tap gnd gnd rppd w=0.5u l=20u
xkeeper out band gnd gnd sg13_hv_nmos w=1u l=0.45u
.ends network
.subckt match in out band gnd
xfirst in mid band gnd network
XSWITCH_SERIES mid gate out body
+ sg13_hv_nmos w=20u l=0.45u
xq out mid 0 gnd npn13g2
.ends match
xdut a b bandpin 0 match
"""


def test_switches_are_found_by_name_and_cell():
    assert switch_terminals(SWITCHED, "xdut") == [
        ("xdut.xfirst.xswitch_shunt", {"d": "v(xdut.xfirst.tap)", "g": "v(bandpin)", "s": None, "b": None}),
        ("xdut.xswitch_series", {"d": "v(xdut.mid)", "g": "v(xdut.gate)", "s": "v(b)", "b": "v(xdut.body)"}),
    ]
    assert npn_terminals(SWITCHED, "xdut") == [("xdut.xq", "v(b)", None)]


def test_netlist_without_switches_gives_none():
    assert switch_terminals(DECK, "xdut") == []
    assert switch_terminals(SWITCHED.replace("xswitch", "xother").replace("XSWITCH", "XOTHER"), "xdut") == []


@pytest.mark.parametrize("deck, prefix, message", [
    (SWITCHED.replace("tap band gnd gnd sg13_hv_nmos", "tap band gnd sg13_hv_nmos"), "xswitch", "3 nodes, sg13_hv_nmos needs 4"),
    (SWITCHED.replace("xfirst in mid band gnd network", "xfirst in mid band gnd netwrk"), "xswitch", "unknown subcircuit"),
    (SWITCHED, "", "non-empty"),
])
def test_bad_switch_netlist_is_refused(deck, prefix, message):
    with pytest.raises(MeasurementError, match=message):
        switch_terminals(deck, "xdut", prefix)
