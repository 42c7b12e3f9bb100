"""The core's geometry guarantee: each rule just met and just missed, on generated cells and small hand-made lists."""

import ctypes
import time

import pytest

from conftest import guarantee_findings, make_cell, recipe, recipe_template
from bosk import core, template

NMOS, PMOS = core.NMOS, core.PMOS
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (core.LAYER_ACTIV, core.LAYER_GATPOLY, core.LAYER_CONT, core.LAYER_METAL1,
                                              core.LAYER_VIA1, core.LAYER_METAL2)
PSD, NWELL = core.LAYER_PSD, core.LAYER_NWELL
STEP = 5
TEMPLATE = template.load()


def rule(name):
    return core.rule(name)


def box(layer, x0, y0, x1, y1, net=""):
    return core.Shape(layer, x0, y0, x1, y1, net.encode(), b"")


def grown(layer, shape, by, net=""):
    return box(layer, shape.x0 - by, shape.y0 - by, shape.x1 + by, shape.y1 + by, net)


def finding_lines(shapes):
    """One line a finding, empty when the list is accepted."""
    return guarantee_findings(shapes, TEMPLATE)


def findings(shapes):
    """The names of the rules found, once each."""
    return sorted({line.split()[0] for line in finding_lines(shapes)})


def refused(shapes, name):
    found = findings(shapes)
    assert name in found, f"{name} not among {found}"
    return found


def inverter(tmpl):
    return make_cell("INV", [(NMOS, "n", "Y", "A", "VSS", 740, 130), (PMOS, "p", "Y", "A", "VDD", 1120, 130)],
                     ["A", "Y"], tmpl)


@pytest.fixture
def inverter_shapes(tmpl):
    cell = inverter(tmpl)
    cell.generate()
    return cell.shapes()


def poly_contact(x, y, net="A", pad_enclosure=None):
    """A contact on a GatPoly pad with a Metal1 pad that meets the endcap and area rules."""
    a, d, c1 = rule("Cnt_a"), rule("Cnt_d") if pad_enclosure is None else pad_enclosure, rule("M1_c1")
    return [box(CONT, x, y, x + a, y + a, net), box(GATPOLY, x - d, y - d, x + a + d, y + a + d, net),
            box(METAL1, x - c1, y - 2 * c1, x + a + c1, y + a + 2 * c1, net)]


# Cont enclosure by Activ at the strip end

def end_contact(shapes):
    """The NMOS strip's left end contact and the Activ rectangle that encloses it."""
    tie = rule("Cnt_c") + rule("Cnt_a")
    contacts = [s for s in shapes if s.layer == CONT and tie < s.y0 < 1700]
    contact = min(contacts, key=lambda s: s.x0)
    activ = [s for s in shapes if s.layer == ACTIV and s.x0 <= contact.x0 and s.x1 >= contact.x1 and s.y0 < contact.y0 < s.y1]
    assert len(activ) == 1
    return contact, activ[0]


def test_strip_end_contact_with_exact_activ_enclosure_is_accepted(inverter_shapes):
    contact, activ = end_contact(inverter_shapes)
    assert contact.x0 - activ.x0 == rule("Cnt_c")
    assert findings(inverter_shapes) == []


@pytest.mark.parametrize("short", [STEP, 25])
def test_strip_end_contact_short_of_activ_enclosure_is_refused(inverter_shapes, short):
    contact, activ = end_contact(inverter_shapes)
    activ.x0 += short
    assert refused(inverter_shapes, "Cnt.c") == ["Cnt.c"]


# GatPoly and poly contacts beside Activ

@pytest.mark.parametrize("gap, ok", [(rule("Gat_d"), True), (rule("Gat_d") - STEP, False)])
def test_poly_wire_beside_activ(gap, ok):
    shapes = [box(ACTIV, 0, 0, 2000, 600), box(GATPOLY, 200, 600 + gap, 1800, 760 + gap, "A")]
    assert findings(shapes) == ([] if ok else ["Gat.d"])


@pytest.mark.parametrize("dx, dy, ok", [(50, 50, True), (50, 45, False)])
def test_poly_wire_diagonal_to_activ_is_measured_euclidean(dx, dy, ok):
    # 70.7 nm and 67.3 nm corner to corner against Gat.d of 70 nm
    shapes = [box(ACTIV, 0, 0, 1000, 600), box(GATPOLY, 1000 + dx, 600 + dy, 1200 + dx, 1400 + dy, "A")]
    assert findings(shapes) == ([] if ok else ["Gat.d"])


def test_gate_keeps_clear_of_activ_that_it_does_not_cross():
    gap = rule("Gat_d") - STEP
    shapes = [box(ACTIV, 0, 0, 1000, 600), box(GATPOLY, 400, -200, 530, 800, "A"), box(ACTIV, 0, 800 + gap, 1000, 1400 + gap)]
    assert findings(shapes) == ["Gat.d"]
    shapes[2].y0 += STEP
    assert findings(shapes) == []


@pytest.mark.parametrize("gap, ok", [(rule("Cnt_e"), True), (rule("Cnt_e") - STEP, False)])
def test_poly_contact_beside_activ(gap, ok):
    a = rule("Cnt_a")
    shapes = poly_contact(0, 0) + [box(ACTIV, a + gap, -300, a + gap + 600, 500)]
    found = findings(shapes)
    assert found == [] if ok else "Cnt.e" in found


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_activ_is_reported_in_either_order(order):
    a = rule("Cnt_a")
    near, far = rule("Cnt_e") - 2 * STEP, rule("Cnt_e") - STEP
    activ = [box(ACTIV, a + far, -300, a + far + 600, 500), box(ACTIV, -near - 600, -300, -near, 500)][::order]
    cnt_e = [line for line in finding_lines(poly_contact(0, 0) + activ) if line.startswith("Cnt.e")]
    assert len(cnt_e) == 1 and f" {near / 1000:.3f} um from Activ" in cnt_e[0]


@pytest.mark.parametrize("enclosure, ok", [(rule("Cnt_d"), True), (rule("Cnt_d") - STEP, False)])
def test_poly_contact_pad_enclosure(enclosure, ok):
    assert findings(poly_contact(0, 0, pad_enclosure=enclosure)) == ([] if ok else ["Cnt.d"])


# Poly contact pads and their cuts

def cutless(shapes):
    return [s for s in shapes if s.layer != CONT]


def test_poly_contact_pad_without_its_cut_is_refused():
    lines = finding_lines(cutless(poly_contact(0, 0)))
    assert len(lines) == 1 and lines[0].startswith("poly contact GatPoly pad of net A under its Metal1 holds no Cont"), lines


def test_gatpoly_just_below_the_pad_size_is_no_pad():
    # GatPoly 5 nm short of the pad cannot enclose a cut by Cnt.d, so it is a wire end under Metal1, not a contact
    shapes = cutless(poly_contact(0, 0))
    next(s for s in shapes if s.layer == GATPOLY).x1 -= STEP
    assert findings(shapes) == []


def test_pad_without_its_own_metal1_is_no_contact():
    shapes = cutless(poly_contact(0, 0))
    for s in shapes:
        if s.layer == METAL1:
            s.net = b"B"
    assert findings(shapes) == []


def test_pad_sized_gatpoly_on_activ_is_a_gate():
    a, d = rule("Cnt_a"), rule("Cnt_d")
    shapes = cutless(poly_contact(0, 0)) + [box(ACTIV, -d - 400, -d - 200, a + d + 400, a + d + 200)]
    assert "poly" not in findings(shapes)


@pytest.mark.parametrize("name", ["TINV_X1", "MUX2_X1", "DLAT_C2MOS_X1", "DFF_TGMS_X1", "EBUF_X8"])
def test_each_poly_contact_of_a_cell_without_its_cut_is_refused(name):
    r = recipe(name)
    cell = make_cell(r.NAME, r.devices(), r.PINS, recipe_template(r))
    cell.generate()
    shapes = cell.shapes()
    activ = [s for s in shapes if s.layer == ACTIV]
    pads = [k for k, s in enumerate(shapes) if s.layer == CONT and not any(
        a.x0 < s.x1 and s.x0 < a.x1 and a.y0 < s.y1 and s.y0 < a.y1 for a in activ)]
    assert pads, f"{name} draws no poly contact"
    for k in pads:
        lines = [line for line in finding_lines(shapes[:k] + shapes[k + 1:]) if line.startswith("poly contact ")]
        assert len(lines) == 1, f"{name} without the poly contact cut at ({shapes[k].x0}, {shapes[k].y0}) nm: {lines}"


@pytest.mark.parametrize("gap, ok", [(rule("Cnt_f"), True), (rule("Cnt_f") - STEP, False)])
def test_contact_on_activ_beside_gate(gap, ok):
    a = rule("Cnt_a")
    shapes = [box(ACTIV, 0, 0, 1000, 600), box(CONT, 300, 220, 300 + a, 220 + a, "S"),
              box(METAL1, 300, 100, 300 + a, 700, "S"), box(GATPOLY, 300 + a + gap, -180, 430 + a + gap, 780, "G")]
    assert findings(shapes) == ([] if ok else ["Cnt.f"])


# Via1 on a generated cell, and cut sizes

def tinv(tmpl):
    r = recipe("TINV_X1")
    return make_cell(r.NAME, r.devices(), r.PINS, tmpl)


def test_claimed_via1_is_drawn_at_the_cut_size(tmpl):
    cell = tinv(tmpl)
    cell.place()
    cell.claim_node("Z", core.NODE_VIA1, 1, 4)
    cell.route()
    shapes = cell.shapes()
    vias = [s for s in shapes if s.layer == VIA1]
    assert [(v.x1 - v.x0, v.y1 - v.y0) for v in vias] == [(rule("V1_a"), rule("V1_a"))]
    assert findings(shapes) == []
    vias[0].x1 -= STEP
    vias[0].y1 -= STEP
    assert refused(shapes, "V1.a") == ["V1.a"]


def test_router_keeps_via1_off_the_cell_edge(tmpl):
    cell = inverter(tmpl)
    cell.place()
    last = cell.info().columns - 1
    for column in (0, last):
        with pytest.raises(core.BoskError, match="within 0.105 um of the cell edge"):
            cell.try_node("Y", core.NODE_VIA1, column, 4)


BOUNDARY = core.LAYER_BOUNDARY


@pytest.mark.parametrize("layer, keep", [(METAL2, 105), (VIA1, 110), (METAL1, 90), (GATPOLY, 90), (ACTIV, 105)])
@pytest.mark.parametrize("side", ["left", "right"])
def test_shape_near_the_cell_edge_is_refused(layer, keep, side):
    width, size = 4800, 400
    x0 = keep if side == "left" else width - keep - size
    at_keep = [box(BOUNDARY, 0, 0, width, 3780), box(layer, x0, 1000, x0 + size, 1400, "N")]
    assert "abutment" not in findings(at_keep)
    shift = -STEP if side == "left" else STEP
    past = [box(BOUNDARY, 0, 0, width, 3780), box(layer, x0 + shift, 1000, x0 + size + shift, 1400, "N")]
    assert "abutment" in findings(past)


def test_router_keeps_metal2_and_via1_out_of_the_rail_band(tmpl):
    # a wire on the row beside a rail reaches 0.32 um of its centre, inside the 0.145 um rail via pad and M2.b
    cell = inverter(tmpl)
    cell.place()
    for kind in (core.NODE_METAL2, core.NODE_VIA1):
        for row in (0, 1, 8, 9):
            with pytest.raises(core.BoskError, match="within 0.355 um of a rail centre"):
                cell.try_node("Y", kind, 1, row)
    for row in (2, 7):
        cell.try_node("Y", core.NODE_METAL2, 1, row)


def test_double_height_keeps_metal2_off_the_middle_rail():
    r = recipe("EBUF_X8")
    cell = make_cell(r.NAME, r.devices(), r.PINS, template.load(core.ROOT / "templates" / "double.json"))
    cell.place()
    for row in (8, 9, 10, 17):
        with pytest.raises(core.BoskError, match="within 0.355 um of a rail centre"):
            cell.try_node("Z", core.NODE_METAL2, 3, row)
    for row in (7, 11, 16):
        cell.try_node("Z", core.NODE_METAL2, 3, row)


@pytest.mark.parametrize("layer, keep", [(METAL2, 105), (VIA1, 110)])
@pytest.mark.parametrize("side", ["bottom", "top"])
def test_metal2_and_via1_near_the_top_or_bottom_edge_are_refused(layer, keep, side):
    height, size = 3780, 400
    y0 = keep if side == "bottom" else height - keep - size
    at_keep = [box(BOUNDARY, 0, 0, 4800, height), box(layer, 1000, y0, 1400, y0 + size, "N")]
    assert "abutment" not in findings(at_keep)
    shift = -STEP if side == "bottom" else STEP
    past = [box(BOUNDARY, 0, 0, 4800, height), box(layer, 1000, y0 + shift, 1400, y0 + size + shift, "N")]
    assert "abutment" in findings(past)


def test_metal1_may_reach_the_top_edge_beside_the_rail():
    shapes = [box(BOUNDARY, 0, 0, 4800, 3780), box(METAL1, 1000, 3500, 1400, 3780, "VDD")]
    assert "abutment" not in findings(shapes)


def test_shape_outside_the_boundary_is_refused():
    shapes = [box(BOUNDARY, 0, 0, 4800, 3780), box(METAL1, 5000, 1000, 5400, 1400, "N")]
    assert "abutment" in findings(shapes)


def test_shape_across_the_whole_width_keeps_no_edge_room():
    shapes = [box(BOUNDARY, 0, 0, 4800, 3780), box(METAL1, 0, 3630, 4800, 3930, "VDD")]
    assert "abutment" not in findings(shapes)


def test_small_contact_is_refused():
    shapes = poly_contact(0, 0)
    shapes[0].x1 -= STEP
    shapes[0].y1 -= STEP
    assert "Cnt.a" in findings(shapes)


def test_touching_contacts_are_refused():
    shapes = poly_contact(0, 0)
    a = rule("Cnt_a")
    shapes.append(box(CONT, a, 0, 2 * a, a, "A"))
    shapes.append(box(METAL1, 0, 0, 3 * a, a, "A"))
    assert "Cnt.a" in findings(shapes)


# Widths and necks

@pytest.mark.parametrize("layer, width, name", [(ACTIV, "Act_a", "Act.a"), (GATPOLY, "Gat_a", "Gat.a"),
                                                (METAL1, "M1_a", "M1.a"), (METAL2, "Mn_a", "M2.a")])
@pytest.mark.parametrize("order", [1, -1])
def test_width(layer, width, name, order):
    w = rule(width)
    accepted = box(layer, 0, 0, w, 900, "A")
    narrow = box(layer, 3000, 0, 3000 + 900, w - STEP, "A")
    assert findings([accepted]) == []
    assert findings([accepted, narrow][::order]) == [name]


def test_narrow_fill_inside_a_wider_body_is_accepted():
    # a notch fill thinner than M1.a between two wires of one net
    shapes = [box(METAL1, 0, 0, 600, 160, "A"), box(METAL1, 0, 260, 600, 420, "A"), box(METAL1, 0, 160, 600, 260, "A")]
    assert findings(shapes) == []


def test_rectangles_meeting_at_a_corner_are_refused():
    shapes = [box(METAL1, 0, 0, 160, 600, "A"), box(METAL1, 160, 600, 320, 1200, "A")]
    assert findings(shapes) == ["M1.a"]
    shapes.append(box(METAL1, 0, 440, 320, 760, "A"))
    assert findings(shapes) == []


def test_corner_touch_on_a_bar_is_a_concave_corner():
    # a poly filler above a wire and another beside it meet at one point, which the wire makes a plain corner
    shapes = [box(METAL1, 0, 160, 400, 400, "A"), box(METAL1, 400, -100, 600, 160, "A")]
    assert findings(shapes) == ["M1.a"]
    shapes.append(box(METAL1, -200, -100, 1000, 160, "A"))
    assert findings(shapes) == []


@pytest.mark.parametrize("offset, ok", [(140, True), (140 + STEP, False)])
def test_shared_edge_narrower_than_the_width_is_refused(offset, ok):
    # the shared edge is 300 - offset long
    shapes = [box(METAL1, 0, 0, 600, 300, "A"), box(METAL1, 600, offset, 1200, offset + 300, "A")]
    assert findings(shapes) == ([] if ok else ["M1.a"])


def test_diagonal_overlap_neck_is_refused():
    # corners (380, 400) and (400, 300) are 0.102 um apart
    shapes = [box(METAL1, 0, 0, 400, 400, "A"), box(METAL1, 380, 300, 780, 700, "A")]
    assert findings(shapes) == ["M1.a"]


# Metal enclosure of cuts with an endcap on two opposite sides

def contact_under_metal(endcap):
    a, d = rule("Cnt_a"), rule("Cnt_d")
    return [box(CONT, 0, 0, a, a, "A"), box(GATPOLY, -d, -d, a + d, a + d, "A"), box(METAL1, -600, -endcap, a, a + endcap, "A")]


def via_under_metal(endcap, metal):
    a, c, c2 = rule("V1_a"), rule("V1_c"), rule("Mn_c")
    m1 = (-600, -endcap, a + c, a + endcap) if metal == METAL1 else (-600, -rule("V1_c1"), a + c, a + rule("V1_c1"))
    m2 = (-600, -endcap, a + c2, a + endcap) if metal == METAL2 else (-600, -rule("Mn_c1"), a + c2, a + rule("Mn_c1"))
    return [box(VIA1, 0, 0, a, a, "A"), box(METAL1, *m1, "A"), box(METAL2, *m2, "A")]


@pytest.mark.parametrize("endcap, ok", [(rule("M1_c1"), True), (rule("M1_c1") - STEP, False)])
def test_metal1_endcap_over_contact(endcap, ok):
    assert findings(contact_under_metal(endcap)) == ([] if ok else ["M1.c1"])


def test_contact_not_covered_by_metal1_is_refused():
    shapes = contact_under_metal(rule("M1_c1"))
    shapes[2].x1 -= STEP
    assert findings(shapes) == ["M1.c"]


@pytest.mark.parametrize("metal, endcap, name", [(METAL1, "V1_c1", "V1.c1"), (METAL2, "Mn_c1", "M2.c1")])
@pytest.mark.parametrize("short", [0, STEP])
def test_via_endcap(metal, endcap, name, short):
    assert findings(via_under_metal(rule(endcap) - short, metal)) == ([name] if short else [])


@pytest.mark.parametrize("metal, side, name", [(METAL1, "V1_c", "V1.c"), (METAL2, "Mn_c", "M2.c")])
def test_via_side_enclosure(metal, side, name):
    shapes = via_under_metal(rule("V1_c1" if metal == METAL1 else "Mn_c1"), metal)
    target = shapes[1] if metal == METAL1 else shapes[2]
    assert target.x1 - shapes[0].x1 == rule(side)
    target.x1 -= STEP
    assert findings(shapes) == [name]


# Implants and wells

def implant_case(kind, short=None):
    """Activ of one kind with pSD and NWell at their limits; short names the rule to miss by one step."""
    activ = box(ACTIV, 0, 0, 1000, 500)

    def less(name):
        return rule(name) - (STEP if short == name else 0)

    if kind == "p_in_well":
        return [activ, grown(PSD, activ, less("pSD_c")), grown(NWELL, activ, less("NW_c"))]
    if kind == "p_in_substrate":
        return [activ, grown(PSD, activ, less("pSD_c1")), box(NWELL, 1000 + less("NW_f"), -500, 3000, 1000)]
    if kind == "n_in_well":
        return [activ, grown(NWELL, activ, less("NW_e")), box(PSD, 1000 + less("pSD_d1"), 0, 1500, 500)]
    return [activ, box(NWELL, 1000 + less("NW_d"), -500, 3000, 1000), box(PSD, -less("pSD_d") - 500, 0, -less("pSD_d"), 500)]


@pytest.mark.parametrize("kind, limits", [
    ("p_in_well", [("pSD_c", "pSD.c"), ("NW_c", "NW.c")]),
    ("p_in_substrate", [("pSD_c1", "pSD.c1"), ("NW_f", "NW.f")]),
    ("n_in_well", [("NW_e", "NW.e"), ("pSD_d1", "pSD.d1")]),
    ("n_in_substrate", [("NW_d", "NW.d"), ("pSD_d", "pSD.d")]),
])
def test_implant_limits(kind, limits):
    assert findings(implant_case(kind)) == []
    for value, name in limits:
        assert findings(implant_case(kind, value)) == [name], value


def test_pmos_activ_past_the_psd_edge_of_a_generated_cell_is_refused(inverter_shapes):
    pmos = [s for s in inverter_shapes if s.layer == ACTIV and 1800 < s.y0 < 3000]
    psd = [s for s in inverter_shapes if s.layer == PSD and s.y0 > 1000]
    assert pmos and len(psd) == 1
    psd[0].x0 = min(s.x0 for s in pmos) - rule("pSD_c") + STEP
    assert findings(inverter_shapes) == ["pSD.c"]


# Areas

@pytest.mark.parametrize("layer, area, name, side", [(METAL1, "M1_d", "M1.d", 300), (METAL2, "Mn_d", "M2.d", 380)])
def test_area(layer, area, name, side):
    height = -(-rule(area) // side)
    assert findings([box(layer, 0, 0, side, height, "A")]) == []
    assert findings([box(layer, 0, 0, side, height - STEP, "A")]) == [name]


def test_area_counts_overlap_once():
    # 120000 nm2 drawn, 88500 nm2 covered
    shapes = [box(METAL1, 0, 0, 300, 200, "A"), box(METAL1, 0, 95, 300, 295, "A")]
    assert findings(shapes) == ["M1.d"]


# Spacings

SPACED = [(ACTIV, "Act_b", "Act.b", 300), (GATPOLY, "Gat_b", "Gat.b", 200), (METAL1, "M1_b", "M1.b", 300),
          (METAL2, "Mn_b", "M2.b", 400)]


@pytest.mark.parametrize("layer, space, name, side", SPACED)
@pytest.mark.parametrize("short", [0, STEP])
def test_space_between_nets(layer, space, name, side, short):
    gap = rule(space) - short
    shapes = [box(layer, 0, 0, side, 500, "A"), box(layer, side + gap, 0, 2 * side + gap, 500, "B")]
    assert findings(shapes) == ([name] if short else [])


@pytest.mark.parametrize("layer, space, name, side", SPACED[1:])
def test_touching_nets_are_refused(layer, space, name, side):
    shapes = [box(layer, 0, 0, side, 500, "A"), box(layer, side, 0, 2 * side, 500, "B")]
    assert findings(shapes) == [name]


@pytest.mark.parametrize("short", [0, STEP])
def test_space_to_rail(short):
    gap = rule("M1_e") - short
    shapes = [box(METAL1, 0, -220, 2000, 220, "VSS"), box(METAL1, 500, 220 + gap, 800, 620 + gap, "A")]
    assert findings(shapes) == (["M1.e"] if short else [])


def test_wide_pad_is_no_rail():
    gap = rule("M1_b")
    shapes = [box(METAL1, 0, 0, 400, 600, "A"), box(METAL1, 400 + gap, 0, 700 + gap, 400, "B"),
              box(METAL1, 3000, 0, 3300, 400, "C")]
    assert findings(shapes) == []


@pytest.mark.parametrize("short, filled, found", [(0, False, []), (STEP, False, ["M1.b"]), (STEP, True, [])])
def test_gap_within_a_net(short, filled, found):
    gap = rule("M1_b") - short
    shapes = [box(METAL1, 0, 0, 300, 500, "A"), box(METAL1, 300 + gap, 0, 600 + gap, 500, "A")]
    if filled:
        shapes.append(box(METAL1, 200, 0, 400 + gap, 500, "A"))
    assert findings(shapes) == found


@pytest.mark.parametrize("cut, space, name", [(CONT, "Cnt_b", "Cnt.b"), (VIA1, "V1_b", "V1.b")])
@pytest.mark.parametrize("short", [0, STEP])
def test_cuts_apart(cut, space, name, short):
    gap = rule(space) - short
    if cut == CONT:
        a, c = rule("Cnt_a"), rule("Cnt_c")
        shapes = [box(CONT, 0, 0, a, a, "A"), box(CONT, a + gap, 0, 2 * a + gap, a, "A"),
                  box(ACTIV, -c, -c, 2 * a + gap + c, a + c), box(METAL1, -50, 0, 2 * a + gap + 50, a, "A")]
    else:
        a = rule("V1_a")
        shapes = [box(VIA1, 0, 0, a, a, "A"), box(VIA1, a + gap, 0, 2 * a + gap, a, "A"),
                  box(METAL1, -50, -10, 2 * a + gap + 50, a + 10, "A"), box(METAL2, -50, -200, 2 * a + gap + 50, a + 200, "A")]
    assert findings(shapes) == ([name] if short else [])


# Bad input

def raw(shapes, count, tmpl=TEMPLATE):
    return core.lib().bosk_check_shapes(ctypes.byref(tmpl) if tmpl is not None else None, shapes, count)


def test_null_template_is_refused():
    array = (core.Shape * 1)(box(METAL1, 0, 0, 300, 300, "A"))
    assert raw(array, 1, None) == 1
    assert "template" in core.lib().bosk_last_error().decode()


def test_null_list_is_refused():
    assert raw(None, 0) == 1
    assert "null" in core.lib().bosk_last_error().decode()


def test_empty_list_is_refused():
    array = (core.Shape * 1)(box(METAL1, 0, 0, 300, 300, "A"))
    assert raw(array, 0) == 1
    assert "empty" in core.lib().bosk_last_error().decode()


def test_negative_count_is_refused():
    array = (core.Shape * 1)(box(METAL1, 0, 0, 300, 300, "A"))
    assert raw(array, -1) == 1
    assert "negative" in core.lib().bosk_last_error().decode()


@pytest.mark.parametrize("layer", [-1, core.LAYER_BOUNDARY + 1, 1000])
def test_unknown_layer_is_refused(layer):
    with pytest.raises(core.BoskError, match="unknown layer") as info:
        core.check_shapes([box(METAL1, 0, 0, 300, 300, "A"), box(layer, 0, 0, 300, 300)], TEMPLATE)
    assert info.value.status == "argument"


@pytest.mark.parametrize("coords", [(300, 0, 0, 300), (0, 300, 300, 0)])
def test_inverted_rectangle_is_refused(coords):
    with pytest.raises(core.BoskError, match="inverted") as info:
        core.check_shapes([box(METAL1, *coords, "A")], TEMPLATE)
    assert info.value.status == "argument"


def test_coordinate_beyond_a_metre_is_refused():
    with pytest.raises(core.BoskError, match="coordinate") as info:
        core.check_shapes([box(METAL1, 0, 0, 300, 2_000_000_000, "A")], TEMPLATE)
    assert info.value.status == "argument"


def test_count_above_the_limit_is_refused():
    array = (core.Shape * 1)(box(METAL1, 0, 0, 300, 300, "A"))
    assert raw(array, 1_000_001) == 1
    assert "above" in core.lib().bosk_last_error().decode()


def test_list_past_the_work_limit_fails():
    # every rectangle meets every other, so the pairs exceed the comparison limit
    shapes = [box(METAL1, 0, 0, 300, 300, f"N{k}") for k in range(5000)]
    with pytest.raises(core.BoskError, match="rectangle comparisons") as info:
        core.check_shapes(shapes, TEMPLATE)
    assert info.value.status == "internal"


def test_findings_past_the_limit_are_counted_as_at_least():
    shapes = [box(METAL1, 1000 * k, 0, 1000 * k + 200, 200, "A") for k in range(1200)]
    with pytest.raises(core.BoskError) as info:
        core.check_shapes(shapes, TEMPLATE)
    lines = str(info.value).splitlines()
    assert lines[0].endswith(" and at least 999 more")
    assert len(lines) == 1001


def test_coinciding_contacts_of_two_nets_are_refused():
    shapes = poly_contact(0, 0, "A")
    shapes.append(box(CONT, 0, 0, rule("Cnt_a"), rule("Cnt_a"), "B"))
    assert "Cnt.b" in findings(shapes)


def test_repeated_rectangles_are_checked_once(tmpl):
    r = recipe("TINV_X1")
    cell = make_cell(r.NAME, r.devices(), r.PINS, tmpl)
    cell.generate()
    shapes = cell.shapes() * 40
    start = time.perf_counter()
    assert findings(shapes) == []
    assert time.perf_counter() - start < 0.5


def test_refused_cell_keeps_no_layout(tmpl):
    # a lone claimed Metal2 node is below the Metal2 area rule
    cell = tinv(tmpl)
    cell.place()
    cell.claim_node("WALL", core.NODE_METAL2, 1, 6)
    with pytest.raises(core.BoskError, match=r"^cell TINV_X1: geometry guarantee: M2\.d .* at \(0\.720, 2\.520\) um") as info:
        cell.route()
    assert info.value.status == "rule"
    with pytest.raises(core.BoskError, match="has no layout") as info:
        cell.shapes()
    assert info.value.status == "state"


# Generated cells

def test_tinv_has_no_finding(tmpl):
    r = recipe("TINV_X1")
    cell = make_cell(r.NAME, r.devices(), r.PINS, tmpl)
    cell.generate()
    assert findings(cell.shapes()) == []


def test_hundred_columns_check_quickly(tmpl):
    r = recipe("TINV_X1")
    cell = make_cell(r.NAME, r.devices(), r.PINS, tmpl)
    cell.generate()
    width = cell.info().width
    copies = 15
    shapes = []
    for k in range(copies):
        for s in cell.shapes():
            shapes.append(core.Shape(s.layer, s.x0 + k * width, s.y0, s.x1 + k * width, s.y1, s.net, s.text))
    assert copies * cell.info().columns >= 100
    start = time.perf_counter()
    assert findings(shapes) == []
    assert time.perf_counter() - start < 0.5


# Rail via band: the block's rail via stack lays a Metal2 pad 0.145 um either side of each rail centre, and M2.b
# keeps 0.21 um from it

BAND = 145 + 210
PIN = core.LAYER_METAL1_PIN


@pytest.mark.parametrize("layer", [METAL2, VIA1])
@pytest.mark.parametrize("rail", [0, 3780])
def test_rail_band_edge(layer, rail):
    size = 400
    for shift, inside in ((0, False), (STEP, True)):
        y0 = rail + BAND - shift if rail == 0 else rail - BAND - size + shift
        shapes = [box(BOUNDARY, 0, 0, 4800, 3780), box(layer, 1000, y0, 1400, y0 + size, "N")]
        assert ("rail" in findings(shapes)) == inside, (shift, finding_lines(shapes))


def test_rail_band_of_the_middle_rail():
    for y0, inside in ((3780 + BAND, False), (3780 + BAND - STEP, True), (3780 - BAND - 400, False), (3780 - BAND - 400 + STEP, True)):
        shapes = [box(BOUNDARY, 0, 0, 4800, 7560), box(METAL2, 1000, y0, 1400, y0 + 400, "N")]
        assert ("rail" in findings(shapes)) == inside, y0


# Pin access: the Metal1 takes a Via1 pad (0.29 um) at every x over one 0.42 um Metal2 track pitch, and the Via1's
# Metal2 with a wire long enough for M2.d (0.36 um either side) keeps M2.b from other nets

def pin(x0, y0, width, height, net="A"):
    return [box(PIN, x0, y0, x0 + width, y0 + height, net), box(METAL1, x0, y0, x0 + width, y0 + height, net)]


def pin_findings(shapes):
    return [line for line in finding_lines([box(BOUNDARY, 0, 0, 4800, 3780)] + shapes) if line.startswith("pin access")]


def test_pin_just_wide_and_tall_enough():
    assert pin_findings(pin(1000, 1520, 710, 290)) == []
    assert len(pin_findings(pin(1000, 1520, 705, 290))) == 1
    assert len(pin_findings(pin(1000, 1520, 710, 285))) == 1
    assert "pin A Metal1 0.705 x 0.290 um" in pin_findings(pin(1000, 1520, 705, 290))[0]


@pytest.mark.parametrize("side", ["left", "right", "below", "above"])
def test_metal2_of_another_net_beside_the_pin_room(side):
    # pin 0.77 x 0.32 um centred at y = 1.68 um: its room runs x 1.03 to 1.74 um and y 1.32 to 2.04 um
    room = (1030, 1320, 1740, 2040)
    for gap, found in ((210, False), (205, True)):
        if side == "left":
            wire = box(METAL2, room[0] - gap - 200, 1000, room[0] - gap, 2400, "B")
        elif side == "right":
            wire = box(METAL2, room[2] + gap, 1000, room[2] + gap + 200, 2400, "B")
        elif side == "below":
            wire = box(METAL2, 500, room[1] - gap - 200, 2400, room[1] - gap, "B")
        else:
            wire = box(METAL2, 500, room[3] + gap, 2400, room[3] + gap + 200, "B")
        lines = pin_findings(pin(1000, 1520, 770, 320) + [wire])
        assert bool(lines) == found, (gap, lines)
        if found:
            assert "pin A has Metal2 of net B 0.205 um from its Via1 room" in lines[0]


def test_metal2_of_the_pin_net_may_use_the_room():
    assert pin_findings(pin(1000, 1520, 770, 320) + [box(METAL2, 1000, 1000, 1200, 2400, "A")]) == []


def test_pin_room_in_the_rail_band():
    # the room reaches 0.36 um below the pin's centre, so a pin centred at y = 0.715 um meets the band's edge
    assert pin_findings(pin(1000, 715 - 160, 770, 320)) == []
    lines = pin_findings(pin(1000, 710 - 160, 770, 320))
    assert len(lines) == 1 and "within 0.355 um of a rail centre" in lines[0]


def test_pin_room_beside_the_cell_edge():
    # a pin 0.77 um wide gives its room back 0.03 um on each side, so a pin from x = 0.075 um keeps 0.105 um
    assert pin_findings(pin(75, 1520, 770, 320)) == []
    lines = pin_findings(pin(70, 1520, 770, 320))
    assert len(lines) == 1 and "of the cell edge" in lines[0]


def test_rail_pin_is_no_signal_pin():
    shapes = [box(BOUNDARY, 0, 0, 4800, 3780), box(PIN, 0, -220, 4800, 220, "VSS"), box(METAL1, 0, -220, 4800, 220, "VSS")]
    assert [line for line in finding_lines(shapes) if line.startswith("pin access")] == []


def test_generated_pin_without_room_is_refused(tmpl):
    r = recipe("TINV_X1")
    cell = make_cell(r.NAME, r.devices(), r.PINS, tmpl)
    cell.generate()
    shapes = cell.shapes()
    assert findings(shapes) == []
    a = next(s for s in shapes if s.layer == PIN and s.net == b"A")
    cx, cy = (a.x0 + a.x1) // 2, (a.y0 + a.y1) // 2
    lines = pin_findings(shapes + [box(METAL2, cx - 100, cy - 400, cx + 100, cy + 400, "INTRUDER")])
    assert len(lines) == 1 and lines[0].startswith("pin access pin A has Metal2 of net INTRUDER")


# Ties: a tie centred on a rail may run to the cell's side, where it meets its neighbour's tie

def test_tie_on_a_rail_may_reach_the_side():
    shapes = [box(BOUNDARY, 0, 0, 4800, 7560), box(ACTIV, 0, 3630, 2000, 3930, "VDD"), box(ACTIV, 2300, 3630, 4800, 3930, "VDD")]
    assert "abutment" not in findings(shapes)
    off_rail = [box(BOUNDARY, 0, 0, 4800, 7560), box(ACTIV, 0, 3635, 2000, 3935, "VDD")]
    assert "abutment" in findings(off_rail)
