"""Read and write the MOS sizes of an xschem schematic, changing nothing else in the file.

Only components whose symbol is one of MOS_SYMBOLS are looked at, and CAP_SYMBOL when the
capacitors are read or written. Their attribute block
(`{name=M1 w=210u ...}` after the component line) is split into key=value tokens as xschem
writes them: tokens are separated by white space, a value is either a run of non-blank
characters or a double-quoted string with backslash escapes. Anything else in such a block
is an error; the rest of the file is only scanned for braces, to find the blocks.
"""

import math
import numbers
import os
import re
import tempfile
from pathlib import Path

MOS_SYMBOLS = ("sg13g2_pr/sg13_hv_nmos.sym", "sg13g2_pr/sg13_hv_pmos.sym")
CAP_SYMBOL = "sg13g2_pr/cap_cmim.sym"
LENGTHS = ("w", "l")
WRITABLE = ("w", "l", "ng")

# component line up to the brace that opens its attribute block
COMPONENT = re.compile(r"^C \{([^{}\\]*)\} (\S+) (\S+) (\S+) (\S+) \{", re.M)
TOKEN = re.compile(r'\s*([^\s="\\{}]+)=("(?:[^"\\]|\\.)*"|[^\s"]*)(?=\s|$)', re.S)
NUMBER = r"(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][+-]?[0-9]+)?"
LENGTH = re.compile(rf"({NUMBER})(u?)")
COUNT = re.compile(r"[0-9]+")


class SchematicError(Exception):
    pass


class Block:
    """One MOS instance: its attribute values and where their text sits in the file."""

    def __init__(self, path, symbol, start, body):
        self.path = path
        self.symbol = symbol
        self.values = {}  # key -> value text, quotes removed
        self.spans = {}  # key -> (start, end) of that text in the file
        offset = 0
        while body[offset:].strip():
            token = TOKEN.match(body, offset)
            if token is None:
                raise SchematicError(f"{path}: {symbol} block at offset {start} cannot be read "
                                     f"from {body[offset:].strip()[:40]!r}")
            key, value = token.group(1), token.group(2)
            begin, end = token.start(2), token.end(2)
            if value.startswith('"'):
                value, begin, end = value[1:-1], begin + 1, end - 1
            if key in self.values:
                raise SchematicError(f"{path}: {symbol} block at offset {start} has {key}= twice")
            self.values[key] = value
            self.spans[key] = (start + begin, start + end)
            offset = token.end()
        self.name = self.values.get("name")
        if not self.name:
            raise SchematicError(f"{path}: {symbol} block at offset {start} has no name")

    def fail(self, message):
        raise SchematicError(f"{self.path}: {self.name}: {message}")

    def text(self, key):
        if key not in self.values:
            self.fail(f"has no {key}=")
        return self.values[key]

    def length(self, key):
        """A length in um; 210u is in um, a plain number such as 2.1e-4 is in metres."""
        text = self.text(key)
        found = LENGTH.fullmatch(text)
        value = float(found.group(1)) if found else 0.0
        if not value > 0 or not math.isfinite(value):
            self.fail(f"{key}={text!r} is not a positive length such as 210u or 2.1e-4")
        return value if found.group(2) else round(value * 1e6, 6)

    def count(self, key):
        text = self.text(key)
        if not COUNT.fullmatch(text) or int(text) < 1:
            self.fail(f"{key}={text!r} is not a positive integer")
        return int(text)

    def sizes(self):
        return {"w": self.length("w"), "l": self.length("l"), "ng": self.count("ng"),
                "model": self.text("model")}


def load(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise SchematicError(f"{path}: cannot be read: {error.strerror or error}") from error
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise SchematicError(f"{path}: is not UTF-8 text: {error}") from error


def walk(text, start=0):
    """(offset, character, depth after it) for every character outside backslash escapes."""
    depth, index = 0, start
    while index < len(text):
        char = text[index]
        if char == "\\":
            index += 2
            continue
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        yield index, char, depth
        index += 1


def closing_brace(path, text, start):
    """Offset of the brace that closes the one at start, skipping backslash escapes."""
    for index, char, depth in walk(text, start):
        if char == "}" and depth == 0:
            return index
    raise SchematicError(f"{path}: brace at offset {start} is never closed")


def top_level_lines(path, text):
    """Offsets of the line starts that lie outside every brace, where xschem objects begin."""
    starts, depth = {0}, 0
    for index, char, depth in walk(text):
        if depth < 0:
            raise SchematicError(f"{path}: unmatched closing brace at offset {index}")
        if char == "\n" and depth == 0:
            starts.add(index + 1)
    if depth:
        raise SchematicError(f"{path}: unclosed brace at the end of the file")
    return starts


def blocks(path, text, symbols=MOS_SYMBOLS):
    """The blocks of the file's components drawn with symbols, by instance name, in file order."""
    found = {}
    starts = top_level_lines(path, text)
    for component in COMPONENT.finditer(text):
        if component.start() not in starts or component.group(1) not in symbols:
            continue
        opening = component.end() - 1
        closing = closing_brace(path, text, opening)
        block = Block(path, component.group(1), opening + 1, text[opening + 1:closing])
        if block.name in found:
            raise SchematicError(f"{path}: {block.name}: instance name used twice")
        found[block.name] = block
    return found


def read_sizes(path):
    """{instance: {"w": um, "l": um, "ng": int, "model": str}} of every MOS in the schematic."""
    return {name: block.sizes() for name, block in blocks(path, load(path)).items()}


def read_caps(path):
    """{instance: {"w": um, "l": um, "m": int}} of every cap_cmim in the schematic."""
    return {name: {"w": block.length("w"), "l": block.length("l"), "m": block.count("m")}
            for name, block in blocks(path, load(path), (CAP_SYMBOL,)).items()}


def format_length(nanometres):
    whole, fraction = divmod(nanometres, 1000)
    return f"{whole}.{fraction:03d}".rstrip("0").rstrip(".") + "u"


def new_text(block, key, value):
    """The text to write for key=value, or None when the file already holds that value."""
    if key in LENGTHS:
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            block.fail(f"{key}={value!r} is not a finite length in um")
        nanometres = round(value * 1000)
        if nanometres < 1:
            block.fail(f"{key}={value!r} um is not a positive length of at least 1 nm")
        if round(block.length(key) * 1000) == nanometres:
            return None
        return format_length(nanometres)
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        block.fail(f"{key}={value!r} is not a positive integer")
    if block.count(key) == int(value):
        return None
    return str(int(value))


def planned_edits(path, sizes, symbols=MOS_SYMBOLS):
    """The file's text and the edits that write_sizes would make, without writing."""
    path = Path(path)
    text = load(path)
    found = blocks(path, text, symbols)
    kind = "MOS" if set(symbols) <= set(MOS_SYMBOLS) else "MOS or cap_cmim"
    edits = []
    for name, values in sizes.items():
        if name not in found:
            raise SchematicError(f"{path}: {name}: no such {kind} instance in the schematic")
        block = found[name]
        if block.text("m") != "1":
            block.fail(f"m={block.values['m']!r}; only m=1 devices can be sized")
        for key, value in values.items():
            if key not in WRITABLE:
                block.fail(f"{key!r} cannot be written; only {', '.join(WRITABLE)} can")
            replacement = new_text(block, key, value)
            if replacement is not None:
                start, end = block.spans[key]
                edits.append((start, end, (name, key, block.values[key], replacement)))
    edits.sort()
    return text, edits


def write_sizes(path, sizes, out=None, symbols=MOS_SYMBOLS):
    """Write the sizes {instance: {"w": um, "l": um, "ng": int}} into the schematic.

    Only the text of those values changes. The file goes to out when given, else back to
    path, through a temporary file and os.replace; on any error nothing is written. Returns
    (instance, attribute, old text, new text) for each value that changed, in file order.
    """
    path = Path(path)
    text, edits = planned_edits(path, sizes, symbols)
    for start, end, (_, _, _, replacement) in reversed(edits):
        text = text[:start] + replacement + text[end:]
    target = Path(out) if out is not None else path
    if edits or target != path:
        replace(target, text.encode("utf-8"), path)
    return [change for _, _, change in edits]


def replace(target, data, source):
    """Write data to target through a temporary file in its folder, keeping the file mode."""
    mode = os.stat(target if target.exists() else source).st_mode & 0o7777
    handle, temporary = tempfile.mkstemp(prefix=f".{target.name}.", dir=target.parent)
    try:
        with os.fdopen(handle, "wb") as stream:
            stream.write(data)
        os.chmod(temporary, mode)
        os.replace(temporary, target)
    except BaseException:
        os.unlink(temporary)
        raise
