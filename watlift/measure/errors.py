class MeasureError(Exception):
    """A raw file, netlist or waveform that cannot give the asked figure."""
