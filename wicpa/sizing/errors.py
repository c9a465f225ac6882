class SizingError(ValueError):
    pass
