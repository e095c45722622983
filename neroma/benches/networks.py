import collections
import threading
from pathlib import Path

from neroma import characterise, delivery, kits, playback
from neroma.layout import extract
from neroma.parasitics import spef, spice

ROOT = Path(__file__).resolve().parent.parent.parent
ROUTED = Path("tests") / "fixtures" / "routed"
ROUTED_VARIANT = "routed"
ROUTED_SPEF = "gcd.spef"
# nets that hold more than one net: ports of each, driver first
BUSES = {"bus2_m2": (2, 2)}


def short(cell):
    """A cell's name without its library prefix: buf_2 for sky130_fd_sc_hd__buf_2, buf_4 for sg13g2_buf_4."""
    return cell.split("__")[-1].removeprefix("sg13g2_")


def net_file(kit, net, variant="nominal"):
    """The extracted netlist of a drawn net at one extraction variant, which its header must name."""
    name = extract.netlist_name(net, variant)
    for base in (ROOT, Path.cwd()):
        path = base / "tests" / "cases" / "nets" / kit / name
        if path.is_file():
            named = extract.read_variant(path.read_text(), path)
            if named != variant:
                raise extract.ExtractError(f"{path}: its header names variant {named}, not {variant}")
            return path
    raise FileNotFoundError(f"no extracted netlist {name} of {kit} under tests/cases/nets/{kit}/")


def routed_folder(kit):
    """The routed nets of the flow platform of a kit, as committed under tests/fixtures/routed/."""
    platform = kits.load(kit).platform
    if not platform:
        raise FileNotFoundError(f"kit {kit} names no flow platform, so it has no routed nets")
    for base in (ROOT, Path.cwd()):
        folder = base / ROUTED / platform
        if folder.is_dir():
            return folder
    raise FileNotFoundError(f"no routed nets of {kit} under {ROUTED / platform}/")


def routed_nets(kit):
    """The routed nets of the sample: those whose SPICE form is committed beside the flow's SPEF."""
    found = sorted(path.stem for path in routed_folder(kit).glob("*.spice"))
    if not found:
        raise FileNotFoundError(f"no routed nets of {kit} in {routed_folder(kit)}")
    return found


def routed_spef(kit):
    path = routed_folder(kit) / ROUTED_SPEF
    if not path.is_file():
        raise FileNotFoundError(f"no SPEF of the routed design of {kit} at {path}")
    return path


def routed_network(kit, net):
    """A routed net read from the flow's SPEF, named as its SPICE form is (req_msg_16_ for req_msg[16])."""
    path = routed_spef(kit)
    found = once(("spef", str(path)), lambda: spef.load(path))
    names = [name for name in found.nets if spef.safe(name) == net]
    if len(names) != 1:
        raise FileNotFoundError(f"{path}: {len(names)} nets named {net} once their names are made safe for SPICE")
    return spef.read(path, names, found)


_locks = collections.defaultdict(threading.Lock)
_locks_lock = threading.Lock()
_made = {}


def once(key, make):
    """make() for key, run once per process even when several workers ask for it at the same time."""
    with _locks_lock:
        lock = _locks[key]
    with lock:
        if key not in _made:
            _made[key] = make()
        return _made[key]


def network_of(kit, net, variant="nominal"):
    """The network of a net of a kit at one extraction variant, or a routed net, once per process."""
    def make():
        if variant == ROUTED_VARIANT:
            return routed_network(kit, net)
        return spice.read(net_file(kit, net, variant), nets=BUSES.get(net, ()))

    return once(("network", kit, net, variant), make)


def provide(kit, net, variant, network):
    """Registers a network that the user gives as the net of that kit, name and variant for the runs of this
    process. The same net may be given again, another net of that name may not."""
    with _locks_lock:
        known = _made.setdefault(("network", kit, net, variant), network)
    if known != network:
        raise ValueError(f"{kit} net {net} ({variant}) was given twice, as two different networks")


def prepare(kit, net, variant="nominal"):
    """The net of a kit at one extraction variant with its delivered PRIMA model, once per process."""
    return once(("prima", kit, net, variant),
                lambda: delivery.deliver(network_of(kit, net, variant), f"{net}_prima"))


def net_models(kit, net, variant="nominal"):
    """The models of a net that serve every driver, receiver and corner of its variant: AWE, block Arnoldi and
    PRIMA."""
    return once(("models", kit, net, variant), lambda: _net_models(kit, net, variant))


def _net_models(kit, net, variant):
    prepared = prepare(kit, net, variant)
    return {"prima": playback.prima_model(prepared), "arnoldi": playback.arnoldi_model(prepared, f"{net}_arnoldi"),
            "awe": playback.awe_model(prepared, f"{net}_awe")}


def elmore_model(kit, case, folder):
    """The Elmore model of the case's net, loaded by the pin capacitance of its receiver cell at its corner."""
    def make():
        network = prepare(case.kit, case.net, case.variant).network
        pin = pin_capacitance(kit, case.corner, case.receiver, folder)
        return playback.elmore_model(network, pin, f"{case.net}_elmore_{short(case.receiver)}_{case.corner}")

    return once(("elmore", case.kit, case.corner, case.net, case.receiver), make)


def elmore_recorded(kit, corner, net, receiver):
    """The Elmore model that a run of this process built, or None. receiver may be the short name."""
    for key, made in _made.items():
        if key[0] == "elmore" and key[1:4] == (kit, corner, net) and short(key[4]) == short(receiver):
            return made
    return None


def measured(kit):
    """{(corner, cell): {"pin": F, "drive": ohm}} of what the runs of this process measured of the kit's cells."""
    found = {}
    for key, value in _made.items():
        if key[0] in ("pin", "drive") and key[1] == kit:
            found.setdefault((key[2], key[3]), {})[key[0]] = value
    return found


def drive_resistance(kit, corner, cell, folder):
    return once(("drive", kit.name, corner, cell),
                lambda: characterise.drive_resistance(kit, corner, cell, Path(folder) / "drive" / short(cell)))


def pin_capacitance(kit, corner, cell, folder):
    return once(("pin", kit.name, corner, cell),
                lambda: characterise.pin_capacitance(kit, corner, cell, Path(folder) / "pin" / short(cell)))
