"""Router legality (design review R4): owning a node is not enough to use it."""

import re

import pytest

from conftest import make_cell, recipe
from bosk import core

NMOS, PMOS = core.NMOS, core.PMOS


@pytest.fixture
def tinv(tmpl):
    r = recipe("TINV_X1")
    cell = make_cell(r.NAME, r.devices(), r.PINS, tmpl)
    cell.place()
    return cell


def refused(cell, net, kind, column, row):
    with pytest.raises(core.BoskError) as info:
        cell.try_node(net, kind, column, row)
    assert info.value.status == "route"
    return str(info.value)


def test_foreign_net_beside_strip_end_contact_is_refused(tinv):
    # the enable inverter's ENB end contact sits 0.255 um left of column 1 and its pad is widened to column 0
    assert tinv.gate_column("ien") == 1
    message = refused(tinv, "A", core.NODE_METAL1, 1, 2)
    assert "strip-end contact of net ENB" in message


def test_own_net_beside_strip_end_contact_is_taken(tinv):
    tinv.try_node("ENB", core.NODE_METAL1, 1, 2)


def test_foreign_net_beside_rail_is_refused(tinv):
    message = refused(tinv, "A", core.NODE_METAL1, 4, 1)
    assert "rail of net VSS" in message
    message = refused(tinv, "A", core.NODE_METAL1, 4, 8)
    assert "rail of net VDD" in message


def test_node_two_rows_from_rail_is_free(tinv):
    tinv.try_node("A", core.NODE_METAL1, 4, 2)


@pytest.fixture
def lone_pmos(tmpl):
    cell = make_cell("LONEP", [(PMOS, "p", "Y", "A", "VDD", 1120, 130)], ["A", "Y"], tmpl)
    cell.place()
    return cell


def test_foreign_poly_contact_beside_poly_contact_pad_is_refused(lone_pmos):
    lone_pmos.claim_node("A", core.NODE_CONT, 0, 2)
    message = refused(lone_pmos, "X", core.NODE_CONT, 0, 3)
    assert "poly contact pad of net A" in message


def test_poly_contact_two_rows_from_pad_is_free(lone_pmos):
    lone_pmos.claim_node("A", core.NODE_CONT, 0, 2)
    lone_pmos.try_node("X", core.NODE_CONT, 0, 4)


def test_two_nets_on_one_node_are_refused(lone_pmos):
    lone_pmos.claim_node("A", core.NODE_METAL1, 0, 2)
    message = refused(lone_pmos, "X", core.NODE_METAL1, 0, 2)
    assert "owned by net A" in message
    with pytest.raises(core.BoskError, match="owned by net A"):
        lone_pmos.claim_node("X", core.NODE_METAL1, 0, 2)


def test_unroutable_net_names_net_and_cell(tmpl):
    cell = make_cell("WALLED", [(NMOS, "n", "Y", "A", "VSS", 740, 130), (PMOS, "p", "Y", "A", "VDD", 1120, 130)], ["A", "Y"], tmpl)
    cell.place()
    # a wall on row 4 that leaves only column 1, which both nets need
    for column in (0, 2):
        cell.claim_node("WALL", core.NODE_METAL1, column, 4)
        cell.claim_node("WALL", core.NODE_POLY, column, 4)
    for column in range(3):
        cell.claim_node("WALL", core.NODE_METAL2, column, 4)
    with pytest.raises(core.BoskError) as info:
        cell.route()
    message = str(info.value)
    assert info.value.status == "route"
    assert "of cell WALLED cannot be routed" in message
    assert "net A " in message or "net Y " in message
    with pytest.raises(core.BoskError, match="no layout"):
        cell.shapes()


def scrambled(tmpl):
    """Four N and four P devices whose drains and gates pair off with different devices of the other strip, each
    gate net a pin. No placement of it routes, the widened ones included."""
    count = 4
    devices = [(NMOS, f"n{i}", f"D{i}", f"G{i}", "VSS", 740, 130) for i in range(count)]
    devices += [(PMOS, f"p{i}", f"D{(i + 1) % count}", f"G{(i + count - 1) % count}", "VDD", 1120, 130) for i in range(count)]
    return make_cell("SCRAMBLED", devices, [f"G{i}" for i in range(count)], tmpl)


def test_cell_that_no_placement_routes_reports_the_first_route_error(tmpl):
    cell = scrambled(tmpl)
    with pytest.raises(core.BoskError) as info:
        cell.generate()
    assert info.value.status == "route"
    lines = str(info.value).splitlines()
    assert len(lines) == 2, lines
    assert re.fullmatch(r"net G\d of cell SCRAMBLED cannot be routed: \S.*", lines[0]), lines[0]
    assert re.fullmatch(r"  and the next \d+ placements fail as well", lines[1]), lines[1]
    with pytest.raises(core.BoskError, match="no layout"):
        cell.shapes()


def test_routing_respects_claimed_nodes(tmpl):
    # TINV_X1 rather than a lone inverter, whose first placement has no room for two pins of two columns
    r = recipe("TINV_X1")
    cell = make_cell(r.NAME, r.devices(), r.PINS, tmpl)
    cell.place()
    cell.claim_node("WALL", core.NODE_METAL2, 1, 6)
    # the nets route around the lone wall square, and the geometry guarantee then refuses only the square itself
    with pytest.raises(core.BoskError, match=r"M2.d Metal2 piece of 0.0400 um2 .* at \(0.720, 2.520\) um$") as info:
        cell.route()
    assert info.value.status == "rule"
    assert "\n" not in str(info.value)
    message = refused(cell, "A", core.NODE_METAL2, 1, 6)
    assert "owned by net WALL" in message
