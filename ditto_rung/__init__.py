"""R-2R ladder DAC generator."""

__all__ = ["design", "sizing", "netlist", "cli"]
