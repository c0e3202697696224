# ------------------------------------------------------------------------------
# test_layout_rules.py: implant rules of the drawn array
# ------------------------------------------------------------------------------
# The kit's rules nsd.5a and psd.5a: n+ and p+ implant enclose diffusion and
# tap by 0.125 um, except where diffusion butts tap. The KLayout deck and the
# Magic rules that the sign-off run applies to the array hold no such rule, so
# it is measured here on the GDS that `make layout` draws.
import os
import subprocess
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
ENCLOSURE = 0.125   # um, nsd.5a and psd.5a
IMPLANTS = {"nsd.5a": (93, 44), "psd.5a": (94, 20)}
DIFF, TAP = (65, 20), (65, 44)


def draw(folder):
    gds = folder / "unit_array.gds"
    python = os.environ.get("PYTHON_EXE", "python3")
    subprocess.run([python, str(ROOT / "layout/unit_array.py"), "--gds", str(gds)],
                   check=True, cwd=ROOT)
    return gds


def misses(gds):
    """Markers of each implant rule, as the rule's name and the markers' centres."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    d = int(round(ENCLOSURE / layout.dbu))
    diff, tap = region(DIFF), region(TAP)
    found = {}
    for rule, layer in IMPLANTS.items():
        implant = region(layer)
        markers = db.Region()
        for inside, other in ((diff, tap), (tap, diff)):
            pairs = implant.enclosing_check(inside & implant, d, False, db.Metrics.Euclidian)
            markers += pairs.polygons() - other.sized(d)
        found[rule] = [p.bbox().center().to_dtype(layout.dbu) for p in markers.merged().each()]
    return found


def test_implant_encloses_diffusion_and_tap(tmp_path):
    found = misses(draw(tmp_path))
    assert set(found) == set(IMPLANTS)
    for rule, centres in found.items():
        assert not centres, f"{rule}: {len(centres)} at {', '.join(map(str, centres[:3]))}"
