# Neroma

Neroma reads the parasitic network of an on-chip net, stamps it into the MNA matrices of the PRIMA paper (PRIMA,
Section II, equation (2)), and builds four reduced models of it: Elmore, AWE/Padé per entry, block Arnoldi and PRIMA.
Each model gets its passivity record, is written as a SPICE subcircuit, and is played back in ngspice between
transistor-level kit cells beside the full net. The figure of merit is the measured error of each model's far-end
delay and slew against the full net on real extracted wires, drivers and corners. PRIMA's errors are gated by
signoff, and the other methods' errors are reported as findings.

This release covers sky130A. Everything else that the requirements ask for is listed in `signoff/pending`, which CI
prints on every run.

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
model and its passivity record, and writes the subcircuit. `--method arnoldi`, `--method awe` and `--method elmore`
(with `--pin-capacitance` in farads) write the other models instead. It exits with 2 on a netlist that can't be read, with 1
when no model can be delivered or the passivity record fails (the model is still written), and with 0 otherwise.

## Sign-off

The project needs the `signoff` command, installed and tested on the machine. It is the project's sign-off, and
only a last line of `SIGNOFF PASS` is signed off. `signoff/neroma_sky130.toml` includes the specification's locked
limits, `signoff/neroma_sky130.limits.toml`, and runs two benches at the tt, ss and ff corners:

| Bench | Command | Printed figures | Bound |
|---|---|---|---|
| `single` | `python3 -m neroma bench single` | `prima_delay_share`, `prima_slew_share` for every gated case | 1.0 |
| `kit_tables` | `python3 -m neroma bench kit_tables` | `median_error_pct` of the three cells against their own Liberty tables | 25 % |

A share is |model − full| / max(0.05·|full|, 2 ps). The `single` bench plays back PRIMA alone. Two planted faults
are `[[fault]]` entries of the same configuration, each a patch under `tests/faults/` that signoff applies to a copy:

| Fault | Caught by |
|---|---|
| `flip_current_rows`: the branch rows of G and C are not negated | `tests/test_mna.py`, which prints `stamp differs` |
| `skip_orthogonalisation`: the first new block of the block Arnoldi loop is not orthogonalised against the first | `tests/test_moments.py`, which prints `block moments differ` |

## Method

| Stage | Module |
|---|---|
| Magic recipes and segmentation | `neroma/layout/` |
| SPICE R, C and L reader | `neroma/parasitics/` |
| MNA stamp | `neroma/mna.py` |
| Elmore, AWE, block Arnoldi, PRIMA and the delivered order | `neroma/reduction/` |
| Passivity record | `neroma/passivity.py` |
| Pole-residue subcircuit | `neroma/realise.py` |
| Stage deck, ngspice runs and measurement | `neroma/testbench/`, `neroma/ngspice.py`, `neroma/measure.py`, `neroma/stage.py` |
| Liberty header and tables | `neroma/liberty.py` |
| Lumped-load runs, pin capacitance and `kit_tables` | `neroma/characterise.py` |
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

## Methods

Every method is played back in the same stage and window as the full net. A model that fails a check of its
passivity record is still played back, and a run that fails or never crosses its thresholds is reported as `nan`
with ngspice's message.

| Method | Model | Order | Passivity record |
|---|---|---|---|
| Elmore | the net's total capacitance plus the receivers' pin capacitances on the driver port, each receiver port driven by a VCVS after an RC stage of its Elmore delay T_D | one pole per receiver | poles, and Re Y of the driver port only, since the receiver ports are controlled sources |
| AWE/Padé | each entry Yᵢⱼ on its own: q poles fitted to (Yᵢⱼ − m0)/s from m1 … m2q, with m0 added back as a direct term | the highest of 1 to 5 poles per entry at which every entry's Hankel condition is at most 1e14 | poles, E and the Re Y sweep (no pencil) |
| block Arnoldi | Ŷ(s) = LᵀX(I − sH)⁻¹XᵀR with the Hessenberg H of the loop | PRIMA's delivered order | poles, E and the Re Y sweep (no congruence form) |
| PRIMA | congruence of G, C, B and L with the Krylov basis X | delivered order | every check |

T_D is −m1 of the voltage transfer from the driven driver port to each open receiver port, loaded by the receiver's
pin capacitance, with coupling capacitors grounded at full value. The pin capacitance is Neroma's own measurement of
each receiver cell at each corner: the charge that an ideal 50 ps rail-to-rail ramp delivers into the input pin, with
the output loaded by 5 fF, over the swing, rising and falling runs averaged. No Liberty value enters it.

AWE scales each entry's moments by that entry's own rate, |m1/m2|, before the Hankel matrix is formed, and judges
the condition there. The block moments come from the Krylov code in scaled time, because their SI powers underflow.
AWE is also tried at the PRIMA order, and its Hankel conditions there are written into the report.

The CI sample runs every net below with each of the three cells as driver and `sky130_fd_sc_hd__nand3_1` as the
receiver on every receiver port, rising and falling, with a 50 ps input slew, at tt, ss and ff: 72 cases, each with
the full net and the four models.

The study report (`build/study/RUN/report.md`) gives each method's orders, its worst share per corner with the case
and run folder, the Elmore, AWE and block Arnoldi misses as findings, AWE's conditions at every order, the passivity
record of every model, and one histogram of delay and slew shares per method and kit, all on the same logarithmic
bins.

Raw files are read with a NumPy reader of ngspice's binary format (`neroma/ngspice.py`), in place of spicelib.

## Nets

The nets are drawn and extracted with Magic from the recipes in `neroma/layout/`, and the netlists are committed
under `tests/cases/nets/sky130A/`. Magic's `extresist` gave no distributed network on these wires, so each straight
piece is extracted on its own and divided into π sections of at most 10 µm (`neroma/layout/README.md`).

R and C are the totals that Magic wrote (each netlist's header). Each piece's resistance is held against the kit's
sheet resistance, read from its Magic technology file, times its squares, within Magic's rounding to whole ohms. The
delivered orders are those of the report of `neroma study --sample ci --run ci`.

| Net | Geometry | Ports | R (Ω) | C (fF) | Delivered PRIMA order |
|---|---|---|---|---|---|
| `short_m1` | 100 µm of met1, 0.14 µm wide | 2 | 89 | 8.49 | 4 |
| `long_m2` | 1000 µm of met2, 0.14 µm wide | 2 | 893 | 78.0 | 8 |
| `fork_m2` | 500 µm met2 trunk with branches of 300 µm and 600 µm, 0.14 µm wide | 3 | 446 + 268 and 536 | 109.1 | 12 |
| `top_long` | 2000 µm of met4, 0.30 µm wide | 2 | 313 | 151.8 | 8 |

Note that met4 is not sky130A's thickest metal. Its thickness is that of met3 in the kit's Magic technology file,
and met5 is thicker, with a lower sheet resistance (29 against 47 mΩ/sq).

## Tests

`make test` runs pytest. Tests marked `ngspice` run the simulator, and fail (never skip) when it is missing.
