import numpy as np

from neroma import ngspice


def _run(text, name, ports, sources, analysis, title, folder):
    """The port currents, into the subcircuit, of one ngspice run of a written subcircuit with a source on each port."""
    deck = "\n".join([f"* {name} {title}", text, f"X1 {' '.join(f'n{k + 1}' for k in range(ports))} {name}",
                      *sources, analysis, ".end"])
    run = ngspice.run(deck, folder)
    assert run.ok, run.message
    return run, np.column_stack([-np.asarray(run.vectors[f"i(v{k + 1})"], dtype=complex) for k in range(ports)])


def _driven(ports, column):
    """1 V AC on one port, the others shorted."""
    return [f"V{k + 1} n{k + 1} 0 dc 0 ac {1 if k == column else 0}" for k in range(ports)]


def ac_column(text, name, ports, column, frequency, folder):
    """One column of Y of a written subcircuit from an ngspice AC run: 1 V on one port, the others shorted."""
    _, currents = _run(text, name, ports, _driven(ports, column), f".ac lin 1 {frequency} {frequency}",
                       f"column {column + 1}", folder)
    return currents[0]


def ac_sweep(text, name, ports, column, folder, per_decade, start, stop):
    """One column of Y of a written subcircuit over an ngspice AC sweep: (frequencies, currents by frequency and port)."""
    run, currents = _run(text, name, ports, _driven(ports, column), f".ac dec {per_decade} {start:g} {stop:g}",
                         f"column {column + 1}", folder)
    return np.real(np.asarray(run.vectors["frequency"])), currents


def dc_current(text, name, ports, folder, volts=1.0):
    """The current that a written subcircuit draws from its ports, all tied to one DC level, in an operating point."""
    _, currents = _run(text, name, ports, [f"V{k + 1} n{k + 1} 0 dc {volts:g}" for k in range(ports)], ".op",
                       f"all ports at {volts:g} V", folder)
    return float(np.real(currents[0]).sum())
