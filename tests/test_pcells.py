"""Parameterised shapes"""

import pytest

from kodal import pcells
from kodal.rules import value


def licons(shapes):
    return shapes.region("licon").count()


def two_contact_width():
    """Diffusion width at which a second licon just fits in a contact column."""
    return 2 * value("licon_size") + value("licon_space") + 2 * value("licon_diff_enclosure")


def test_second_diffusion_contact_appears_where_it_fits():
    edge = two_contact_width()
    for width, expected in ((edge - 0.01, 1), (edge, 2), (edge + 0.01, 2)):
        chain = pcells.fet_chain(0.0, [0.15], width, 0.0, 0.69)
        print(f"width {width:.3f} um: {licons(chain.shapes)} licons on {len(chain.contacts)} contacts")
        assert licons(chain.shapes) == expected * len(chain.contacts)


def test_chain_places_contacts_on_every_source_and_drain():
    chain = pcells.fet_chain(0.0, [0.15, 0.15, 1.2], 0.42, 0.235, 0.69)
    assert len(chain.contacts) == 4
    assert chain.contacts[1] - chain.contacts[0] == pytest.approx(0.69)
    assert chain.contacts[3] - chain.contacts[2] == pytest.approx(1.2 + 2 * (value("licon_gate_space") + value("licon_size") / 2))


def test_wider_gate_keeps_its_diffusion_past_the_poly():
    chain = pcells.fet_chain(0.0, [0.15, 1.2], [0.42, 0.62], 0.0, 0.69)
    centre, length = chain.gates[1]
    wide = [polygon.bbox() for polygon in chain.shapes.region("diff").each() if polygon.bbox().top == pcells.units(0.62)]
    assert pcells.units(centre - length / 2) - wide[0].left >= pcells.units(value("diff_past_poly"))


def test_poly_pad_doubles_its_contact_when_long_enough():
    single = pcells.poly_contact(0.0, 0.0)
    double = pcells.poly_contact(0.0, 0.0, across=0.63)
    assert (licons(single), licons(double)) == (1, 2)


def test_via_stack_reaches_met2():
    stack = pcells.via_stack(0.0, 0.0)
    assert all(not stack.region(layer).is_empty() for layer in ("mcon", "met1", "via", "met2"))


def test_fingers_split_by_band():
    assert pcells.fingers(1.26, 0.98) == (2, pytest.approx(0.63))
    assert pcells.fingers(0.42, 0.65) == (1, pytest.approx(0.42))


def test_well_tie_holds_contacts_inside_its_implant():
    tie = pcells.well_tie(0.0, 0.0, 1.0, "psdm")
    assert licons(tie) == 2
    assert (tie.region("tap") - tie.region("psdm")).is_empty()


def test_mcon_pad_stands_on_its_own_li1():
    shapes = pcells.mcon_pad(1.0, 2.0)
    assert not shapes.region("mcon").is_empty()
    assert (shapes.region("mcon") - shapes.region("li1")).is_empty()
    assert (shapes.region("mcon") - shapes.region("met1")).is_empty()
