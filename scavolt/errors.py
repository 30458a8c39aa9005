"""Input errors"""


class InputError(Exception):
    """A bad or missing input, named by file, line or key."""
