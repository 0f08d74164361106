import math
import re
from pathlib import Path

from ..errors import PlacedError

LINE = re.compile(r"(\w+)\s+=\s+(\S+)")


class PrintedError(PlacedError):
    """A run log whose printed figures can't be used, with the file or line and the reason."""


def read(path, names, required=None):
    """Figures that a run log prints as 'name = number', each of names at most once. Every name must be printed
    unless required names fewer, and a name left out of the log is then left out of the figures."""
    path = Path(path)
    required = names if required is None else required
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or "not a text file"
        raise PrintedError(path, f"the run log can't be read ({reason})") from None

    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        name = re.split(r"[\s=]", line, maxsplit=1)[0]
        if name in names:
            found.setdefault(name, []).append((number, line))

    figures = {}
    for name in names:
        lines = found.get(name, [])
        if not lines:
            if name in required:
                raise PrintedError(path, f"{name}: not printed")
            continue
        if len(lines) > 1:
            places = ", ".join(str(number) for number, _ in lines)
            raise PrintedError(path, f"{name}: printed more than once (lines {places})")
        number, line = lines[0]
        match = LINE.fullmatch(line)
        try:
            value = float(match.group(2)) if match else None
        except ValueError:
            value = None
        if value is None:
            raise PrintedError(f"{path}: line {number}", f"{name}: garbled line {line!r}")
        if not math.isfinite(value):
            raise PrintedError(f"{path}: line {number}", f"{name}: {value} is not a finite number")
        figures[name] = value
    return figures
