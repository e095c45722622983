import dataclasses
import math

from neroma import mna as mna_module
from neroma import passivity, realise
from neroma.parasitics import spice
from neroma.reduction import order, prima


@dataclasses.dataclass
class Delivery:
    """The PRIMA model that Neroma delivers for one net, or the net itself where reduction gains nothing."""

    network: object
    system: object
    search: object
    name: str
    model: object = None
    realised: object = None
    record: object = None
    text: str = ""
    itself: str = ""
    problem: str = ""
    # the realisation's error against the model, or the error that left the net as itself
    agreement: float = math.nan

    @property
    def ok(self):
        return bool(self.text)

    @property
    def order(self):
        return self.model.order if self.model is not None else None

    def describe(self):
        if self.problem:
            return f"{self.network.name}: {self.problem}"
        if self.itself:
            return f"{self.network.name}: delivered as itself, {self.itself}"
        return f"{self.network.name}: PRIMA at q={self.order}, {self.realised.states} states"


def internal_states(network):
    """Internal nodes and inductor currents of the net as written, its own state count in a SPICE deck."""
    return len(network.nodes) - len(network.ports) + len(network.of_kind("L"))


def deliver(network, name=None, q_max=None):
    """Delivered order, model, realisation and passivity record of one net.

    A net is delivered as itself where its Krylov space closes within the search, where the delivered
    order reaches the net's own state count, or where the model has no pole-residue form. The order is
    compared before any realisation, so the outcome does not turn on whether a model of that size
    realises, and a realised model never has more states than its order.
    """
    name = name or f"{network.name}_prima"
    system = mna_module.stamp(network)
    search = order.delivered_order(system, q_max=q_max)
    found = Delivery(network, system, search, name)
    if search.itself:
        return _itself(found, f"its Krylov space closes at {search.dimension} columns")
    if not search.met:
        last = (f" (at q={search.tried[-1][0]}: entry error {search.tried[-1][1]:.3g}, "
                f"row-sum error {search.tried[-1][2]:.3g})" if search.tried else "")
        found.problem = f"no order up to q_max = {search.q_max} meets the band criterion{last}"
        return found

    own = internal_states(network)
    if search.order >= own:
        return _itself(found, f"its delivered order q={search.order} is not below the net's own {own} internal "
                              f"states (the order is compared before any model is built, and a realised model can "
                              f"hold fewer states than its order)")
    found.model = prima.congruence(system, search.basis.X[:, :search.order], search.order)
    try:
        found.realised = realise.pole_residue(found.model)
    except realise.RealisationError as error:
        found = _itself(found, f"the q={search.order} model has no pole-residue form ({error})")
        found.agreement = error.agreement
        return found
    found.agreement = found.realised.agreement
    found.text = realise.subcircuit(found.realised, name)
    found.record = passivity.check(found.model, found.realised, found.text)
    return found


def _itself(found, reason):
    found.itself = reason
    found.model = found.realised = found.record = None
    found.text = spice.write(dataclasses.replace(found.network, name=found.name))
    return found
