"""lclayout technology module for IHP SG13G2 (thin-oxide lv devices), scarp-shift.

Loaded by lclayout (its own venv, klayout 0.28) with ``--tech``. Every number comes
from the kit's files through :mod:`scarpshift.tech` (rule values from the kit's
``sg13g2_tech_default.json``, layer numbers from ``sg13g2.lyp``, row height, site
and rail width from the kit's standard-cell LEF); nothing is retyped here. Values are
in lclayout's data-base unit, 1 nm.

What lclayout draws is completed by ``scarpshift.lclayout.post`` (klayout.db, in the
project venv): NWell as the kit's rows draw it, pSD, rail taps, pin texts and purposes,
cell width rounded to whole sites. lclayout's own wells and well taps are therefore
switched off here (see ``_NO_TAP``), and its nwell/pdiffusion go to scratch layers that
the post-process reads and removes.
"""
import math
import os
import sys

from lclayout.layout.layers import *  # noqa: F401,F403  (l_metal1, l_poly, ...)
from lclayout.writer.gds_writer import GdsWriter

# lclayout loads this file without __file__; the runner (scarpshift.lclayout.run) says
# where the project's sources are.
_SRC = os.environ.get("SCARPSHIFT_SRC")
if not _SRC or not os.path.isdir(os.path.join(_SRC, "scarpshift")):
    raise RuntimeError("tech/sg13g2_lclayout.py: set SCARPSHIFT_SRC to the project's src/ folder "
                       "(scarpshift.lclayout.run does this)")
if _SRC not in sys.path:
    sys.path.insert(0, _SRC)
from scarpshift import tech as _kit  # noqa: E402  (stdlib only: no klayout 0.30 needed)

# Scratch layers for the post-process (not kit layers; removed before anything else sees the GDS).
SCRATCH_PDIFF = (1001, 0)
SCRATCH_NWELL = (1002, 0)


def _nm(um: float) -> int:
    return int(round(um * 1000))


def _r(name: str) -> int:
    return _nm(_kit.rule(name))


def _up(v: int, step: int) -> int:
    return int(math.ceil(v / step)) * step


db_unit = 1e-9
transistor_channel_width_sizing = 1.0

_row = _kit.row()
_grid = _r("grid")

# --- layers: lclayout's own names -> the kit's (layer, datatype)
output_map = {
    l_ndiffusion: _kit.layer("Activ"),
    l_pdiffusion: [_kit.layer("Activ"), SCRATCH_PDIFF],
    l_nwell: SCRATCH_NWELL,
    l_poly: _kit.layer("GatPoly"),
    l_pdiff_contact: _kit.layer("Cont"),
    l_ndiff_contact: _kit.layer("Cont"),
    l_poly_contact: _kit.layer("Cont"),
    l_metal1: _kit.layer("Metal1"),
    l_metal1_label: _kit.layer("Metal1.text"),
    l_metal1_pin: _kit.layer("Metal1.pin"),
    l_via1: _kit.layer("Via1"),
    l_metal2: _kit.layer("Metal2"),
    l_metal2_label: _kit.layer("Metal2.text"),
    l_metal2_pin: _kit.layer("Metal2.pin"),
    l_abutment_box: _kit.layer("prBoundary.boundary"),
}

# --- geometry of the row: the kit's
unit_cell_height = _nm(_row.height)
power_rail_width = _nm(_row.rail_w)
# Gate pitch: a contacted pitch (gate, contact-to-gate space twice, contact), rounded up
# to half a site so that every cell of an odd number of gates is whole sites wide.
_contacted_pitch = _r("Gat_a") + 2 * _r("Cnt_f") + _r("Cnt_a")
unit_cell_width = _up(_contacted_pitch, _nm(_row.site_w) // 2)
gate_length = _r("Gat_a")
# Poly beyond active: the end cap, and far enough that a contact on it keeps Cnt.e from active.
gate_extension = max(_r("Gat_c"), _r("Cnt_e") + _r("Cnt_a") // 2)

# Active to the cell's top/bottom edge: room for the post-process's rail taps (one
# contact high, centred on the rail) and their implant: an nFET gate keeps pSD.j from the
# VSS tap's pSD; a pFET's pSD (pSD.i beyond its active) keeps pSD.d1 from the VDD tap.
_half_tap = _r("Cnt_a") // 2 + _r("Cnt_c")
transistor_offset_y = max(_half_tap + _r("pSD_c1") + _r("pSD_j"),
                          _half_tap + _r("pSD_d1") + _r("pSD_i"))

minimum_gate_width_nfet = _r("Act_a")
minimum_gate_width_pfet = _r("Act_a")
minimum_pin_width = _r("M1_a")

# --- routing
routing_grid_pitch_x = unit_cell_width // 2
grid_offset_x = routing_grid_pitch_x
_m1_pad = _r("Cnt_a") + 2 * _r("M1_c1")  # a contact with its end caps
routing_grid_pitch_y = _up(_r("M1_a") + _r("M1_b"), _grid)
grid_offset_y = _up(power_rail_width // 2 + _r("M1_b") + _m1_pad // 2, _grid)
# Tracks between the rails, plus the rails themselves (so that supply nets can reach them).
grid_ys = [0] + list(range(grid_offset_y, unit_cell_height - grid_offset_y + 1, routing_grid_pitch_y)) \
    + [unit_cell_height]

routing_layers = {
    l_ndiffusion: '',
    l_pdiffusion: '',
    l_poly: 'hv',
    l_metal1: 'hv',
    # no Metal2: the pieces leave Metal2 up to the double-height cells that hold them, and
    # lclayout's Via1 pads (V1.c1 all round) at half the gate pitch broke M1.b by 0.045 um
}
pin_layer = l_metal1
power_layer = [l_metal1]
connectable_layers = {l_nwell}

# --- rules
_cnt_space = _r("Cnt_b")
min_spacing = {
    (l_ndiffusion, l_ndiffusion): _r("Act_b"),
    (l_pdiffusion, l_pdiffusion): _r("Act_b"),
    (l_ndiffusion, l_pdiffusion): _r("Act_b"),
    (l_nwell, l_nwell): _r("NW_b"),
    (l_nwell, l_pwell): 0,
    (l_poly, l_poly): _r("Gat_b"),
    (l_poly, l_ndiffusion): _r("Gat_d"),
    (l_poly, l_pdiffusion): _r("Gat_d"),
    (l_poly, l_ndiff_contact): _r("Cnt_f"),
    (l_poly, l_pdiff_contact): _r("Cnt_f"),
    (l_poly_contact, l_ndiffusion): _r("Cnt_e"),
    (l_poly_contact, l_pdiffusion): _r("Cnt_e"),
    (l_poly_contact, l_poly_contact): _cnt_space,
    (l_ndiff_contact, l_ndiff_contact): _cnt_space,
    (l_pdiff_contact, l_pdiff_contact): _cnt_space,
    (l_poly_contact, l_ndiff_contact): _cnt_space,
    (l_poly_contact, l_pdiff_contact): _cnt_space,
    (l_metal1, l_metal1): _r("M1_b"),
    (l_via1, l_via1): _r("V1_b"),
    (l_metal2, l_metal2): _r("Mn_b"),
}

wire_width = {
    l_poly: _r("Gat_a"),
    l_metal1: _r("M1_a"),
    l_metal2: _r("Mn_a"),
}
wire_width_horizontal = dict(wire_width)

via_size = {
    l_poly_contact: _r("Cnt_a"),
    l_ndiff_contact: _r("Cnt_a"),
    l_pdiff_contact: _r("Cnt_a"),
    l_via1: _r("V1_a"),
}

minimum_width = {
    l_poly: _r("Gat_a"),
    l_metal1: _r("M1_a"),
    l_metal2: _r("Mn_a"),
}

# lclayout's well taps are not used: an enclosure no well can give leaves them no room.
# The post-process draws rail taps as the kit's cells have them.
_NO_TAP = 10 * unit_cell_height
minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): _r("Cnt_c"),
    (l_pdiffusion, l_pdiff_contact): _r("Cnt_c"),
    (l_nplus, l_ndiff_contact): _r("Cnt_c"),
    (l_pplus, l_pdiff_contact): _r("Cnt_c"),
    (l_poly, l_poly_contact): _r("Cnt_d"),
    # lclayout encloses all round; the kit asks M1.c (0) on the sides and M1.c1 at line
    # ends. A pad as wide as a wire keeps Metal1 tracks at half the gate pitch; the
    # post-process lengthens Metal1 over each contact to the M1.c1 end cap.
    (l_metal1, l_ndiff_contact): _r("M1_c"),
    (l_metal1, l_pdiff_contact): _r("M1_c"),
    (l_metal1, l_poly_contact): _r("M1_c"),
    (l_metal1, l_via1): _r("V1_c1"),
    (l_metal2, l_via1): _r("Vn_c1"),
    (l_nwell, l_pdiffusion): _r("NW_c"),
    (l_nwell, l_nplus): _NO_TAP,
    (l_pwell, l_pplus): _NO_TAP,
}

minimum_notch = {
    l_ndiffusion: _r("Act_b"),
    l_pdiffusion: _r("Act_b"),
    l_poly: _r("Gat_b"),
    l_metal1: _r("M1_b"),
    l_metal2: _r("Mn_b"),
    l_nwell: _r("NW_b"),
}

# Minimum area (M1.d) is left to the post-process: lclayout's own fix grows pads all
# round, into the spacing of the neighbouring track (seen: 0.135 um next to a wire).
min_area = {}

# --- router costs (not rules)
orientation_change_penalty = 100
weights_horizontal = {l_poly: 3, l_metal1: 1, l_metal2: 4}
weights_vertical = {l_poly: 3, l_metal1: 1, l_metal2: 4}
via_weights = {
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_poly): 500,
    (l_metal1, l_metal2): 2000,
}
multi_via = {
    (l_metal1, l_poly): 1,
    (l_metal1, l_metal2): 1,
}

# Only GDS: our LEF comes from scarpshift.views.lef (lclayout's LEF scale is wrong at 1 nm).
output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]
