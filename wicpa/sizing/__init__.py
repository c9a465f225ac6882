"""Load-network sizing for the class E stage."""

from wicpa.sizing.errors import SizingError
from wicpa.sizing.finite_feed import FiniteFeedNetwork, finite_feed, inductor_rs
from wicpa.sizing.sokal import SokalNetwork, sokal

__all__ = ["FiniteFeedNetwork", "SizingError", "SokalNetwork", "finite_feed", "inductor_rs", "sokal"]
