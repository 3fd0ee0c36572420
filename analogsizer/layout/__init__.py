"""Layout primitives for SG13G2, drawn in klayout.db without the kit's PCells."""

from .contacts import via_stack
from .guard_ring import GuardRing, guard_ring
from .mos import Mos, mos

__all__ = ["GuardRing", "Mos", "guard_ring", "mos", "via_stack"]
