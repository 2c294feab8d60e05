"""The one error type of the measurement code.

Every function in ``meas`` raises ``MeasError`` when a figure cannot be
computed from the waveforms it was given (missing data, a line that never
switches, a window outside the simulated time, a sign that contradicts the
documented convention).  Scripts turn it into a non-zero exit through
``meas.report.run``; a figure is never printed as zero or NaN instead.
"""


class MeasError(ValueError):
    """A waveform or an argument from which a figure cannot be computed."""


def finite_number(token: str, where: str) -> float:
    """The float that ``token`` spells; ``MeasError`` naming ``where`` if it is not a
    finite number (a report's unparsed field never becomes zero or NaN)."""
    try:
        value = float(token)
    except ValueError:
        raise MeasError(f"{where}: {token!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise MeasError(f"{where}: {token!r} is not finite")
    return value
