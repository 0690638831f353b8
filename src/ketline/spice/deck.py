# Deck templates and their includes
import hashlib
import re
import string
from dataclasses import dataclass, field
from pathlib import Path

DECK_DIR = Path(__file__).resolve().parents[3] / "decks"

_INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\"[^\"]+\"|'[^']+'|\S+)", re.IGNORECASE)
_LIB_USE = re.compile(r"^\s*\.lib\s+(\"[^\"]+\"|'[^']+'|\S+)\s+(\S+)\s*$", re.IGNORECASE)


class DeckError(Exception):
    pass


@dataclass
class Deck:
    name: str
    text: str
    context: dict = field(default_factory=dict)

    def describe(self):
        details = ", ".join(f"{key} {value}" for key, value in self.context.items())
        return f"deck {self.name}" + (f" ({details})" if details else "")

    @property
    def lines(self):
        return self.text.splitlines()


def template_path(name):
    path = DECK_DIR / f"{name}.sp"
    if not path.is_file():
        raise DeckError(f"there is no deck template {path}")
    return path


def render(name, values, context=None):
    """Fills decks/NAME.sp; a placeholder without a value is an error."""
    template = string.Template(template_path(name).read_text())
    try:
        text = template.substitute({key: str(value) for key, value in values.items()})
    except KeyError as error:
        raise DeckError(f"deck template {name} needs a value for ${error.args[0]}") from None
    except ValueError as error:
        raise DeckError(f"deck template {name} has a bad placeholder: {error}") from None
    return Deck(name, text, dict(context or {}))


def _unquote(text):
    return text[1:-1] if text[:1] in "\"'" and text[-1:] == text[:1] else text


def _section(lines, section, path):
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib" and words[1].lower() == section.lower():
            start = index + 1
        elif start is not None and words[:1] and words[0].lower() == ".endl":
            return lines[start:index]
    raise DeckError(f"section {section} is missing from {path}")


def included_files(text, base):
    """Every file that `text` reaches through .include and .lib at any depth, with its SHA-256."""
    found = {}
    seen = set()

    def walk(lines, folder, origin):
        for line in lines:
            match = _LIB_USE.match(line)
            if match:
                visit(folder / _unquote(match.group(1)), match.group(2), origin)
                continue
            match = _INCLUDE.match(line)
            if match:
                visit(folder / _unquote(match.group(1)), None, origin)

    def visit(path, section, origin):
        path = Path(path)
        key = (str(path), (section or "").lower())
        if key in seen:
            return
        seen.add(key)
        if not path.is_file():
            raise DeckError(f"{origin} includes {path}, which does not exist")
        content = path.read_bytes()
        found[str(path)] = hashlib.sha256(content).hexdigest()
        lines = content.decode("utf-8", "replace").splitlines()
        if section:
            lines = _section(lines, section, path)
        walk(lines, path.parent, path)

    walk(text.splitlines(), Path(base), "the deck")
    return dict(sorted(found.items()))
