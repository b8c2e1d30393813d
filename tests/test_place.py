import pytest

from glueswitch.cdl import Device
from glueswitch.geometry import CROSSING_SIDE, PlacementGeometry
from glueswitch.place import (BARE, CONTACT, EMPTY_SLOT, GATE, Column, Slot, gate_ends, missing_crossings,
                              transmission_gates, twisted, with_crossings)
from glueswitch.synth import LONE_GATE_ROOM, gate_room


def device(name, kind, drain, gate, source, width=360):
    bulk = "VSS" if kind == "n" else "VDD"
    return Device(name, kind, drain, gate, source, bulk, width, 130)


def contact(net):
    return Slot(CONTACT, net)


def gate(item):
    return Slot(GATE, item.gate, item)


def column(lower_n=EMPTY_SLOT, lower_p=EMPTY_SLOT, upper_p=EMPTY_SLOT, upper_n=EMPTY_SLOT):
    return Column(lower_n, lower_p, upper_p, upper_n)


@pytest.fixture(scope="module")
def geometry(rules, template):
    return PlacementGeometry(rules, template)


# TRANSMISSION GATES

def test_an_nmos_and_a_pmos_between_two_signal_nets_are_a_transmission_gate():
    devices = [device("MN0", "n", "Y", "S_N", "A"), device("MP0", "p", "A", "S", "Y")]
    assert transmission_gates(devices) == {("MN0", "MP0")}


@pytest.mark.parametrize("p_ends", [("Y", "B"), ("Y", "VDD"), ("Y", "Y")])
def test_devices_that_share_fewer_signal_nets_are_no_transmission_gate(p_ends):
    devices = [device("MN0", "n", "Y", "S_N", "A"), device("MP0", "p", p_ends[0], "S", p_ends[1])]
    assert transmission_gates(devices) == frozenset()


def test_an_inverter_is_no_transmission_gate():
    devices = [device("MN0", "n", "Y", "A", "VSS"), device("MP0", "p", "Y", "A", "VDD")]
    assert transmission_gates(devices) == frozenset()


# TWISTED AND STAGGERED ROWS

MN0, MN1 = device("MN0", "n", "LOW", "S0_N", "I0"), device("MN1", "n", "LOW", "S0", "I1")
MP0, MP1 = device("MP0", "p", "LOW", "S0", "I0"), device("MP1", "p", "LOW", "S0_N", "I1")
MUX = [("MN0", "MP0"), ("MN1", "MP1")]
N_ROW = [contact("I0"), gate(MN0), contact("LOW"), gate(MN1), contact("I1")]


def test_rows_that_meet_the_data_nets_in_opposite_order_are_twisted():
    p_row = [contact("I1"), gate(MP1), contact("LOW"), gate(MP0), contact("I0")]
    assert twisted(gate_ends(N_ROW), gate_ends(p_row), MUX) == sorted(MUX)


def test_rows_in_one_order_are_not_twisted_wherever_they_are_shifted():
    p_row = [EMPTY_SLOT, EMPTY_SLOT, contact("I0"), gate(MP0), contact("LOW"), gate(MP1), contact("I1")]
    assert twisted(gate_ends(N_ROW), gate_ends(p_row), MUX) == []


def test_a_shared_diffusion_counts_as_its_net():
    p_row = [contact("I0"), gate(MP0), Slot(BARE, "LOW"), gate(MP1), contact("I1")]
    assert twisted(gate_ends(N_ROW), gate_ends(p_row), MUX) == []


# RAIL CROSSINGS

def crossing_cell(free_columns):
    """Nets A and B in the lower P row and the upper P row on either side of free_columns empty
    columns, each needing to cross the VDD rail."""
    ends = [column(lower_p=contact("A"), upper_p=contact("B"))]
    middle = [column() for _ in range(free_columns)]
    return ends + middle + [column(lower_p=contact("B"), upper_p=contact("A"))]


@pytest.mark.parametrize("free_columns, missing", [(1, 1), (2, 0)])
def test_one_column_carries_one_crossing(free_columns, missing):
    assert len(missing_crossings(crossing_cell(free_columns))) == missing


def test_a_column_of_the_net_own_gates_carries_its_crossing():
    n = device("MN0", "n", "X", "A", "VSS")
    p = device("MP0", "p", "Y", "A", "VDD")
    columns = [column(lower_n=contact("X"), lower_p=contact("Y")),
               column(lower_n=gate(n), lower_p=gate(p), upper_p=gate(p)),
               column(lower_n=contact("VSS"), lower_p=contact("VDD"), upper_n=contact("A"))]
    assert missing_crossings(columns) == []


@pytest.mark.parametrize("second, crossable", [(EMPTY_SLOT, True), (gate(MN0), False)])
def test_a_column_is_crossable_from_its_distance_to_the_side(geometry, second, crossable):
    """After a contact column, an empty column lies 15 nm past CROSSING_SIDE and a gate column
    15 nm short of it."""
    columns = [column(lower_n=contact("I0")), column(lower_n=second), column(lower_n=contact("LOW"))]
    columns += [column() for _ in range(4)]
    xs, _ = geometry.column_xs(columns)
    assert xs[1] == CROSSING_SIDE + (15 if crossable else -15)
    assert geometry.crossable(columns)[1] is crossable


def test_a_missing_crossing_gets_an_empty_column():
    columns = with_crossings(crossing_cell(1))
    assert len(columns) == len(crossing_cell(2))
    assert missing_crossings(columns) == []


def test_no_column_is_inserted_that_would_split_a_device():
    n = device("MN0", "n", "B", "G", "A")
    columns = [column(lower_p=contact("A"), upper_p=contact("B"), lower_n=contact("B")),
               column(upper_p=EMPTY_SLOT, lower_n=gate(n)),
               column(lower_p=contact("B"), upper_p=contact("A"), lower_n=contact("A"))]
    assert with_crossings(columns) == columns


# ROOM BESIDE A LONE GATE

@pytest.mark.parametrize("partner, room", [(EMPTY_SLOT, LONE_GATE_ROOM), (Slot(CONTACT, "X"), 0)])
def test_a_transmission_gate_gate_alone_in_its_column_gets_room(partner, room):
    columns = [column(lower_n=contact("I0")), column(lower_n=gate(MN0), lower_p=partner),
               column(lower_n=contact("LOW")), column()]
    assert gate_room(columns, {"MN0", "MP0"}) == [room, room, 0]


def test_another_gate_alone_in_its_column_gets_none():
    columns = [column(lower_n=contact("I0")), column(lower_n=gate(MN0)), column(lower_n=contact("LOW"))]
    assert gate_room(columns, set()) == [0, 0]
