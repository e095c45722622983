import numpy as np

from neroma import ngspice


def ac_column(text, name, ports, column, frequency, folder):
    """One column of Y of a written subcircuit from an ngspice AC run: 1 V on one port, the others shorted."""
    sources = [f"V{k + 1} n{k + 1} 0 dc 0 ac {1 if k == column else 0}" for k in range(ports)]
    deck = "\n".join([f"* {name} column {column + 1}", text, f"X1 {' '.join(f'n{k + 1}' for k in range(ports))} {name}",
                      *sources, f".ac lin 1 {frequency} {frequency}", ".end"])
    run = ngspice.run(deck, folder)
    assert run.ok, run.message
    return np.array([-complex(run.vectors[f"i(v{k + 1})"][0]) for k in range(ports)])


def ac_sweep(text, name, ports, column, folder, per_decade, start, stop):
    """One column of Y of a written subcircuit over an ngspice AC sweep: (frequencies, currents by frequency and port)."""
    sources = [f"V{k + 1} n{k + 1} 0 dc 0 ac {1 if k == column else 0}" for k in range(ports)]
    deck = "\n".join([f"* {name} column {column + 1}", text, f"X1 {' '.join(f'n{k + 1}' for k in range(ports))} {name}",
                      *sources, f".ac dec {per_decade} {start:g} {stop:g}", ".end"])
    run = ngspice.run(deck, folder)
    assert run.ok, run.message
    frequencies = np.real(np.asarray(run.vectors["frequency"]))
    return frequencies, np.column_stack([-np.asarray(run.vectors[f"i(v{k + 1})"], dtype=complex) for k in range(ports)])


def dc_current(text, name, ports, folder, volts=1.0):
    """The current that a written subcircuit draws from its ports, all tied to one DC level, in an operating point."""
    sources = [f"V{k + 1} n{k + 1} 0 dc {volts:g}" for k in range(ports)]
    deck = "\n".join([f"* {name} all ports at {volts:g} V", text,
                      f"X1 {' '.join(f'n{k + 1}' for k in range(ports))} {name}", *sources, ".op", ".end"])
    run = ngspice.run(deck, folder)
    assert run.ok, run.message
    return -sum(float(np.real(run.vectors[f"i(v{k + 1})"][0])) for k in range(ports))
