"""SPICE deck templates of decks/, rendered with string.Template."""

import string
from pathlib import Path

from margin_atlas import AtlasError

DECK_DIR = Path(__file__).resolve().parent.parent / "decks"


def render(template, **values):
    path = DECK_DIR / template
    try:
        text = path.read_text()
    except OSError:
        raise AtlasError(f"deck template {path} is missing") from None
    try:
        return string.Template(text).substitute(values)
    except KeyError as error:
        raise AtlasError(f"deck template {template} needs a value for {error}") from None


def number(value):
    return f"{value:.6g}"


def pwl(points):
    """A PWL source value from (seconds, volts) pairs."""
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"
