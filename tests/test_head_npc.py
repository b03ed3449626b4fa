"""npc round every poly licon of the drawn blocks: the kit's rule licon.15, 0.1 um on each side.

The sign-off's DRC did not report a poly licon 50 nm short of npc: the kit's KLayout deck that it
runs holds npc round a poly licon only inside the core area (licon.6), so the drawings are read
here. The offset head contact of an end finger stands past the finger's edge, and the npc must
follow it.
"""
import importlib

import gdstk
import pytest

from layout.units import LICON, NPC, POLY

BLOCKS = ("stage1", "stage2", "miller", "cmfb", "bias", "feedback", "mux", "swap")
ENCLOSURE = 0.1


def shapes(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def short_of_npc(cell):
    """Centres (um) of the poly licons that npc does not enclose by ENCLOSURE on every side."""
    npc = shapes(cell, NPC)
    poly = shapes(cell, POLY)
    found = []
    for licon in shapes(cell, LICON):
        (x0, y0), (x1, y1) = licon.bounding_box()
        centre = ((x0 + x1) / 2, (y0 + y1) / 2)
        if not any(polygon.contain(centre) for polygon in poly):
            continue
        grown = gdstk.rectangle((x0 - ENCLOSURE, y0 - ENCLOSURE), (x1 + ENCLOSURE, y1 + ENCLOSURE))
        if gdstk.boolean(grown, npc, "not", precision=1e-4):
            found.append((round(centre[0], 3), round(centre[1], 3)))
    return found


def head(cell, x, npc_left):
    """A poly head at x with one licon and an npc from npc_left to 1 um right of the licon."""
    cell.add(gdstk.rectangle((x - 0.25, 0), (x + 0.25, 1), layer=POLY[0], datatype=POLY[1]))
    cell.add(gdstk.rectangle((x - 0.085, 0.4), (x + 0.085, 0.57), layer=LICON[0], datatype=LICON[1]))
    cell.add(gdstk.rectangle((npc_left, 0.2), (x + 1, 0.8), layer=NPC[0], datatype=NPC[1]))


@pytest.mark.parametrize("short_first", [True, False])
def test_a_licon_short_by_fifty_nanometres_is_found(short_first):
    cell = gdstk.Cell("heads")
    lefts = [-0.135, -0.185] if short_first else [-0.185, -0.135]
    for x, left in zip((0.0, 5.0), lefts):
        head(cell, x, x + left)
    assert short_of_npc(cell) == [(0.0 if short_first else 5.0, 0.485)]


def test_a_licon_on_diffusion_is_not_read():
    cell = gdstk.Cell("diffusion")
    cell.add(gdstk.rectangle((0, 0), (0.17, 0.17), layer=LICON[0], datatype=LICON[1]))
    assert short_of_npc(cell) == []


def test_a_block_without_npc_is_found():
    cell = gdstk.Cell("bare")
    head(cell, 0.0, -0.185)
    cell.remove(*shapes(cell, NPC))
    assert short_of_npc(cell) == [(0.0, 0.485)]


@pytest.mark.parametrize("block", BLOCKS)
def test_npc_encloses_every_poly_licon(block):
    cell = importlib.import_module(f"layout.alcentro_{block}").draw()
    assert any(shapes(cell, LICON)), f"{block} drew no licon"
    assert short_of_npc(cell) == []
