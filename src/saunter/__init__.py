"""saunter: sizes, simulates, lays out and signs off an inductorless common-source TIA."""

__version__ = "0.1.0"


class BadInput(Exception):
    """Input that saunter cannot use: the CLI prints the message on one line and exits 2."""
