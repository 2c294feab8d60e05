"""The .model cards of the channel's Verilog-A model, one per corner.

The generated file model/logab_channel_params.inc holds, for each corner C of the
locked limits, a card

    .model logab_channel_C logab_channel (
    + lsb=5e-06 gain_c=0.0087 ...
    + )

``read_cards`` parses such a file strictly (every card complete, every value a finite
number, no name twice); ``card`` picks one corner's and raises when the corner is
missing or its card lacks a range's gain, so a bench never runs a model that was not
fitted at its corner and range (a parameter left out takes the model's default).
``format_card`` writes one card back in the same form.
"""

from __future__ import annotations

import math
import re
from pathlib import Path
from typing import Mapping

from .errors import MeasError, finite_number

MODULE = "logab_channel"       # the Verilog-A module (model/logab_channel.va)
PREFIX = "logab_channel_"      # card name = PREFIX + corner
GAINS = ("gain_c", "gain_a", "gain_c_x5", "gain_a_x5", "gain_c_x2", "gain_a_x2",
         "gain_c_x1", "gain_a_x1")   # each path's gain error at x10, x5, x2 and x1

_MODEL = re.compile(r"\.model\s+(\S+)\s+(\S+)\s*(.*)", re.I)
_PAIR = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\S+)")



def parse_cards(text: str, where: str = "model cards") -> dict[str, dict[str, float]]:
    """Every .model card of the text: {name (lower case): {parameter: value}}."""
    cards: dict[str, dict[str, float]] = {}
    lines = [line.strip() for line in text.splitlines()]
    k = 0
    while k < len(lines):
        line = lines[k]
        k += 1
        if not line.lower().startswith(".model"):
            continue
        m = _MODEL.match(line)
        if not m:
            raise MeasError(f"{where}: unreadable card {line!r}")
        name, module, rest = m[1].lower(), m[2], m[3]
        if module.lower() != MODULE:
            raise MeasError(f"{where}: card {name} is of {module}, not {MODULE}")
        body = [rest]
        while k < len(lines) and lines[k].startswith("+"):
            body.append(lines[k][1:])
            k += 1
        text_body = " ".join(body).strip()
        if text_body.startswith("("):
            if not text_body.endswith(")"):
                raise MeasError(f"{where}: card {name} opens '(' and never closes it")
            text_body = text_body[1:-1]
        params: dict[str, float] = {}
        leftover = _PAIR.sub("", text_body).strip()
        if leftover:
            raise MeasError(f"{where}: card {name}: unreadable {leftover!r}")
        for key, token in _PAIR.findall(text_body):
            key = key.lower()
            if key in params:
                raise MeasError(f"{where}: card {name} gives {key} twice")
            params[key] = finite_number(token, f"{where}: {name}.{key}")
        if name in cards:
            raise MeasError(f"{where}: card {name} appears twice")
        if not params:
            raise MeasError(f"{where}: card {name} has no parameters")
        cards[name] = params
    return cards


def read_cards(path: str | Path) -> dict[str, dict[str, float]]:
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: model parameter file not found")
    return parse_cards(path.read_text(), str(path))


def card(path: str | Path, corner: str) -> dict[str, float]:
    """The parameters fitted at ``corner``; a corner or a gain missing raises."""
    cards = read_cards(path)
    name = (PREFIX + corner).lower()
    if name not in cards:
        have = ", ".join(sorted(n[len(PREFIX):] for n in cards if n.startswith(PREFIX))) or "none"
        raise MeasError(f"{path}: no card {name}: the model was not fitted at corner "
                        f"{corner!r} (corners in the file: {have}); run `make model`")
    missing = [key for key in GAINS if key not in cards[name]]
    if missing:
        raise MeasError(f"{path}: card {name} has no {', '.join(missing)}: it was not "
                        f"fitted at every range; run `make model`")
    return cards[name]


def format_card(name: str, params: Mapping[str, float], per_line: int = 4) -> str:
    """One .model card, ``per_line`` parameters a continuation line."""
    if not params:
        raise MeasError(f"card {name}: no parameters")
    pairs = []
    for key, value in params.items():
        value = float(value)
        if not math.isfinite(value):
            raise MeasError(f"card {name}: {key} = {value!r}")
        pairs.append(f"{key}={value:.10g}")
    lines = [f".model {name} {MODULE} ("]
    for k in range(0, len(pairs), per_line):
        lines.append("+ " + " ".join(pairs[k:k + per_line]))
    lines.append("+ )")
    return "\n".join(lines)
