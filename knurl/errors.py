"""One error type: the CLI prints it as one line and exits non-zero."""


class KnurlError(Exception):
    """A user-facing failure: bad input, a missing tool, a broken layout."""
