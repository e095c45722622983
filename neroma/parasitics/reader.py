from pathlib import Path

from neroma.parasitics import spef, spice
from neroma.parasitics.network import NetworkError


def read(path, names=(), nets=()):
    """The network of a SPICE or SPEF file, and the reader's name for it (spef or spice).

    A gzip file is decompressed in memory and read as what it holds, SPEF or SPICE, by the suffix under its .gz or
    by its first line.
    """
    path = Path(path)
    if not path.is_file():
        raise NetworkError(f"{path}: no such file")

    # suffix and first line
    text, suffix = None, path.suffix.lower()
    if spef.compressed(path):
        text = spef.unzipped(path, "SPEF file or SPICE netlist")
        first = text.splitlines()[0].strip() if text else ""
        if suffix == ".gz":
            suffix = Path(path.stem).suffix.lower()
    else:
        with open(path, errors="replace") as handle:
            first = handle.readline().strip()

    if suffix == ".spef" or first.startswith("*SPEF"):
        if nets:
            raise NetworkError(f"{path}: --nets is for a SPICE netlist; a SPEF file takes --net for each net")
        found = spef.Spef(text, str(path)) if text is not None else None
        return spef.read(path, list(names) or None, found), "spef"
    if names:
        raise NetworkError(f"{path}: --net names a net of a SPEF file, and this is a SPICE netlist")
    if text is not None:
        return spice.parse(text, str(path), nets=nets), "spice"
    return spice.read(path, nets=nets), "spice"
