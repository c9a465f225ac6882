"""A size that a primitive refuses."""


class SizeError(ValueError):
    pass
