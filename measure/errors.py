# Measurement errors


class MeasureError(Exception):
    """A waveform or edge train that cannot be measured."""
