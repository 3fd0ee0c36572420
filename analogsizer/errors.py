class InputError(Exception):
    """Bad input, reported as FILE:LINE: message."""

    def __init__(self, path, line, message):
        self.path, self.line, self.message = str(path), line, message
        place = f"{self.path}:{line}" if line else self.path
        super().__init__(f"{place}: {message}")
