# ----------------------------------------------------------------------------
# log.py  ngspice log reader: "name = value" figures and ngspice's failures
# ----------------------------------------------------------------------------
import math
import re
from pathlib import Path


class LogError(RuntimeError):
    pass


FAILURE = re.compile(r"\berror\b|\bfailed\b|\baborted\b|timestep too small", re.IGNORECASE)

# also a deck's own slips: an unknown command, a missing include, an
# undefined parameter
STRICT = re.compile(FAILURE.pattern + r"|no such command|unable to open|undefined", re.IGNORECASE)

# ngspice's notes on its own operating-point fallback, for readers that
# accept the fallback
FALLBACK = re.compile(r"^Warning: (Dynamic gmin|True gmin|source) stepping failed\s*$")
ASSIGNMENT = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=(.*)$")


def read_figures(path, names, **options):
    """Named figures from an ngspice log file; options and errors as for
    parse_figures, and LogError when the file is missing."""
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path}: log missing")
    return parse_figures(path.read_text(errors="replace"), names, source=str(path), **options)


def parse_figures(text, names, source="log", failure=FAILURE, benign=None, repeats=False):
    """Values of "name = number" lines, with any trailing "at= ..." ignored.

    Raises LogError on an empty log, any line matching failure that benign
    does not match, and a named figure that is absent, unparsable or not
    finite. A figure given twice raises too, unless repeats is set, when
    the last value is taken.
    """
    if not text.strip():
        raise LogError(f"{source}: log empty")

    for number, line in enumerate(text.splitlines(), 1):
        if failure.search(line) and not (benign and benign.match(line)):
            raise LogError(f"{source}:{number}: ngspice reports: {line.strip()}")

    wanted = {name.lower(): name for name in names}
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = ASSIGNMENT.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = wanted[match.group(1).lower()]
        if name in figures and not repeats:
            raise LogError(f"{source}:{number}: {name} given twice")

        fields = match.group(2).split()
        try:
            value = float(fields[0])
        except (IndexError, ValueError):
            raise LogError(f"{source}:{number}: {name} is not a number: {line.strip()}") from None
        if not math.isfinite(value):
            raise LogError(f"{source}:{number}: {name} is not finite: {line.strip()}")
        figures[name] = value

    missing = [name for name in names if name not in figures]
    if missing:
        raise LogError(f"{source}: figures missing: {', '.join(missing)}")
    return figures


