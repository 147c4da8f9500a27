# Tool errors


class IllrailError(Exception):
    """A failure that the command line reports in one line and exits on."""
