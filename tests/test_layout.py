"""layout/draw.py's res_high_po segment (res_hpo), drawn alone at two body lengths of the bank's
resistors (29 and 100.25 um): each head's licon lies inside the poly by the kit's licon.8 (0.05 um) and
inside npc by its licon.15 (0.1 um). The KLayout deck that signoff runs (sky130A_mr.drc) has no
licon.15; the drawn core's DRC is signoff's (signoff/core.toml)."""
import os
import sys

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import draw  # noqa: E402


def grown(polys, d):
    return gdstk.offset(polys, d, join="miter")


@pytest.mark.parametrize("l", [29.0, 100.25])
@pytest.mark.parametrize("lay, enc", [("poly", 0.05), ("npc", 0.1)])
def test_res_hpo_head_licons_are_enclosed(l, lay, enc):
    c = gdstk.Cell("seg")
    draw.res_hpo(c, 10.0, 5.0, l)
    by = {name: c.get_polygons(layer=draw.L[name][0], datatype=draw.L[name][1]) for name in ("licon", lay)}
    assert len(by["licon"]) == 2
    outside = gdstk.boolean(grown(by["licon"], enc - 0.001), by[lay], "not")
    assert not outside, f"a head's licon is less than {enc} um inside {lay}"
