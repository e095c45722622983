import dataclasses

import numpy as np
import scipy.linalg

STATE_CAPACITANCE = 1e-15
NILPOTENT = 1e-9
AGREEMENT = 1e-8
NEGLIGIBLE = 1e-12
BAND = (1e6, 50e9)
CHECK_FREQUENCIES = (1e6, 1e9, 5e10)


class RealisationError(Exception):
    pass


@dataclasses.dataclass
class PoleResidue:
    """Y(s) = D + sE + sum_k c_k b_k^T / (s - p_k), one state per pole.

    Complex poles come once per conjugate pair, with complex b and c.
    """

    ports: list
    D: np.ndarray
    E: np.ndarray
    poles: np.ndarray
    b: np.ndarray
    c: np.ndarray

    def admittance(self, s):
        Y = self.D + s * self.E
        for pole, b, c in zip(self.poles, self.b, self.c):
            term = np.outer(c, b) / (s - pole)
            Y = Y + (term + np.outer(c.conj(), b.conj()) / (s - pole.conjugate()) if pole.imag != 0 else term)
        return Y

    def states_at_dc(self, voltages):
        """State values with the port voltages held at DC."""
        return np.array([-(b @ voltages) / pole for pole, b in zip(self.poles, self.b)])


def _expansion_point(model):
    """0 where G is well conditioned, else a real point well away from the poles of a stable model."""
    if np.linalg.cond(model.G) < 1e12:
        return 0.0
    return float(np.linalg.norm(model.G, 2) / max(np.linalg.norm(model.C, 2), 1e-300))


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
    scale = np.abs(np.linalg.eigvals(A)).max() if q else 0.0
    if not np.isfinite(scale):
        raise RealisationError(f"{model.method} q={model.order}: (G + s0 C)^-1 C is not finite")

    # finite poles first, the nilpotent part (the sC of the ports) after
    T, Z, count = scipy.linalg.schur(A.astype(complex), output="complex", sort=lambda value: abs(value) > NILPOTENT * scale)
    T11, T12, T22 = T[:count, :count], T[:count, count:], T[count:, count:]
    Y = scipy.linalg.solve_sylvester(T11, -T22, -T12) if count and count < q else np.zeros((count, q - count))
    S = np.block([[np.eye(count), Y], [np.zeros((q - count, count)), np.eye(q - count)]])
    S_inverse = np.block([[np.eye(count), -Y], [np.zeros((q - count, count)), np.eye(q - count)]])
    left_t = left @ Z @ S
    right_t = S_inverse @ Z.conj().T @ right

    # polynomial part
    left2, right2 = left_t[:, count:], right_t[count:, :]
    E = -(left2 @ T22 @ right2).real
    D = (left2 @ right2).real - shift * E

    # finite part
    values, W = np.linalg.eig(T11)
    left1 = left_t[:, :count] @ W
    right1 = np.linalg.solve(W, right_t[:count, :])
    # a residue that moves Y by less than this anywhere in the band is rounding, and its state would float
    reach = max(np.abs(model.admittance(2j * np.pi * frequency)).max() for frequency in BAND)
    poles, bs, cs = [], [], []
    order = np.argsort(values.real)
    for k in order:
        pole = shift - 1.0 / values[k]
        u, w = left1[:, k] / values[k], right1[k, :]
        if abs(pole.imag) <= 1e-9 * abs(pole):
            pole = complex(pole.real)
            # a real pole's residue is real up to a complex factor shared by u and w
            phase = w[np.argmax(np.abs(w))]
            u, w = (u * phase).real, (w / phase).real
        elif pole.imag < 0:
            continue
        norm = np.linalg.norm(w)
        if np.linalg.norm(u) * norm <= NEGLIGIBLE * reach * max(abs(pole.real), 2 * np.pi * BAND[0]):
            continue
        # scale the state to a port-voltage-sized value, to avoid states far below vntol
        b = abs(pole) * w / norm
        c = u * norm / abs(pole)
        poles.append(pole), bs.append(b), cs.append(c)
    realised = PoleResidue(list(model.ports), D, E, np.array(poles), np.array(bs), np.array(cs))

    # the split must give back the pencil, or the subcircuit would not be this model
    for frequency in CHECK_FREQUENCIES:
        s = 2j * np.pi * frequency
        want = model.admittance(s)
        error = np.abs(realised.admittance(s) - want).max() / max(np.abs(want).max(), 1e-300)
        if not error <= AGREEMENT:
            raise RealisationError(f"{model.method} q={model.order}: the pole-residue form differs from the model by "
                                   f"{error:.3g} at {frequency:.3g} Hz (a repeated pole or an s^2 term)")
    return realised


def _number(value):
    return f"{value:.12e}"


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
    E = np.where(np.abs(realised.E) > 1e-12 * max(np.abs(realised.E).max(), 1e-300), realised.E, 0.0)
    symmetric = np.allclose(E, E.T, rtol=1e-9, atol=1e-9 * max(np.abs(E).max(), 1e-300))
    for i, port in enumerate(ports):
        ground = E[i].sum() if symmetric else E[i, i]
        if symmetric and ground > 0:
            lines.append(f"Ce{i + 1} {port} 0 {_number(ground)}")
        elif ground != 0:
            lines.append(f"Be{i + 1} {port} 0 I = {_number(ground)}*ddt(v({port}))")
        for j, other in enumerate(ports):
            if j == i or E[i, j] == 0:
                continue
            if symmetric:
                if j > i:
                    if -E[i, j] >= 0:
                        lines.append(f"Ce{i + 1}_{j + 1} {port} {other} {_number(-E[i, j])}")
                    else:
                        lines.append(f"Be{i + 1}_{j + 1} {port} {other} I = {_number(-E[i, j])}*ddt(v({port},{other}))")
            else:
                lines.append(f"Be{i + 1}_{j + 1} {port} 0 I = {_number(E[i, j])}*ddt(v({other}))")

    # one state per real pole, two per complex pair
    for k, (pole, b, c) in enumerate(zip(realised.poles, realised.b, realised.c), 1):
        if pole.imag == 0:
            state = f"x{k}"
            lines.append(f"Cx{k} {state} 0 {_number(cs)}")
            lines.append(f"Gp{k} {state} 0 {state} 0 {_number(-pole.real * cs)}")
            for j, port in enumerate(ports):
                lines.append(f"Gb{k}_{j + 1} 0 {state} {port} 0 {_number(b[j].real * cs)}")
            for i, port in enumerate(ports):
                lines.append(f"Gc{k}_{i + 1} {port} 0 {state} 0 {_number(c[i].real)}")
            continue
        sigma, omega = pole.real, pole.imag
        real, imaginary = f"x{k}r", f"x{k}i"
        lines.append(f"Cx{k}r {real} 0 {_number(cs)}")
        lines.append(f"Cx{k}i {imaginary} 0 {_number(cs)}")
        # d/dt [xr; xi] = [[sigma, -omega], [omega, sigma]] [xr; xi] + [Re b; Im b] v
        lines.append(f"Gp{k}rr {real} 0 {real} 0 {_number(-sigma * cs)}")
        lines.append(f"Gp{k}ri {real} 0 {imaginary} 0 {_number(omega * cs)}")
        lines.append(f"Gp{k}ir {imaginary} 0 {real} 0 {_number(-omega * cs)}")
        lines.append(f"Gp{k}ii {imaginary} 0 {imaginary} 0 {_number(-sigma * cs)}")
        for j, port in enumerate(ports):
            lines.append(f"Gb{k}r_{j + 1} 0 {real} {port} 0 {_number(b[j].real * cs)}")
            lines.append(f"Gb{k}i_{j + 1} 0 {imaginary} {port} 0 {_number(b[j].imag * cs)}")
        # port current 2 Re(c z) = 2 Re(c) xr - 2 Im(c) xi
        for i, port in enumerate(ports):
            lines.append(f"Gc{k}r_{i + 1} {port} 0 {real} 0 {_number(2 * c[i].real)}")
            lines.append(f"Gc{k}i_{i + 1} {port} 0 {imaginary} 0 {_number(-2 * c[i].imag)}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
