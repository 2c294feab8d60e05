"""The one error type of the measurement code.

Every function in ``meas`` raises ``MeasError`` when a figure cannot be
computed from the waveforms it was given (missing data, a line that never
switches, a window outside the simulated time, a sign that contradicts the
documented convention).  Scripts turn it into a non-zero exit through
``meas.report.run``; a figure is never printed as zero or NaN instead.
"""


class MeasError(ValueError):
    """A waveform or an argument from which a figure cannot be computed."""
