"""Measurement code of the LOGAB benches.

Modules: ``wave`` (read ngspice wrdata), ``edges`` (logic windows),
``charge`` (phase charges, imbalance, edge charge), ``linearity`` (INL, DNL,
full scale), ``power`` (overhead power), ``rails`` (full-scale change),
``report`` (``name = value`` output, exit status), ``plots`` (PNG).
Every failure to compute a figure raises ``MeasError``.
"""

from .errors import MeasError

__all__ = ["MeasError"]
