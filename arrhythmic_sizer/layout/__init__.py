"""Magic Tcl layout of a cell: generated devices in guarded arrays, routed in channels, MIM units in a grid above.

MIM units can also sit in a band as a group of their own, and a cell can be closed in a substrate tap ring.
"""

from .arrays import (Group, add_dummies, array, array_rows, common_centroid, estimated_array_width, estimated_height,
                     estimated_width, fitting_rows, mirror, remaining, stack, unit_groups)
from .caps import cap_array, estimated_cap_width
from .floorplan import Floorplan, check_floorplan
from .generator import read_shape, run_magic, shape_key
from .geometry import (EDGE, GRID, GUARD_CLEAR, MIM_CLEAR, RING_WIDTH, SPAN_GAP, TIE_OFFSET, TRUNK_PITCH, TRUNK_WIDTH,
                       Pin, Rect, Shape)
from .magic import _um, gds_structures, magic_tcl, run_script, script_head, tcl_script, write_layout
from .router import route, routed
