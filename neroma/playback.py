import dataclasses
import math

from neroma import delivery, passivity, realise
from neroma.reduction import awe, elmore, prima

METHODS = ("elmore", "awe", "arnoldi", "prima")


def cards(text):
    """Element cards of a netlist's text."""
    return sum(1 for line in text.splitlines() if line[:1].isalpha())


@dataclasses.dataclass
class Playback:
    """One model of a net as it is played back: its subcircuit text, or the reason there is none."""

    method: str
    name: str
    text: str = ""
    order: object = ""
    record: object = None
    problem: str = ""
    notes: list = dataclasses.field(default_factory=list)
    states: int | None = None
    # the pole-residue form's error against the model's pencil, where the model has a pencil
    agreement: float = math.nan

    @property
    def cards(self):
        return cards(self.text) if self.text else None


def prima_model(prepared):
    """PRIMA at the delivered order, or the net itself where the search delivers it as itself."""
    delivered = "itself" if prepared.itself else prepared.order
    states = (delivery.internal_states(prepared.network) if prepared.itself else
              prepared.realised.states if prepared.realised is not None else None)
    return Playback("prima", prepared.name, prepared.text, delivered if prepared.ok else "", prepared.record,
                    prepared.problem, states=states, agreement=prepared.agreement)


def arnoldi_model(prepared, name):
    """Block Arnoldi at the order of the PRIMA search."""
    q = prepared.search.order
    if q is None:
        return Playback("arnoldi", name, problem=f"no order to build at: {prepared.problem}")
    model = prima.block_arnoldi(prepared.system, q)
    try:
        realised = realise.pole_residue(model)
    except realise.RealisationError as error:
        return Playback("arnoldi", name, order=q, problem=str(error), agreement=error.agreement)
    text = realise.subcircuit(realised, name)
    return Playback("arnoldi", name, text, q, passivity.check(model, realised, text), states=realised.states,
                    agreement=realised.agreement)


def awe_model(prepared, name):
    """AWE at its own orders, one to five poles per entry, and once more at the PRIMA order as a finding."""
    fitted = awe.fit(prepared.system)
    notes = [record.describe() for record in fitted.records]
    if prepared.search.order is not None:
        notes.append("at the PRIMA order: " + awe.attempt(prepared.system, prepared.search.order).describe())
    if fitted.order is None:
        return Playback("awe", name, problem=fitted.problem, notes=notes)
    realised = fitted.realised
    text = realise.subcircuit(realised, name)
    record = passivity.judge("awe", fitted.order, realised, "no pencil", "no pencil", text)
    return Playback("awe", name, text, fitted.order, record, notes=notes, states=realised.states)


def elmore_model(network, pin, name):
    """The Elmore model of a net with the same pin capacitance on every receiver port."""
    built = elmore.model(network, {port: pin for port in network.receivers})
    return Playback("elmore", name, elmore.subcircuit(built, name), built.order, passivity.check_elmore(built),
                    states=built.order)
