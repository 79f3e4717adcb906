from kagen.primitives.mos import mos
from kagen.primitives.pnp import pnp
from kagen.primitives.ring import guard_ring
from kagen.primitives.via import resistance, via_stack

__all__ = ["guard_ring", "mos", "pnp", "resistance", "via_stack"]
