"""The one error type the command line turns into a clear message and a non-zero exit."""


class BlstashError(Exception):
    """A problem with the kit, an input file or the user's request; the text says which."""


class KitError(BlstashError):
    """The kit's files are missing, unreadable or not as expected; the text names the file."""
