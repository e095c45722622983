# Neroma

Neroma reads the parasitic network of an on-chip net, stamps it into the MNA matrices of the PRIMA paper (PRIMA,
Section II, equation (2)), reduces it with PRIMA at an order chosen from the network alone, checks the model's
passivity, writes it as a pole-residue SPICE subcircuit, and plays it back in ngspice between transistor-level kit
cells beside the full net. The figure of merit is the measured error of the model's far-end delay and slew against
the full net on real extracted wires, drivers and corners.

This release covers sky130A with PRIMA. Everything else that the requirements ask for is listed in
`signoff/pending`, which CI prints on every run.

## Commands

On a fresh machine of the project's kind (ngspice 45, Magic 8.3, the sky130A PDK in `$PDK_ROOT`, and `signoff`), the
make targets install Neroma and its packages into a virtual environment, `build/venv`, because a Debian system
Python refuses pip installs into itself. Python's `venv` module is needed (Debian's `python3-venv`).

| Command | What it does |
|---|---|
| `make study` | installs Neroma and runs the CI sample, writing `build/study/ci/results.csv` and `build/study/ci/report.md` |
| `make test` | installs Neroma with pytest and runs the tests |
| `make signoff` | `signoff run signoff/neroma_sky130.toml` |
| `make pending` | `neroma pending --check` against the last CI study |
| `make benchmark` | the PRIMA reduction benchmark of a 100 000-node RC ladder |

`build/venv/bin/neroma model NET.spice --out MODEL.sp` prints what the reader kept, the order search, the delivered
model and its passivity record, and writes the subcircuit. It exits with 2 on a netlist that can't be read, with 1
when no model can be delivered or the passivity record fails (the model is still written), and with 0 otherwise.

## Sign-off

The project needs the `signoff` command, installed and tested on the machine. It is the project's sign-off, and
only a last line of `SIGNOFF PASS` is signed off. `signoff/neroma_sky130.toml` includes the specification's locked
limits, `signoff/neroma_sky130.limits.toml`, and runs two benches at the tt, ss and ff corners:

| Bench | Command | Printed figures | Bound |
|---|---|---|---|
| `single` | `python3 -m neroma bench single` | `prima_delay_share`, `prima_slew_share` for every gated case | 1.0 |
| `kit_tables` | `python3 -m neroma bench kit_tables` | `median_error_pct` of the three cells against their own Liberty tables | 25 % |

A share is |model − full| / max(0.05·|full|, 2 ps). The planted fault `flip_current_rows` is a `[[fault]]` of the
same configuration.

## Method

| Stage | Module |
|---|---|
| Magic recipes and segmentation | `neroma/layout/` |
| SPICE R, C and L reader | `neroma/parasitics/` |
| MNA stamp | `neroma/mna.py` |
| Block Arnoldi, PRIMA and the delivered order | `neroma/reduction/` |
| Passivity record | `neroma/passivity.py` |
| Pole-residue subcircuit | `neroma/realise.py` |
| Stage deck, ngspice runs and measurement | `neroma/testbench/`, `neroma/ngspice.py`, `neroma/measure.py`, `neroma/stage.py` |
| Liberty header and tables | `neroma/liberty.py` |
| Lumped-load runs and `kit_tables` | `neroma/characterise.py` |
| Study and open items | `neroma/study.py`, `neroma/pending.py` |

The reader drops zero-valued capacitors and joins the two nodes of a zero-ohm resistor into one, as real extractions
need (OpenRCX writes many zero capacitors), and says how many of each in its summary. The full-net deck is written
from that merged network. A negative value is an error that names its line.

The Krylov basis costs one sparse LU of G and one back-substitution per column. A column is deflated when it falls
below 1e-12 of its own norm before orthogonalisation. The delivered order is the smallest q in 2N, 3N, … up to
q_max = max(64, 4N) for which every entry of Ŷ(jω) lies within 1 % of the full Y(jω), relative to that entry's
largest magnitude over 40 points from 1 MHz to 50 GHz, and every row sum of Ŷ(jω) lies within 1 % of the full row
sum at each frequency. The search starts at 2N because at q = N the common-mode direction can leave a wide wire's
model with no capacitance to ground. A net whose Krylov space closes within the search, or whose model would hold
at least as many states as the net has internal nodes and inductors, gains nothing from reduction and is delivered
as itself, which the report and `neroma model` say.

The model is split into its finite poles and a polynomial part D + sE by one rule (an eigenvalue of
(G + s0·C)⁻¹C at or below 1e-6 of its norm belongs to D + sE), checked against the pencil at 1 MHz, 1 GHz and
50 GHz. The passivity record judges the model as realised from that split: its poles, a symmetric nonnegative
definite E, and Re Y on 200 points plus one at each complex pole. Negative capacitance is written as a C card.

The stage measures every receiver port of a net, each as a row of `results.csv` keyed by the port's name, and the
bench and the report take every one of them.

Raw files are read with a NumPy reader of ngspice's binary format (`neroma/ngspice.py`), in place of spicelib.

## Nets

The nets are drawn and extracted with Magic from the recipes in `neroma/layout/`, and the netlists are committed
under `tests/cases/nets/sky130A/`. Magic's `extresist` gave no distributed network on these wires, so each straight
piece is extracted on its own and divided into π sections of at most 10 µm (`neroma/layout/README.md`).

R and C are the totals that Magic wrote (each netlist's header). Each piece's resistance is held against the kit's
sheet resistance, read from its Magic technology file, times its squares, within Magic's rounding to whole ohms. The
delivered orders are those of the report of `neroma study --sample ci --run ci`.

| Net | Geometry | R (Ω) | C (fF) | Delivered PRIMA order |
|---|---|---|---|---|
| `short_m1` | 100 µm of met1, 0.14 µm wide | 89 | 8.49 | 4 |
| `long_m2` | 1000 µm of met2, 0.14 µm wide | 893 | 78.0 | 8 |

## Tests

`make test` runs pytest. Tests marked `ngspice` run the simulator, and fail (never skip) when it is missing.
