"""Parameter files of the sizing: one `name value` pair a line, # starts a comment."""

import math
import re

NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
NAME = re.compile(r"^[a-z][a-z0-9_]*$")
WORD = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


class SizingError(Exception):
    """A refused input or a failed assert of the sizing."""


def parse(text, source):
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        body = line.split("#", 1)[0].strip()
        if not body:
            continue
        words = body.split()
        if len(words) != 2 or not NAME.match(words[0]):
            raise SizingError(f"{source}:{number}: expected 'name value', got '{line.strip()}'")
        name, value = words
        if name in values:
            raise SizingError(f"{source}:{number}: {name} is given twice")
        values[name] = value
    return values


def read(path, schema):
    """Values of the file at `path`, typed by `schema` (name -> 'number' or 'word').
    Every name of the schema must be there, and no other."""
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"cannot read {path}: {error.strerror}") from None
    raw = parse(text, path.name)

    unknown = sorted(set(raw) - set(schema))
    if unknown:
        raise SizingError(f"{path.name}: unknown parameter {', '.join(unknown)}")
    missing = [name for name in schema if name not in raw]
    if missing:
        raise SizingError(f"{path.name}: missing parameter {', '.join(missing)}")

    values = {}
    for name, kind in schema.items():
        text = raw[name]
        if kind == "number":
            if not NUMBER.match(text) or not math.isfinite(float(text)):
                raise SizingError(f"{path.name}: {name} is not a number: '{text}'")
            values[name] = float(text)
        elif kind == "word":
            if not WORD.match(text):
                raise SizingError(f"{path.name}: {name} is not a name: '{text}'")
            values[name] = text
        else:
            raise ValueError(f"unknown kind {kind} for {name}")
    return values


def number_text(value, digits=5):
    if isinstance(value, str):
        return value
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.{digits}g}"


def write(path, rows, header):
    """rows: (name, value, comment) triples; comment may be empty."""
    width = max(len(name) for name, _, _ in rows)
    lines = [f"# {line}" if line else "#" for line in header]
    for name, value, comment in rows:
        text = f"{name:<{width}}  {number_text(value)}"
        lines.append(f"{text:<{width + 14}}  # {comment}" if comment else text)
    path.write_text("\n".join(lines) + "\n")
