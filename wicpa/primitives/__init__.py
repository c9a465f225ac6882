"""Layout primitives: each a class with validated parameters that draws its own layers as Magic Tcl."""
from wicpa.primitives.switch import SizeError, SwitchArray

__all__ = ["SizeError", "SwitchArray"]
