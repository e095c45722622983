from pathlib import Path

from neroma.parasitics import spef, spice
from neroma.parasitics.network import NetworkError


def read(path, names=(), nets=()):
    """The network of a SPICE or SPEF file, and the reader's name for it (spef or spice)."""
    path = Path(path)
    if not path.is_file():
        raise NetworkError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        first = handle.readline().strip()
    if path.suffix.lower() == ".spef" or first.startswith("*SPEF"):
        if nets:
            raise NetworkError(f"{path}: --nets is for a SPICE netlist; a SPEF file takes --net for each net")
        return spef.read(path, list(names) or None), "spef"
    if names:
        raise NetworkError(f"{path}: --net names a net of a SPEF file, and this is a SPICE netlist")
    return spice.read(path, nets=nets), "spice"
