# ==============================================================================
# deck.py   Bench decks from benches/ with their values set
# ==============================================================================
"""Plain ngspice decks under benches/ and the values a bench gives them.

A deck includes corner.spice from the folder it runs in, holds its settings
as one .param a line with values that run by hand at tt, and writes its data
to $data (ngspice -D data=NAME.dat).  A bench sets .param values and may point
an .include at a file of its own, and changes nothing else.

    python3 -m minocta.deck CORNER     # build/decks/CORNER for runs by hand
"""

import pathlib
import re
import sys

from minocta import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches"


class DeckError(ValueError):
    """A deck that lacks a setting the bench gives it."""


def _replace_once(text, pattern, line, what, path):
    found = re.findall(pattern, text, flags=re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise DeckError(f"{path}: {what} is set {len(found)} times, not once")
    return re.sub(pattern, lambda _: line, text, flags=re.MULTILINE | re.IGNORECASE)


def fill(path, params=None, files=None):
    """Text of the deck at PATH with PARAMS set and FILES included in place of the named ones."""
    path = pathlib.Path(path)
    if not path.exists():
        raise DeckError(f"no deck {path}")
    text = path.read_text()
    if not re.search(r"^\.include\s+corner\.spice\s*$", text, flags=re.MULTILINE | re.IGNORECASE):
        raise DeckError(f"{path}: no .include corner.spice")
    for name, value in (params or {}).items():
        text = _replace_once(text, rf"^\.param\s+{re.escape(name)}\s*=.*$",
                             f".param {name}={value}", f".param {name}", path)
    for name, target in (files or {}).items():
        text = _replace_once(text, rf"^\.include\s+{re.escape(name)}\s*$",
                             f".include {target}", f".include {name}", path)
    return text


def fill_pieces(path, params=None, files=None):
    """fill() for a deck that a run writes to its own folder.

    FILES maps an include to a file of the run, and every other include
    but corner.spice is named by its full path beside the deck.
    """
    path = pathlib.Path(path)
    if not path.exists():
        raise DeckError(f"no deck {path}")
    files = dict(files or {})
    included = re.findall(r"^\.include\s+(\S+)\s*$", path.read_text(), flags=re.MULTILINE | re.IGNORECASE)
    unknown = sorted(set(files) - set(included))
    if unknown:
        raise DeckError(f"{path}: no .include {unknown[0]}")
    targets = {}
    for include in included:
        if include != "corner.spice":
            target = pathlib.Path(files.get(include, path.parent / include))
            if not target.exists():
                raise DeckError(f"{path}: no file {target} for .include {include}")
            targets[include] = str(target)
    return fill(path, params, targets)


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 -m minocta.deck CORNER")
    corner = spice.named_corner(sys.argv[1])
    folder = ROOT / "build" / "decks" / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    spice.corner_file(folder, corner)
    spice.write_spiceinit(folder)
    print(f"{folder}: run a deck with  cd {folder} && ngspice ../../../benches/BENCH/DECK.cir")
    return 0


if __name__ == "__main__":
    sys.exit(main())
