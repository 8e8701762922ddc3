"""Results of decks that several runs of one sign-off simulate alike, run once and read by the others.

The lsb bench runs the same search at 27 C and 1.2 V on a process for each of its five points, and the linearity
and power benches run it again at their nominal corners; the dac bench's run at 27 C and 1.2 V on the typical
process is its typical corner. A deck's record is keyed by a digest of all that its result depends on:

- its text, with each included file's path replaced by that file's own text less its comment lines, since the
  headers and cell netlists that signoff writes name their run and bench only in their first comment;
- the size and time of every file of the kit's ngspice models and compiled devices, which the headers reach through
  .lib lines;
- ngspice's version.

The first run to need a record holds its lock while ngspice runs, and the others wait for it; a failed run leaves no
record. A record holds the measures and the log, which the reading run copies into its own folder under its own
name, with a first line that says where it came from.
"""

import fcntl
import hashlib
import json
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "memo"
_INCLUDE = re.compile(r"(?im)^(\.include|\.lib)\s+(\S+)")
_kit = None


def _file_text(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuntimeError(f"the memo cannot read an included file: {error}") from None
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))


def _kit_signature():
    """Size and time of every kit model file and compiled device, and ngspice's version, read once a process."""
    global _kit
    if _kit is None:
        root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
        files = sorted(path for folder in ("models", "osdi") for path in (root / folder).rglob("*") if path.is_file())
        if not files:
            raise RuntimeError(f"the memo finds no kit models under {root}")
        digest = hashlib.sha256()
        for path in files:
            status = path.stat()
            digest.update(f"{path} {status.st_size} {status.st_mtime_ns}\n".encode())
        version = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
        if version.returncode != 0 or "ngspice" not in version.stdout:
            raise RuntimeError("the memo cannot read ngspice's version")
        digest.update(version.stdout.encode())
        _kit = digest.hexdigest()
    return _kit


def key(deck_text, folder):
    """The digest of a deck's text with its included files' texts in place of their paths, the kit and ngspice;
    relative paths are read from folder, where ngspice runs the deck."""
    digest = hashlib.sha256(_kit_signature().encode())

    def expand(text, base, depth):
        if depth > 8:
            raise RuntimeError("the memo met includes nested more than 8 deep")
        out = []
        for line in text.splitlines():
            match = _INCLUDE.match(line.strip())
            if match and match[1].lower() == ".include":
                path = (base / match[2]).resolve()
                out.append(f".include <<{expand(_file_text(path), path.parent, depth + 1)}>>")
            else:
                out.append(line)
        return "\n".join(out)

    digest.update(expand(deck_text, Path(folder).resolve(), 0).encode())
    return digest.hexdigest()


def run_once(deck_text, folder, name, simulate):
    """simulate() writes folder/name.log and returns a JSON-able result; a record of the same deck is read instead
    when one exists. Returns (result, the folder whose run made it, or None when this run made it)."""
    folder = Path(folder)
    FOLDER.mkdir(parents=True, exist_ok=True)
    digest = key(deck_text, folder)
    record = FOLDER / f"{digest}.json"
    with open(FOLDER / f"{digest}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if record.is_file():
            data = json.loads(record.read_text())
            (folder / f"{name}.sp").write_text(deck_text)
            (folder / f"{name}.log").write_text(
                f"* the memo's record of {data['deck']}, a deck whose text and included files equal this one's\n"
                + data["log"])
            return data["result"], data["deck"]
        result = simulate()
        log = (folder / f"{name}.log").read_text()
        temporary = record.with_suffix(".part")
        temporary.write_text(json.dumps({"deck": str(folder / f"{name}.sp"), "log": log, "result": result}))
        temporary.replace(record)
        return result, None
