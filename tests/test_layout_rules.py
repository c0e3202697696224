# ------------------------------------------------------------------------------
# test_layout_rules.py: implant rules of the drawn array
# ------------------------------------------------------------------------------
# The kit's rules nsd.5a and psd.5a: n+ and p+ implant enclose diffusion and
# tap by 0.125 um, except where diffusion butts tap. The KLayout deck and the
# Magic rules that the sign-off run applies to the array hold no such rule, so
# they are measured here on the layout that `make layout` writes.
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import unit_array  # noqa: E402

RULES = {"nsd.5a": "nsdm", "psd.5a": "psdm"}
ENCLOSURE = 0.125   # um, both rules


def misses(layout, top):
    """Each rule's markers, as their centres."""
    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*unit_array.LAYERS[name]))).merged()

    d = int(round(ENCLOSURE / layout.dbu))
    diff, tap = region("diff"), region("tap")
    found = {}
    for rule, name in RULES.items():
        implant = region(name)
        markers = db.Region()
        for inside, other in ((diff, tap), (tap, diff)):
            pairs = implant.enclosing_check(inside & implant, d, False, db.Metrics.Euclidian)
            markers += pairs.polygons() - other.sized(d)   # the rule spares butting edges
        found[rule] = [p.bbox().center().to_dtype(layout.dbu) for p in markers.merged().each()]
    return found


def test_implant_encloses_diffusion_and_tap():
    for rule, centres in misses(*unit_array.build()).items():
        assert not centres, f"{rule}: {len(centres)} at {', '.join(map(str, centres[:3]))}"
