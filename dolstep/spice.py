# ---------------------------------------------------------------------------
# spice.py  ngspice runs inside signoff command benches
# ---------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

# the same interpreter settings as signoff's own deck runs
SPICEINIT = """set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
set num_threads=1
"""

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


class SpiceError(RuntimeError):
    """An ngspice run that failed, or a bench environment that is incomplete."""


def environment():
    """Header, netlist and run folder that signoff gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"not run by signoff: {', '.join(missing)} unset")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise SpiceError(f"{path}: missing")
    return header, netlist, folder


def expand(deck_path, root):
    """Deck text with $ROOT replaced, and its project includes inlined.

    Inlining keeps a run folder self-contained, as signoff's own decks are."""
    deck_path = Path(deck_path)
    if not deck_path.is_file():
        raise SpiceError(f"{deck_path}: no such deck")
    text = deck_path.read_text().replace("$ROOT", str(root))

    def inline(match):
        return expand(match.group(1), root)

    return INCLUDE.sub(inline, text)


def run(folder, body, title, name="run"):
    """Write NAME.sp with the corner's header and cells, run it, return its log."""
    header, netlist, _ = environment()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {title}\n.include {header}\n.include {netlist}\n{body}\n")
    log = folder / f"{name}.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    found = ERROR_LINE.search(text)
    if found:
        line = text[found.start():].splitlines()[0]
        raise SpiceError(f"{deck}: {line.strip()}")
    return text
