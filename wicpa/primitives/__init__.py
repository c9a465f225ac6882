"""Layout primitives: each a class with validated parameters that draws its own layers as Magic Tcl."""
from wicpa.primitives.errors import SizeError
from wicpa.primitives.switch import SwitchArray
from wicpa.primitives.strap import PowerStrap
from wicpa.primitives.cascode import CascodePair
from wicpa.primitives.mim import MimArray
from wicpa.primitives.resistor import PolyResistor

__all__ = ["CascodePair", "MimArray", "PolyResistor", "PowerStrap", "SizeError", "SwitchArray"]
