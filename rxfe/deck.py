import re
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$")


class DeckError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise DeckError(f"'{text}' is not a plain SPICE number")
    value = float(match.group(1))
    return value * SUFFIXES.get(match.group(2), 1.0)


def netlist_lines(text):
    """Element lines of a deck with continuations joined, outside .control."""
    lines = []
    control = False
    for raw in text.splitlines():
        line = raw.strip()
        lowered = line.lower()
        if lowered.startswith(".control"):
            control = True
        elif lowered.startswith(".endc"):
            control = False
        elif control or not line or line.startswith("*"):
            continue
        elif line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def source_tones(text, prefix="vrf"):
    """Sine amplitudes of the voltage sources named prefix..., by frequency.

    Sources in series at one frequency add. A source whose sine is delayed,
    damped or phase-shifted is refused, since its amplitude in the window is
    then not the one written.
    """
    tones = {}
    for line in netlist_lines(text):
        name = line.split()[0].lower()
        if not name.startswith(prefix):
            continue
        match = re.search(r"\bsin\s*\(([^)]*)\)", line, re.IGNORECASE)
        if not match:
            continue
        fields = match.group(1).replace(",", " ").split()
        if len(fields) < 3:
            raise DeckError(f"source {name} has a sine with fewer than three fields")
        values = [spice_number(field) for field in fields]
        if any(values[3:6]):
            raise DeckError(f"source {name} has a delayed, damped or shifted sine")
        amplitude, frequency = values[1], values[2]
        tones[frequency] = tones.get(frequency, 0.0) + amplitude
    if not tones:
        raise DeckError(f"the deck has no sine source named {prefix}...")
    return tones


def read_tones(path, prefix="vrf"):
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"deck {path} is missing, so the source amplitude is unknown")
    return source_tones(path.read_text(errors="replace"), prefix)


def tone_at(tones, hertz):
    for frequency, amplitude in tones.items():
        if abs(frequency - hertz) < 1.0:
            if amplitude <= 0:
                raise DeckError(f"the source at {hertz / 1e9:g} GHz has no amplitude")
            return amplitude
    raise DeckError(f"the deck's RF source has no tone at {hertz / 1e9:g} GHz")
