class PlacedError(ValueError):
    """An input that can't be used, with the place it was found (a file, line or key) and the reason."""

    def __init__(self, where, reason):
        self.where, self.reason = str(where), reason
        super().__init__(f"{where}: {reason}")
