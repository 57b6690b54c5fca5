class UcslicesError(Exception):
    """An error that stops a command with a one-line message."""
