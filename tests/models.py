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
