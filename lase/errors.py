class LaseError(Exception):
    """An error that the command line reports in one line and exits non-zero."""
