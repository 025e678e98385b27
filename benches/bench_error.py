"""The error of every command bench: a simulation or a measurement that could not be made."""


class BenchError(Exception):
    """A simulation or a measurement that could not be made."""
