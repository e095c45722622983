import dataclasses
import math
import re

import numpy as np
import scipy.linalg

STATE_CAPACITANCE = 1e-15
NILPOTENT = 1e-6
ROUNDING = 1e-8
GAP = 100.0
NULL = 1e-9
CANCELLED = 1e-12
AGREEMENT = 1e-8
NEGLIGIBLE = 1e-12
BAND = (1e6, 50e9)
CHECK_FREQUENCIES = (1e6, 1e9, 5e10)


class RealisationError(Exception):
    """A model with no pole-residue form. agreement is the split's error against the pencil where that was the
    cause, else nan."""

    def __init__(self, message, agreement=math.nan):
        super().__init__(message)
        self.agreement = agreement


@dataclasses.dataclass
class PoleResidue:
    """Y(s) = D + sE + sum_k c_k b_k^T / (s - p_k), one state per pole.

    Complex poles come once per conjugate pair, with complex b and c. agreement is the largest error of the form
    against the model's pencil at CHECK_FREQUENCIES, relative to the pencil's largest entry, where it was checked.
    In the derivative form each pole term is taken less its value at DC, c_k b_k^T s / (p_k (s - p_k)), so D is
    Y(0), and the subcircuit draws the term through the derivative of the pole's state.
    """

    ports: list
    D: np.ndarray
    E: np.ndarray
    poles: np.ndarray
    b: np.ndarray
    c: np.ndarray
    agreement: float = math.nan
    derivative: bool = False

    def admittance(self, s):
        Y = self.D + s * self.E
        for pole, b, c in zip(self.poles, self.b, self.c):
            pair = [(pole, c, b)] + ([(pole.conjugate(), c.conj(), b.conj())] if pole.imag != 0 else [])
            for value, left, right in pair:
                weight = s / value if self.derivative else 1.0
                Y = Y + np.outer(left, right) * (weight / (s - value))
        return Y

    def states_at_dc(self, voltages):
        """State values with the port voltages held at DC."""
        return np.array([-(b @ voltages) / pole for pole, b in zip(self.poles, self.b)])

    @property
    def all_poles(self):
        """Every finite pole, with both members of each conjugate pair."""
        return np.concatenate([self.poles, self.poles[self.poles.imag != 0].conj()]) if len(self.poles) else self.poles

    @property
    def states(self):
        return int(sum(1 if pole.imag == 0 else 2 for pole in self.poles))


def _expansion_point(model):
    """0 where G is well conditioned, else a real point well away from the poles of a stable model."""
    if np.linalg.cond(model.G) < 1e12:
        return 0.0
    return float(np.linalg.norm(model.G, 2) / max(np.linalg.norm(model.C, 2), 1e-300))


def split_limit(A):
    """Eigenvalues of A at or below this magnitude belong to the polynomial part D + sE.

    Every eigenvalue within ROUNDING of the norm of A joins it, since a Jordan block of two at zero
    spreads to about the square root of the machine precision. Above that, up to NILPOTENT, an eigenvalue
    joins only while it stays within GAP of the one below it, because a Ritz value of a Jordan block lies
    close to its neighbours, while a real pole far above the band stands apart from them and must stay
    finite: as part of D + sE its first-order term would leave E indefinite.
    """
    if not A.size:
        return 0.0
    norm = np.linalg.norm(A, 2)
    top = None
    for size in np.sort(np.abs(np.linalg.eigvals(A))):
        if size <= ROUNDING * norm or (top is not None and size <= NILPOTENT * norm and size <= GAP * top):
            top = size
            continue
        return 0.0 if top is None else float((top + size) / 2)
    return math.inf


def _charge_form(C, voltages, growing, first_order):
    """E as V^T C V, V the state that the port voltages set directly, where the polynomial part is nilpotent.

    There the state part that grows with s lies in the null space of C, the ports charge C only along V,
    and E is a congruence of C, nonnegative definite as C is. The first-order term of the split's block is
    the same E in exact arithmetic but can lose that to rounding. A block that holds finite eigenvalues (a
    far pair whose terms cancel in the band) has no such form and keeps its first-order term, and so does
    a congruence at rounding level, because the pencil holds that first-order term to rounding.
    """
    size = np.linalg.norm(C, 2)
    if np.linalg.norm(C @ growing) > NULL * size * np.linalg.norm(growing):
        return first_order
    E = (voltages.conj().T @ C @ voltages).real
    if np.linalg.norm(E, 2) <= CANCELLED * size * np.linalg.norm(voltages, 2) ** 2:
        return first_order
    return (E + E.T) / 2


def pole_residue(model):
    """Split (I + (s - s0) A)^-1, A = (G + s0 C)^-1 C, into its finite poles and its polynomial part D + sE.

    PRIMA's G^ can be singular at a low order (a common-mode direction with no conductance), so the
    expansion moves off s = 0 then.
    """
    q = model.G.shape[0]
    shift = _expansion_point(model)
    pencil = model.G + shift * model.C
    A = np.linalg.solve(pencil, model.C)
    right = np.linalg.solve(pencil, model.B)
    left = model.L.T
    if not np.all(np.isfinite(A)):
        raise RealisationError(f"{model.method} q={model.order}: (G + s0 C)^-1 C is not finite")
    limit = split_limit(A)

    # finite poles first, the nilpotent part (the sC of the ports) after
    T, Z, count = scipy.linalg.schur(A.astype(complex), output="complex", sort=lambda value: abs(value) > limit)
    T11, T12, T22 = T[:count, :count], T[:count, count:], T[count:, count:]
    Y = scipy.linalg.solve_sylvester(T11, -T22, -T12) if count and count < q else np.zeros((count, q - count))
    S = np.block([[np.eye(count), Y], [np.zeros((q - count, count)), np.eye(q - count)]])
    S_inverse = np.block([[np.eye(count), -Y], [np.zeros((q - count, count)), np.eye(q - count)]])
    left_t = left @ Z @ S
    right_t = S_inverse @ Z.conj().T @ right

    # a term that moves Y by less than NEGLIGIBLE of its size anywhere in the band is rounding
    reach = max(np.abs(model.admittance(2j * np.pi * frequency)).max() for frequency in BAND)

    # polynomial part
    left2, right2 = left_t[:, count:], right_t[count:, :]
    E = -(left2 @ T22 @ right2).real
    D = (left2 @ right2).real - shift * E
    if model.congruence:
        basis2 = (Z @ S)[:, count:]
        E = _charge_form(model.C, basis2 @ right2, -basis2 @ T22 @ right2, E)
    if np.abs(E).max(initial=0.0) * 2 * np.pi * BAND[1] <= NEGLIGIBLE * reach:
        E = np.zeros_like(E)

    # finite part
    values, W = np.linalg.eig(T11)
    left1 = left_t[:, :count] @ W
    right1 = np.linalg.solve(W, right_t[:count, :])
    poles, bs, cs = [], [], []
    order = np.argsort(values.real)
    for k in order:
        pole = shift - 1.0 / values[k]
        u, w = left1[:, k] / values[k], right1[k, :]
        if np.linalg.norm(u) * np.linalg.norm(w) <= NEGLIGIBLE * reach * max(abs(pole.real), 2 * np.pi * BAND[0]):
            continue
        if abs(pole.imag) <= 1e-9 * abs(pole):
            pole = complex(pole.real)
            # a real pole's residue is real up to a complex factor shared by u and w
            phase = w[np.argmax(np.abs(w))]
            u, w = (u * phase).real, (w / phase).real
        elif pole.imag < 0:
            continue
        norm = np.linalg.norm(w)
        # scale the state to a port-voltage-sized value, to avoid states far below vntol
        b = abs(pole) * w / norm
        c = u * norm / abs(pole)
        poles.append(pole), bs.append(b), cs.append(c)
    realised = PoleResidue(list(model.ports), D, E, np.array(poles), np.array(bs), np.array(cs))

    # The split must give back the pencil, or the subcircuit would not be this model. The pencil is
    # evaluated in its Schur basis, which is exact to rounding, because a direct solve of G + sC loses
    # digits wherever sC dwarfs G and would be the larger error of the two.
    schur_left, schur_right = left @ Z, Z.conj().T @ right
    errors = []
    for frequency in CHECK_FREQUENCIES:
        s = 2j * np.pi * frequency
        want = schur_left @ scipy.linalg.solve_triangular(np.eye(q) + (s - shift) * T, schur_right)
        error = np.abs(realised.admittance(s) - want).max() / max(np.abs(want).max(), 1e-300)
        if not error <= AGREEMENT:
            raise RealisationError(f"{model.method} q={model.order}: the pole-residue form differs from the model by "
                                   f"{error:.3g} at {frequency:.3g} Hz, over the limit of {AGREEMENT:g} (a repeated "
                                   f"pole or an s^2 term)", error if not math.isnan(error) else math.inf)
        errors.append(error)
    realised.agreement = max(errors)
    return realised


def _number(value):
    return f"{value:.12e}"


def _cleaned(E):
    return np.where(np.abs(E) > 1e-12 * max(np.abs(E).max(), 1e-300), E, 0.0)


def _skew(E):
    E = _cleaned(E)
    skew = (E - E.T) / 2
    return np.where(np.abs(skew) > 1e-9 * max(np.abs(E).max(), 1e-300), skew, 0.0)


def capacitor_cards(E):
    """(name, port, other port or None for ground, value) of the capacitors that hold the symmetric part of E.

    A negative value stays a capacitor card, because ngspice 45 takes ddt() of a B source as zero in
    AC analysis and its AC check would then miss the term.
    """
    E = _cleaned(E)
    symmetric = (E + E.T) / 2
    cards = []
    for i in range(len(E)):
        ground = symmetric[i].sum()
        if ground != 0 and abs(ground) > 1e-12 * max(np.abs(symmetric[i]).max(), 1e-300):
            cards.append((f"Ce{i + 1}", i, None, ground))
        for j in range(i + 1, len(E)):
            if symmetric[i, j] != 0:
                cards.append((f"Ce{i + 1}_{j + 1}", i, j, -symmetric[i, j]))
    return cards


def negative_capacitors(realised):
    return sum(1 for card in capacitor_cards(realised.E) if card[3] < 0)


def subcircuit(realised, name):
    """ngspice text of the pole-residue model, between the ports in order."""
    ports = [f"p{k + 1}" for k in range(len(realised.ports))]
    lines = [f".subckt {name} {' '.join(ports)}"]
    cs = STATE_CAPACITANCE

    # direct term
    for i, port in enumerate(ports):
        for j, other in enumerate(ports):
            if realised.D[i, j] != 0:
                lines.append(f"Gd{i + 1}_{j + 1} {port} 0 {other} 0 {_number(realised.D[i, j])}")

    # capacitive term
    for card, a, b, value in capacitor_cards(realised.E):
        lines.append(f"{card} {ports[a]} {ports[b] if b is not None else 0} {_number(value)}")

    # the part of E that no capacitor can hold: port i draws E_ij dv_j/dt through a copy of port j
    skew = _skew(realised.E)
    for j, other in enumerate(ports):
        if not np.any(skew[:, j]):
            continue
        lines.append(f"Ed{j + 1} d{j + 1} 0 {other} 0 1")
        lines.append(f"Vd{j + 1} d{j + 1} s{j + 1} 0")
        lines.append(f"Cd{j + 1} s{j + 1} 0 {_number(cs)}")
        for i, port in enumerate(ports):
            if skew[i, j] != 0:
                lines.append(f"Fd{i + 1}_{j + 1} {port} 0 Vd{j + 1} {_number(skew[i, j] / cs)}")

    # one state per real pole, two per complex pair; in the derivative form each state's capacitor returns through
    # a 0 V source, whose current cs dx/dt the ports copy, so the term draws nothing at DC
    def state(node, suffix):
        if not realised.derivative:
            lines.append(f"Cx{suffix} {node} 0 {_number(cs)}")
            return
        lines.append(f"Cx{suffix} {node} y{suffix} {_number(cs)}")
        lines.append(f"Vx{suffix} y{suffix} 0 0")

    def drawn(suffix, port_number, node, value):
        """The port's current value * x, or value * dx/dt of the state in the derivative form."""
        if realised.derivative:
            lines.append(f"Fc{suffix}_{port_number} {ports[port_number - 1]} 0 Vx{suffix} {_number(value / cs)}")
        else:
            lines.append(f"Gc{suffix}_{port_number} {ports[port_number - 1]} 0 {node} 0 {_number(value)}")

    for k, (pole, b, c) in enumerate(zip(realised.poles, realised.b, realised.c), 1):
        drawing = c / pole if realised.derivative else c
        if pole.imag == 0:
            node = f"x{k}"
            state(node, k)
            lines.append(f"Gp{k} {node} 0 {node} 0 {_number(-pole.real * cs)}")
            for j, port in enumerate(ports):
                lines.append(f"Gb{k}_{j + 1} 0 {node} {port} 0 {_number(b[j].real * cs)}")
            for i in range(len(ports)):
                drawn(k, i + 1, node, drawing[i].real)
            continue
        sigma, omega = pole.real, pole.imag
        real, imaginary = f"x{k}r", f"x{k}i"
        state(real, f"{k}r")
        state(imaginary, f"{k}i")
        # d/dt [xr; xi] = [[sigma, -omega], [omega, sigma]] [xr; xi] + [Re b; Im b] v
        lines.append(f"Gp{k}rr {real} 0 {real} 0 {_number(-sigma * cs)}")
        lines.append(f"Gp{k}ri {real} 0 {imaginary} 0 {_number(omega * cs)}")
        lines.append(f"Gp{k}ir {imaginary} 0 {real} 0 {_number(-omega * cs)}")
        lines.append(f"Gp{k}ii {imaginary} 0 {imaginary} 0 {_number(-sigma * cs)}")
        for j, port in enumerate(ports):
            lines.append(f"Gb{k}r_{j + 1} 0 {real} {port} 0 {_number(b[j].real * cs)}")
            lines.append(f"Gb{k}i_{j + 1} 0 {imaginary} {port} 0 {_number(b[j].imag * cs)}")
        # port current 2 Re(c z) = 2 Re(c) xr - 2 Im(c) xi, with c / p and dz/dt in the derivative form
        for i in range(len(ports)):
            drawn(f"{k}r", i + 1, real, 2 * drawing[i].real)
            drawn(f"{k}i", i + 1, imaginary, -2 * drawing[i].imag)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


_FIELDS = {"Gd": 6, "Ce": 4, "Ed": 6, "Vd": 4, "Cd": 4, "Fd": 5, "Cx": 4, "Vx": 4, "Gp": 6, "Gb": 6, "Gc": 6, "Fc": 5}
_CARD = re.compile(r"(?P<kind>Gd|Ce|Ed|Vd|Cd|Fd|Cx|Vx|Gp|Gb|Gc|Fc)(?P<k>\d+)(?P<part>[ri]{0,2})(?:_(?P<j>\d+))?$")


def read(text):
    """The pole-residue model that the cards of subcircuit's text hold, each value as written.

    Every card must be of a kind that subcircuit writes, with its count of fields, once, and each pole's state
    capacitors and Gp cards must be whole; anything else raises RealisationError.
    """
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    if not lines or not lines[0].startswith(".subckt ") or not lines[-1].startswith(".ends"):
        raise RealisationError("not a subcircuit written by realise.subcircuit: no .subckt ... .ends")
    ports = lines[0].split()[2:]
    index = {port: k for k, port in enumerate(ports)}
    size = len(ports)
    D, symmetric, skew = np.zeros((size, size)), np.zeros((size, size)), np.zeros((size, size))
    copies, copied, states, drawn, derivative = {}, {}, {}, {}, set()

    def port(node, line):
        if node not in index:
            raise RealisationError(f"card {line!r} names {node}, which is not a port")
        return index[node]

    def ground(node, line):
        if node != "0":
            raise RealisationError(f"card {line!r} is not to ground")

    seen = set()
    for line in lines[1:-1]:
        words = line.split()
        found = _CARD.match(words[0])
        try:
            value = float(words[-1])
        except ValueError:
            found = None
        if not found or len(words) != _FIELDS[found["kind"]] or not math.isfinite(value) or words[0] in seen:
            raise RealisationError(f"card {line!r} is not one that realise.subcircuit writes")
        seen.add(words[0])
        kind, k, part, j = found["kind"], found["k"], found["part"], found["j"]
        nodes = words[1:-1]
        if kind == "Gd":
            ground(nodes[1], line), ground(nodes[3], line)
            D[port(nodes[0], line), port(nodes[2], line)] = value
        elif kind == "Ce":
            a = port(nodes[0], line)
            if nodes[1] == "0":
                symmetric[a, a] += value
            else:
                other = port(nodes[1], line)
                symmetric[a, a] += value
                symmetric[other, other] += value
                symmetric[a, other] -= value
                symmetric[other, a] -= value
        elif kind == "Cd":
            copies[int(k) - 1] = value
        elif kind == "Fd":
            copied[(port(nodes[0], line), int(j) - 1)] = value
        elif kind in ("Ed", "Vd"):
            continue
        else:
            state = states.setdefault(k, {"b": {}, "c": {}, "p": {}})
            if kind == "Cx":
                state.setdefault("cs", {})[part] = value
            elif kind == "Vx":
                derivative.add(True)
            elif kind == "Gp":
                state["p"][part] = value
            elif kind == "Gb":
                state["b"][(part, port(nodes[2], line))] = value
            else:
                derivative.add(kind == "Fc")
                drawn[(k, part, port(nodes[0], line))] = value
    if len(derivative) > 1:
        raise RealisationError("the subcircuit mixes states drawn directly and through their derivative")
    for (i, j), gain in copied.items():
        if j not in copies:
            raise RealisationError(f"Fd{i + 1}_{j + 1} copies port {j + 1}, which has no Cd card")
        skew[i, j] = gain * copies[j]
    is_derivative = derivative == {True}

    poles, bs, cs = [], [], []
    for k, state in states.items():
        capacitance = state.get("cs", {})
        complex_pole = set(capacitance) == {"r", "i"}
        if set(capacitance) not in ({""}, {"r", "i"}) or len(set(capacitance.values())) != 1:
            raise RealisationError(f"pole {k}: its state capacitors are not those of one real or one complex pole")
        size_cs = capacitance["r" if complex_pole else ""]
        b, c = np.zeros(size, complex), np.zeros(size, complex)
        if complex_pole:
            p = state["p"]
            if set(p) != {"rr", "ri", "ir", "ii"} or p["rr"] != p["ii"] or p["ri"] != -p["ir"]:
                raise RealisationError(f"pole {k}: its Gp cards are not those of a conjugate pair")
            pole = complex(-p["rr"], p["ri"]) / size_cs
            for j in range(size):
                b[j] = complex(state["b"].get(("r", j), 0.0), state["b"].get(("i", j), 0.0)) / size_cs
                c[j] = complex(drawn.get((k, "r", j), 0.0), -drawn.get((k, "i", j), 0.0)) / 2
        else:
            if set(state["p"]) != {""}:
                raise RealisationError(f"pole {k}: it has no Gp card")
            pole = complex(-state["p"][""] / size_cs)
            for j in range(size):
                b[j] = state["b"].get(("", j), 0.0) / size_cs
                c[j] = drawn.get((k, "", j), 0.0)
        if is_derivative:
            c = c * size_cs * pole
        poles.append(pole), bs.append(b), cs.append(c)
    shape = (len(poles), size)
    return PoleResidue(ports, D, symmetric + skew, np.array(poles, dtype=complex),
                       np.array(bs, dtype=complex).reshape(shape), np.array(cs, dtype=complex).reshape(shape),
                       derivative=is_derivative)
