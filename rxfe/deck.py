import ast
import math
import operator
import re
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$")
SCALED = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*",
                    re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{']+)")
FUNCTIONS = {"sqrt": math.sqrt, "pow": math.pow, "pwr": math.pow, "exp": math.exp,
             "ln": math.log, "log": math.log, "log10": math.log10, "abs": abs}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow}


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


def parameters(lines):
    """The text of each .param by lower-case name; the last definition wins, as in ngspice."""
    found = {}
    for line in lines:
        if line.lower().startswith(".param"):
            for name, value in PARAMETER.findall(line[len(".param"):]):
                found[name.lower()] = value.strip("{}'")
    return found


def evaluate(text, known, pending=()):
    """Value of a parameter expression: numbers, parameters, + - * / ** ^ and a few functions.

    Anything else is refused, so that a deck that the reader does not follow
    is an error and not a wrong amplitude.
    """
    source = SCALED.sub(lambda match: repr(spice_number(match.group(0))), text.strip())
    try:
        tree = ast.parse(source.replace("^", "**"), mode="eval")
    except SyntaxError:
        raise DeckError(f"'{text}' is not an expression that this reader follows") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = value(node.operand)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id.lower() in FUNCTIONS and not node.keywords):
            return float(FUNCTIONS[node.func.id.lower()](*(value(item) for item in node.args)))
        if isinstance(node, ast.Name):
            name = node.id.lower()
            if name not in known:
                raise DeckError(f"'{text}' uses {node.id}, which no .param defines")
            if name in pending:
                raise DeckError(f"the parameter {node.id} is defined through itself")
            return evaluate(known[name], known, (*pending, name))
        raise DeckError(f"'{text}' is not an expression that this reader follows")

    try:
        return value(tree)
    except (ArithmeticError, ValueError, TypeError) as error:
        raise DeckError(f"'{text}' cannot be evaluated: {error}") from None


def field_value(field, known):
    if field.startswith("{") and field.endswith("}"):
        return evaluate(field[1:-1], known)
    return spice_number(field)


def source_tones(text, prefix="vrf"):
    """Sine amplitudes of the voltage sources named prefix..., by frequency.

    Sources in series at one frequency add. A field in braces is evaluated
    from the deck's .param lines. A source whose sine is delayed, damped or
    phase-shifted is refused, since its amplitude in the window is then not
    the one written.
    """
    tones = {}
    lines = netlist_lines(text)
    known = parameters(lines)
    for line in lines:
        name = line.split()[0].lower()
        if not name.startswith(prefix):
            continue
        match = re.search(r"\bsin\s*\(((?:\{[^}]*\}|[^(){}])*)\)", line, re.IGNORECASE)
        if not match:
            continue
        fields = re.findall(r"\{[^}]*\}|[^\s,{}]+", match.group(1))
        if len(fields) < 3:
            raise DeckError(f"source {name} has a sine with fewer than three fields")
        values = [field_value(field, known) for field in fields]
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
