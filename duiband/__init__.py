# ------------------------------------------------------------------------------
# __init__.py
# Measurements of the duiband channel
# ------------------------------------------------------------------------------

class MeasurementError(Exception):
    """A waveform that cannot give the figure asked for."""
