"""Full-scale change across the rail range.

For the full-scale currents of one polarity at each rail voltage:

    fs_change_pct = (max - min) / mean * 100

computed on magnitudes (the cathodic currents may come in negative); the
figure reported is the worse of the two polarities.
"""

from __future__ import annotations

import numpy as np

from .errors import MeasError


def fs_change_pct(values) -> float:
    """(max - min) / mean * 100 of |full-scale current| over the rails."""
    x = np.abs(np.asarray(values, dtype=float))
    if x.ndim != 1 or x.size < 2:
        raise MeasError("rails: need the full-scale current at two rails or more")
    if not np.all(np.isfinite(x)):
        raise MeasError("rails: non-finite full-scale current")
    mean = x.mean()
    if mean == 0:
        raise MeasError("rails: zero full-scale current")
    return float((x.max() - x.min()) / mean * 100.0)


def worst_fs_change_pct(cathodic, anodic) -> float:
    """The larger fs_change_pct of the two polarities."""
    return max(fs_change_pct(cathodic), fs_change_pct(anodic))
