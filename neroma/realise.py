import dataclasses

import numpy as np
import scipy.linalg

STATE_CAPACITANCE = 1e-15
NILPOTENT = 1e-9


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
    dropped: float = 0.0

    def admittance(self, s):
        Y = self.D + s * self.E
        for pole, b, c in zip(self.poles, self.b, self.c):
            term = np.outer(c, b) / (s - pole)
            Y = Y + (term + np.outer(c.conj(), b.conj()) / (s - pole.conjugate()) if pole.imag != 0 else term)
        return Y

    def states_at_dc(self, voltages):
        """State values with the port voltages held at DC."""
        return np.array([-(b @ voltages) / pole for pole, b in zip(self.poles, self.b)])


def pole_residue(model):
    """Split (I + sA)^-1 with A = G^-1 C into its finite poles and its polynomial part D + sE."""
    q = model.G.shape[0]
    A = np.linalg.solve(model.G, model.C)
    right = np.linalg.solve(model.G, model.B)
    left = model.L.T
    scale = np.abs(np.linalg.eigvals(A)).max() if q else 0.0
    if not np.isfinite(scale):
        raise RealisationError(f"{model.method} q={model.order}: G^-1 C is not finite")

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
    D = (left2 @ right2).real
    E = -(left2 @ T22 @ right2).real
    higher = np.abs(left2 @ T22 @ T22 @ right2).max() if q - count else 0.0
    size = max(np.abs(E).max() if E.size else 0.0, 1e-300)

    # finite part
    values, W = np.linalg.eig(T11)
    left1 = left_t[:, :count] @ W
    right1 = np.linalg.solve(W, right_t[:count, :])
    poles, bs, cs, seen = [], [], [], []
    order = np.argsort(values.real)
    for k in order:
        pole = -1.0 / values[k]
        u, w = left1[:, k] / values[k], right1[k, :]
        if abs(pole.imag) <= 1e-9 * abs(pole):
            pole, u, w = complex(pole.real), u, w
            # a real pole's residue is real up to a complex factor shared by u and w
            phase = w[np.argmax(np.abs(w))]
            u, w = (u * phase).real, (w / phase).real
        elif pole.imag < 0:
            continue
        norm = np.linalg.norm(w)
        if norm == 0:
            continue
        # scale the state to a port-voltage-sized value, to avoid states far below vntol
        b = abs(pole) * w / norm
        c = u * norm / abs(pole)
        poles.append(pole), bs.append(b), cs.append(c)
    realised = PoleResidue(list(model.ports), D, E, np.array(poles), np.array(bs), np.array(cs), higher / size)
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
