class LaseError(Exception):
    """An error that the command line reports in one line and exits non-zero."""


class UsageError(LaseError):
    """An unknown command or option, or an option value of the wrong form or range, which exits 2."""
