"""Model card of the channel's Verilog-A model: its .model line and the ENC that sizes the noise."""

import math
import re
from pathlib import Path

ELECTRONS_PER_FC = 6241.509
MODEL_NAME = "thump"
MODULE_NAME = "thump_channel"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


class CardError(ValueError):
    pass


def spice_number(text, where=""):
    match = NUMBER.match(text.strip())
    if not match:
        raise CardError(f"{where}not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    if not math.isfinite(value):
        raise CardError(f"{where}value is not finite: {text!r}")
    return value


def logical_lines(text):
    """SPICE lines with '+' continuations joined, comments dropped, as (line number, text)."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise CardError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def assignments(text, where):
    pairs = {}
    normalised = re.sub(r"\s*=\s*", "=", text)
    for field in normalised.split():
        name, equals, value = field.partition("=")
        if not equals or not name or not value:
            raise CardError(f"{where}expected name=value, found {field!r}")
        if value.startswith("{") or value.startswith("'"):
            raise CardError(f"{where}{name} is an expression ({value}); the card must give numbers")
        pairs[name.lower()] = spice_number(value, where)
    return pairs


def model_defaults(va_path):
    """Parameter defaults as the Verilog-A source declares them."""
    va_path = Path(va_path)
    if not va_path.is_file():
        raise CardError(f"{va_path}: model source not found")
    pattern = re.compile(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)")
    defaults = {}
    for line in va_path.read_text().splitlines():
        match = pattern.match(line)
        if match:
            defaults[match.group(1).lower()] = float(match.group(2))
    if not defaults:
        raise CardError(f"{va_path}: no real parameters found")
    return defaults


def read_card(path, va_path=None):
    """The card's parameters (model defaults filled in where va_path is given) and its ENC in electrons."""
    path = Path(path)
    if not path.is_file():
        raise CardError(f"{path}: model card not found")

    params = {}
    model = None
    for number, line in logical_lines(path.read_text()):
        where = f"{path}:{number}: "
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".param":
            params.update(assignments(line[len(words[0]):], where))
        elif keyword == ".model":
            if len(words) < 3:
                raise CardError(f"{where}incomplete .model line")
            if words[1].lower() != MODEL_NAME:
                continue
            if words[2].lower() != MODULE_NAME:
                raise CardError(f"{where}model {MODEL_NAME} is a {words[2]}, not a {MODULE_NAME}")
            if model is not None:
                raise CardError(f"{where}second .model {MODEL_NAME}")
            model = assignments(" ".join(words[3:]), where)

    if model is None:
        raise CardError(f"{path}: no '.model {MODEL_NAME} {MODULE_NAME}' line")
    if "enc_electrons" not in params:
        raise CardError(f"{path}: no '.param enc_electrons=...' line")
    enc = params["enc_electrons"]
    if enc <= 0.0:
        raise CardError(f"{path}: enc_electrons must be positive, got {enc:g}")

    if va_path is not None:
        defaults = model_defaults(va_path)
        unknown = sorted(set(model) - set(defaults))
        if unknown:
            raise CardError(f"{path}: parameters the model does not have: {', '.join(unknown)}")
        model = {**defaults, **model}
    return {"path": path, "enc_electrons": enc, "params": params, "model": model}
