"""Layout primitives: each a class with validated parameters that draws its own layers as Magic Tcl."""
from wicpa.primitives.switch import SizeError, SwitchArray
from wicpa.primitives.strap import PowerStrap
from wicpa.primitives.cascode import CascodePair

__all__ = ["CascodePair", "PowerStrap", "SizeError", "SwitchArray"]
