# ----------------------------------------------------------------------------
# cards.py  reader of SPICE numbers and of the .param cards of a sizes file
# ----------------------------------------------------------------------------
import re
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
CARD = re.compile(r"(\w+)\s*=\s*(\S+)")


class CardError(ValueError):
    pass


def spice_number(text):
    """A SPICE number with an optional scale suffix (1.5p, 2meg) as a float."""
    match = NUMBER.match(text.strip())
    if not match:
        raise CardError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def read_sizes(path):
    """The .param cards of a sizes file, name to text, in file order.

    Raises CardError on a missing file, a name given twice and a value that
    is not a SPICE number, naming the line.
    """
    path = Path(path)
    if not path.is_file():
        raise CardError(f"{path}: sizes file missing")
    cards = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.lower().startswith(".param"):
            continue
        for name, value in CARD.findall(line[len(".param"):]):
            if name in cards:
                raise CardError(f"{path}:{number}: {name} given twice")
            try:
                spice_number(value)
            except CardError:
                raise CardError(f"{path}:{number}: cannot read '{name}={value}'") from None
            cards[name] = value
    return cards
