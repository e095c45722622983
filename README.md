# Neroma

Neroma reads the parasitic network of an on-chip net, stamps it into the MNA matrices of the PRIMA paper (PRIMA,
Section II, equation (2)), and builds four reduced models of it: Elmore, AWE/Padé per entry, block Arnoldi and PRIMA.
Each model gets its passivity record, is written as a SPICE subcircuit, and is played back in ngspice between
transistor-level kit cells beside the full net. The figure of merit is the measured error of each model's far-end
delay and slew, and of a quiet victim's glitch on a coupled bus, against the full net on real extracted wires, drivers
and corners. PRIMA's errors are gated by signoff,
and the other methods' errors are reported as findings.

This release covers two kits, sky130A and ihp-sg13g2, each at three device corners paired with Magic's wire RC
variants, a coupled two-bit bus on both kits, a timed path of three stages on both kits, the routed nets of the `gcd` design on both kits as read from the flow's
SPEF, and the PRIMA paper's 40-section lossy line. `neroma compare` plays back any net that the readers take, from
SPICE cards or SPEF, between cells of either kit. Everything
else that the requirements ask for is listed in `signoff/pending`, which CI prints on every run.

## Commands

On a fresh machine of the project's kind (ngspice 45, Magic 8.3, the sky130A and ihp-sg13g2 PDKs in `$PDK_ROOT`, and
`signoff`), the
make targets install Neroma and its packages into a virtual environment, `build/venv`, because a Debian system
Python refuses pip installs into itself. Python's `venv` module is needed (Debian's `python3-venv`).

| Command | What it does |
|---|---|
| `make study` | installs Neroma and runs the CI sample, writing `build/study/ci/results.csv` and `build/study/ci/report.md` |
| `make test` | installs Neroma with pytest and runs the tests |
| `make signoff` | `signoff run` on `signoff/neroma_sky130.toml` and on `signoff/neroma_sg13g2.toml` |
| `make nets` | draws and extracts every net of both kits at every variant with Magic |
| `make pending` | `neroma pending --check` against the last CI study |
| `make benchmark` | the PRIMA reduction benchmark of a 100 000-node RC ladder |

`build/venv/bin/neroma model NET.spice --out MODEL.sp` prints what the reader kept, the order search, the delivered
model and its passivity record, and writes the subcircuit. `--method arnoldi`, `--method awe` and `--method elmore`
(with `--pin-capacitance` in farads) write the other models instead. A netlist of several nets, such as the bus, names
the ports of each net in turn with `--nets` (`--nets 2,2` for `bus2_m2`), since its nets have no resistor path between
them. It exits with 2 on a netlist that can't be read, with 1
when no model can be delivered or the passivity record fails (the model is still written), and with 0 otherwise.
A SPEF file takes `--net NAME` in place of `--nets`, once for a net and twice for two coupled nets read as one network
(`neroma model gcd.spef --net _079_ --net _119_/_124_`). `neroma nets DESIGN.spef` lists the nets of a SPEF file with
their pin counts and `*D_NET` totals.

`build/venv/bin/neroma compare NET --kit KIT --corner CORNER --driver CELL --receiver CELL` plays back one net with the
full network and the four models, on both edges, and prints a table of method, order, sink, edge, delay, slew and
their shares. NET is a SPICE netlist or a SPEF file with `--net NAME`. Two nets of a driver and a receiver each (two
`--net` options, or `--nets 2,2` for a SPICE netlist) are played back as a bus, with the victim held low and high and
the victim's glitch in the table. Cells are named as in the kit's TOML file or without the library prefix (`buf_2`),
and `CELL/PIN` switches another input of a NAND or NOR, whose side inputs share one level. `--slew PS` sets the input
slew between the Liberty's slew thresholds (50 ps by default). `--methods` names the models and OpenSTA calculators
to run (`--methods prima sta_arnoldi`), all of them by default. The rows go to `results.csv` in `--out`
(`build/compare/NET` by default) with the same columns as the study's, and the run folders below it. Each case's
rows are written as soon as the case ends, so a compare that is stopped keeps the cases that had ended. An interrupt
(Ctrl-C) waits for the cases still running, writes none of them, and exits with status 130. A kit,
corner, cell, pin, method or net that does not exist ends in a one-line message and exit status 2.

While it runs, compare names each run of each case on standard error as it starts, with the states and element
cards of the net or model, and gives its time as it ends. After the table it prints each method's messages, a
reference run stopped by a count (on the `full` rows too), the reason where PRIMA delivers the net as itself, and
OpenSTA's summary. It ends with one line per method, with its worst delay share, slew share and glitch error and the
sink and edge of each, how many rows have no figure, and the model's states and cards beside the net's own. An
OpenSTA calculator that was not launched is left out of the table, and its message says why.

```
build/venv/bin/neroma compare tests/fixtures/routed/ihp-sg13g2/gcd.spef --net net143 \
    --kit ihp-sg13g2 --corner typ --driver buf_4 --receiver nor2_2
```

## Sign-off

The project needs the `signoff` command, installed and tested on the machine. It is the project's sign-off, and
only a last line of `SIGNOFF PASS` is signed off. There is one configuration per kit, `signoff/neroma_sky130.toml`
(corners tt, ss and ff) and `signoff/neroma_sg13g2.toml` (typ, slow and fast). Each includes the specification's
locked limits of its kit (`signoff/neroma_sky130.limits.toml`, `signoff/neroma_sg13g2.limits.toml`) and runs four
benches at each corner, with the device models and cell netlists that signoff hands them:

| Bench | Command | Printed figures | Bound |
|---|---|---|---|
| `single` | `python -m neroma bench single --kit KIT` | `prima_delay_share`, `prima_slew_share` for every gated case | 1.0 |
| `bus` | `python -m neroma bench bus --kit KIT` | `prima_delay_share`, `prima_slew_share` of the aggressor and `prima_glitch_error_mv` of the victim for every gated case | 1.0, 1.0 and 10 mV |
| `kit_tables` | `python -m neroma bench kit_tables --kit KIT` | `median_error_pct` of the three cells against their own Liberty tables | 25 % |
| `path` | `python -m neroma bench path --kit KIT` | `prima_path_error_pct` of the timed path, rising and falling | 10 % |

A share is |model − full| / max(0.05·|full|, 2 ps), and the glitch error is |model − full| of the victim's glitch
in mV, one bound for both kits. The `single` and `bus` benches play back PRIMA alone. Every spec row, the bus rows
(`bus_prima_delay`, `bus_prima_slew`, `bus_prima_glitch`) among them, stands in the locked limits files, which are
copied unchanged from the specification and compared with it by `signoff lock` and `signoff run`, except
`path_prima_delay`. The specification's limits files do not hold that row yet, so it stands in each configuration
file with the path bench until they do.
`prima_glitch_error_mv` is listed under the bus bench's `as_printed`, because signoff would otherwise take a small
value in mV for one printed without its unit prefix. CI runs both
configurations whole and fails unless each ends with `SIGNOFF PASS`. Two planted faults are `[[fault]]` entries of
both configurations, each a patch under `tests/faults/` that signoff applies to a copy:

| Fault | Caught by |
|---|---|
| `flip_current_rows`: the branch rows of G and C are not negated | `tests/test_mna.py`, which prints `stamp differs` |
| `skip_orthogonalisation`: the first new block of the block Arnoldi loop is not orthogonalised against the first | `tests/test_moments.py`, which prints `block moments differ` |

## Kits and corners

| Kit | Cells (input → output) | Supplies | Corner | Process, V, °C | Liberty | Wire RC variant |
|---|---|---|---|---|---|---|
| sky130A | `sky130_fd_sc_hd__buf_2` (A → X), `sky130_fd_sc_hd__inv_8` (A → Y), `sky130_fd_sc_hd__nand3_1` (A → Y, B and C high) | VPWR, VPB, VGND, VNB | tt | tt, 1.80, 25 | `tt_025C_1v80` | nominal |
| | | | ss | ss, 1.60, 100 | `ss_100C_1v60` | `hrhc` |
| | | | ff | ff, 1.95, −40 | `ff_n40C_1v95` | `lrlc` |
| ihp-sg13g2 | `sg13g2_buf_4` (A → X), `sg13g2_inv_1` (A → Y), `sg13g2_nor2_2` (A → Y, B low) | VDD, VSS | typ | tt, 1.20, 25 | `typ_1p20V_25C` | nominal |
| | | | slow | ss, 1.08, 125 | `slow_1p08V_125C` | `hrhc` |
| | | | fast | ff, 1.32, −40 | `fast_1p32V_m40C` | `lrlc` |

The kits are described in `neroma/kits/`. Run on its own, Neroma writes the corner's section of the kit's model
library into every deck (sky130A's `libs.tech/combined` library, ihp-sg13g2's `cornerMOSlv.lib`) and includes the
kit's plain SPICE cell netlist. ihp-sg13g2's PSP models are compiled OSDI libraries, which the kit's own ngspice
`.spiceinit` loads with `osdi` lines. Neroma reads those lines and loads the same files with `pre_osdi` in a control
block at the head of each deck, also under signoff, whose header carries no `osdi` command. The thresholds, units and
nominal voltage of each corner come from the header of its Liberty file.

Every corner plays back the nets extracted at its wire RC variant, so the slow corners see the high-resistance,
high-capacitance wires and the fast ones the low ones. The delivered order and every model are computed per variant.

## Method

| Stage | Module |
|---|---|
| Magic recipes and segmentation | `neroma/layout/` |
| SPICE R, C and L reader | `neroma/parasitics/` |
| MNA stamp | `neroma/mna.py` |
| Elmore, AWE, block Arnoldi, PRIMA and the delivered order | `neroma/reduction/` |
| Passivity record | `neroma/passivity.py` |
| Pole-residue subcircuit | `neroma/realise.py` |
| Run loop of the benches (window, reference, models, rows, worker pool) | `neroma/benches/loop.py` |
| Nets and cell figures shared by the runs of one process | `neroma/benches/networks.py` |
| Stage deck and its figures | `neroma/testbench/stage.sp.j2`, `neroma/benches/stage.py` |
| Bus deck and its figures | `neroma/testbench/bus.sp.j2`, `neroma/benches/bus.py` |
| Path deck, its figures and OpenSTA's rows of it | `neroma/testbench/path.sp.j2`, `neroma/benches/path.py` |
| Each case on its own bench | `neroma/benches/runner.py` |
| ngspice runs and measurement | `neroma/ngspice.py`, `neroma/measure.py` |
| Liberty header and tables | `neroma/liberty.py` |
| Lumped-load runs, pin capacitance and `kit_tables` | `neroma/characterise.py` |
| Study and open items | `neroma/study.py`, `neroma/pending.py` |
| Model sets of sky130A at one table point | `neroma/modelsets.py` |
| The paper's lossy line | `neroma/paper.py` |
| Stage and path netlists and SPEF, OpenSTA's calculators | `neroma/sta/` |

The reader drops zero-valued capacitors and joins the two nodes of a zero-ohm resistor into one, as real extractions
need (OpenRCX writes many zero capacitors), and says how many of each in its summary. The full-net deck is written
from that merged network. A negative value is an error that names its line.

The Krylov basis costs one sparse LU of G and one back-substitution per column. A column is deflated when it falls
below 1e-12 of its own norm before orthogonalisation. The delivered order is the smallest q in 2N, 3N, … up to q_max
= max(64, 4N) for which every entry of Ŷ(jω) lies within 1 % of the full Y(jω), relative to that entry's largest
magnitude over 40 points from 1 MHz to 50 GHz, and every row sum of Ŷ(jω) lies within 1 % of the full row sum at each
frequency. The search starts at 2N because at q = N the common-mode direction can leave a wide wire's model with no
capacitance to ground. A net whose Krylov space closes within the search, or whose delivered order reaches the number
of its internal nodes and inductors, gains nothing from reduction and is delivered as itself, which the report and
`neroma model` say. The order is compared with the net's own states before any realisation, so the outcome does not
depend on the node order of the netlist. A model that has no pole-residue form within the agreement limit also gives
the net itself, with the realisation's message. The agreement is the largest error of the pole-residue form against
the model's pencil at 1 MHz, 1 GHz and 50 GHz, relative to the pencil's largest entry, and its limit is 1e-8.
`neroma model` prints it beside the limit, `results.csv` gives it as `realisation_error` on every PRIMA and block
Arnoldi row, and the report lists each net whose figure is within a factor of ten of the limit. Such a figure is
rounding of the eigensolver, and another BLAS build can put it on the other side of the limit, so the net may be
delivered otherwise there (the routed fixture `_019_` misses at q = 10 by 2.66e-8 on one machine and 3.55e-8 on
another).

The model is split into its finite poles and a polynomial part D + sE by one rule on the eigenvalues of A = (G
+ s0·C)⁻¹C, checked against the pencil at 1 MHz, 1 GHz and 50 GHz. An eigenvalue at or below 1e-8 of the norm of A
belongs to D + sE, because a Jordan block of two at zero (the sC term of a port) spreads to about the square root of
the machine precision. Above that, up to 1e-6 of the norm, an eigenvalue joins only while it lies within a factor of
100 of the one below it. A real pole far above the band that stands apart from the Jordan blocks (−5.7e19 rad/s on the
routed sky130hd `net_1` at q = 46) therefore stays finite. Where the polynomial part is nilpotent, E is formed as the
congruence VᵀĈV of the reduced capacitance with the state V that the port voltages set directly, so it keeps Ĉ's
nonnegative definiteness. A polynomial part that holds finite eigenvalues, such as a stable pair far above the band
whose terms cancel there, keeps the first-order term of its block. The passivity record judges the model as written:
its poles, E and Re Y are read back from the subcircuit's cards, each value to the 13 digits that the card gives it,
and it checks stable poles, a symmetric nonnegative definite E, and Re Y on 200 points from 1 kHz to 500 GHz plus one
at each complex pole. Negative capacitance is written as a C card.

The stage measures every receiver port of a net, each as a row of `results.csv` keyed by the port's name, and the
bench and the report take every one of them.

## Methods

Every method is played back in the same stage and window as the full net. A model that fails a check of its
passivity record is still played back, and a run that fails or never crosses its thresholds is reported as `nan`
with ngspice's message.

| Method | Model | Order | Passivity record |
|---|---|---|---|
| Elmore | the net's total capacitance plus the receivers' pin capacitances on the driver port, each receiver port driven by a VCVS after an RC stage of its Elmore delay T_D | one pole per receiver | poles, and Re Y of the driver ports only, since the receiver ports are controlled sources |
| AWE/Padé | each entry Yᵢⱼ on its own: q poles fitted to (Yᵢⱼ − m0)/s from m1 … m2q, with m0 added back as a direct term, each pole's term r·s/(s − p) drawn through the derivative of its state so that it vanishes at DC and the direct term written is m0 itself, and an entry of degree one kept as m0 + m1·s with no pole | the highest of 1 to 5 poles per entry at which every entry's Hankel condition is at most 1e14 | poles, E and the Re Y sweep (no pencil) |
| block Arnoldi | Ŷ(s) = LᵀX(I − sH)⁻¹XᵀR with the Hessenberg H of the loop | PRIMA's delivered order | poles, E and the Re Y sweep (no congruence form) |
| PRIMA | congruence of G, C, B and L with the Krylov basis X | delivered order | every check |

T_D is −m1 of the voltage transfer from the driven driver port to each open receiver port, loaded by the receiver's
pin capacitance, with coupling capacitors grounded at full value. On the bus each wire is a net of its own, with its
own lumped load on its driver port and its far end following that port, so the Elmore model has no path from the
aggressor to the victim and its glitch is zero by construction. The pin capacitance is Neroma's own measurement of
each receiver cell at each corner: the charge that an ideal 50 ps rail-to-rail ramp delivers into the input pin, with
the output loaded by 5 fF, over the swing, rising and falling runs averaged. No Liberty value enters it.

AWE scales each entry's moments by that entry's own rate, |m1/m2|, before the Hankel matrix is formed, and judges
the condition there. The block moments come from the Krylov code in scaled time, because their SI powers underflow.
AWE is also tried at the PRIMA order, and its Hankel conditions there are written into the report.

An entry whose moments past m1 all vanish is a polynomial of degree one, a conductance and a capacitance with no
pole, as on a net of one resistor between two pins (sky130hd `resp_msg[0]`). Each such moment is taken at the
entry's corner rate |m0/m1|, where the two terms are equal, and must lie within 1e-9 of |m0| there. The entry's m1
term then goes into E, and the other entries keep their poles.

AWE's model holds one state per pole of every entry, so its size grows as the square of the ports times the poles per
entry. Each state's 1 fF capacitor returns to ground through a 0 V source, whose current the entry's row port copies
with an F card, so the term r·s/(s − p) draws nothing at DC and the direct term D of the written model is m0, with the
net's own row sums. On the routed sky130hd `net197` (17 ports, 15 internal states, 214 cards) it holds 1445 states and
54 290 cards, as `neroma model tests/fixtures/routed/sky130hd/gcd.spef --net net197 --method awe` prints. Such a model is still played back, because its run time and its error are both findings of the study, and
leaving it out would hide what AWE costs on a routed net. The report's model-size table gives every model's states
and cards beside the net's own, its findings give AWE's largest size against its net, and `compare` prints both on
each method's line. `compare --methods` leaves AWE out where a short run is wanted.

The CI sample runs, on each kit, every net below with each of the kit's three cells as driver and one receiver cell
(`sky130_fd_sc_hd__nand3_1` on sky130A, `sg13g2_nor2_2` on ihp-sg13g2) on every receiver port, rising and falling,
with a 50 ps input slew, at the kit's three corners: 72 cases per kit, each with the full net and the four models.
Its routed part adds the 13 routed nets of each kit (see Routed nets), driven by the kit's buffer
(`sky130_fd_sc_hd__buf_2`, `sg13g2_buf_4`) into the same receiver on every sink, rising and falling, at the typical
corner: 26 more cases per kit. PRIMA's shares on the routed nets are gated by the `single` bench like those of the drawn
nets. Elmore, AWE and block Arnoldi are not gated there, and their misses and failed records are findings. The bus
part runs `bus2_m2` (see Coupled bus) with each of the three cells driving both wires, the aggressor rising and
falling, once with the victim held low and once held high, at the kit's three corners: 12 cases per corner and 36 per
kit.

The study report (`build/study/RUN/report.md`) opens with both kits side by side, for the drawn nets, the bus and the
routed nets apart: the worst share of each method per corner and one histogram of delay and slew shares per method and
kit, all on the same logarithmic bins, and for the bus also the worst glitch error and one glitch histogram per method
and kit. It then gives
the `kit_tables` medians of every kit and corner, signed and absolute, from the study's own runs of the bench's
points. Each kit's own part gives the orders per net and variant, then for the drawn and the routed nets apart the worst share
per corner with the case and run folder, the Elmore, AWE and block Arnoldi misses as findings, and how many nets of
each method pass their passivity record. For the bus it gives the worst glitch error of each method per corner, the
worst glitch case of each method with its run folder, and as findings Elmore's zero glitch, every method's glitch
misses and the aggressor delay shares. It then gives the states and element cards of every model beside its worst
shares (also the `states` and `cards` columns of `results.csv`), AWE's conditions at every order, the measured pin
capacitances and drive resistances, the runs without a value or stopped early, and the passivity record of every
model. The last sections are the comparison
of sky130A's two model sets and the paper's lossy line.

Every run of one comparison, the full net and each model, steps at most max(1 ps, window / 3000). The step study
(Step study, under `doc/`) chose 3000 on the CI sample as the fewest points a window that keeps every full-net
delay and slew within max(0.05 %, 0.02 ps) of the same figure at a fixed 1 ps step, and every glitch within 0.1 mV.
`neroma steps` runs that study. Each row of `results.csv` gives its run's maximum step (`step_ps`), its points
(`points`) and the ngspice process's CPU time (`cpu_s`), and the report gives the runs and CPU time of each method.
The lossy line and `kit_tables` keep their own steps.

A stage run saves the driver's output and the receiver ports only. The input is an ideal straight ramp, so its
threshold crossing is computed from the ramp, which keeps the longest window of the slow corners (sky130A ss on
`top_long`) under the 1 MB raw-file budget even at a 1 ps step. The study report gives the largest raw file of
each kit. Raw files are read with a NumPy reader of ngspice's binary format (`neroma/ngspice.py`), in place of
spicelib.

Every stage run is bounded by count. A control block stops ngspice after the number of points that fits the 1 MB
raw-file budget, a model run also after three times the points of its full-net run, or at the first point where a
saved node passes twice the supply either way. ngspice runs under a file-size limit of the budget plus twice the deck
as a second guard, because ngspice copies the deck to a temporary file and an AWE model of a routed net runs to 54 000
cards. A model that stands for the net needs about as many points as the net in the same window, while one that
crawls at steps near 1e-22 s needs several times more. Over every model run of the CI study that was not stopped, in
the clean-clone CI run of commit 510a39d, the most was 2.34 times the points of the full net (AWE on the routed
sky130hd `net242`, with a delay share of 0.009), and no PRIMA, block Arnoldi or Elmore run took more than its
full net. At the 1 ps step of earlier commits that ratio was at most 1.44, because the full net then took a point
every picosecond whatever its waveform did. A model run stopped by a count keeps the figures measured
before the stop, and one stopped past twice the supply has none. Either way its message and stop time (`stopped_ns`)
stand in `results.csv` as the model's outcome. A reference run that is stopped by a count after its far ends have
crossed keeps its figures, and its `full` rows give the stop and the window in their message. A reference run that is
stopped before its far ends cross, or that passes twice the supply, stops the bench. A process ended by a signal is named in plain words, such as the file-size
limit with its byte count.

## Coupled bus

`bus2_m2` is two 1000 µm metal-2 wires at the kit's minimum width and spacing, drawn in one Magic cell so that their
coupling is extracted together (`neroma/layout/README.md`, Coupled bus). The first wire is the aggressor and the
second the victim, and the ports are, in order:

| Port | Pin in the bus deck |
|---|---|
| `agg_near` | aggressor driver output |
| `agg_far` | aggressor receiver input |
| `vic_near` | victim driver output |
| `vic_far` | victim receiver input |

| Kit | R per wire (Ω) | C to substrate per wire (fF) | Coupling (fF) | Spacing |
|---|---|---|---|---|
| sky130A | 893 / 1036 / 750 | 41.4 / 51.3 / 35.4 | 113.6 / 143.6 / 134.3 | 0.14 µm (met2.2) |
| ihp-sg13g2 | 440 / 515 / 365 | 40.1 / 44.0 / 36.3 | 227.7 / 251.7 / 203.6 | 0.21 µm (M2.b) |

Values are nominal / `hrhc` / `lrlc`, as Magic 8.3.629 wrote them. Each coupling is within 2.2 % of the hand estimate
from the kit's own sidewall rule for metal 2, which a test holds within 25 %.

The bus deck (`neroma/testbench/bus.sp.j2`) has a driver cell on each near end and a receiver cell on each far end,
each receiver loaded by 5 fF. The aggressor's driver input is the ramp of the stage deck. The victim's driver is the
same cell with its input held at the level that puts the victim's far end at its quiet rail, so the victim is held by
a transistor and not by a rail. Each case runs the aggressor rising and falling with the victim low and with it high.
The aggressor's far end gives the delay, wire delay and slew as a single net's receiver does, and the victim's far end
gives the glitch: the largest excursion of the pin from its quiet rail over the whole run, signed (v − rail at that
point) and written in mV. A run stopped by the raw-file budget is judged up to its stop, which falls at the same point
count for the full net and every model. At the step rule no run of the CI study is stopped by the budget, and the
largest raw file is 0.58 MB (clean-clone CI run of commit 510a39d). At a fixed 1 ps step the bus on sky130A at ss
with `nand3_1` driving stopped at 24.9 ns of its 35.1 ns window. The victim has no delay or slew, because it never switches, and each figure is a row of its
own with the role `aggressor` or `victim` in `results.csv`. A reference run whose victim far end starts more than 1 %
of the supply from its rail stops the bench, since its glitch would not be measured from the rail.

Every method plays back on the bus: PRIMA and block Arnoldi as four-port models, AWE per entry of the 4 × 4
admittance, and Elmore with its coupling grounded. `results.csv` carries `glitch_mv`, `full_glitch_mv` and
`glitch_error_mv` on the victim's rows. The glitch measurement is tested against ngspice's own `.meas` of the maximum and
minimum of the victim's far end in the same run, and against the hand calculation of a victim coupled by Cc to an
ideal ramp of slope k and held by R to its rail, whose peak is R·Cc·k·(1 − exp(−t_r/τ)) with τ = R(Cc + Cg).

## The paper's lossy line

`neroma/paper.py` writes the lossy line of PRIMA, Section V-A, to `tests/cases/paper/lossy_line_40.spice`
(`python -m neroma.paper --write`): 40 RLC sections, 10 Ω, 5 nH and 15 pF in total, as a two-port with the near and
far ends as ports. It builds AWE/Padé per entry at five poles, in the direct-term form, and PRIMA at q = 5 with the
basis cut to five columns, each with its passivity record, and plays back the line and both models behind
`sky130_fd_sc_hd__inv_8` at sky130A tt with the far end open (`python -m neroma.paper --run FOLDER`; the study runs
it too). The delivered-order search does not serve this line, because the line's resonances fill the band up to
50 GHz and no q up to 64 meets the 1 % criterion, so five poles is the paper's order.

A run is unbounded when |v| at either port passes 2 · VDD before 50 ns or before ngspice stops. The deck holds a
control block that stops ngspice at the first point past 2 · VDD either way, or after the number of points that fits
1.9 MB of raw file, and writes the waveform it has, which is then judged. A diverging model would otherwise hold
ngspice at steps near 1e-22 s for hours. The process's file-size limit stays on as a second guard. The report states,
for each model, whether its poles are stable, whether its passivity record passes, and whether its run stays
bounded, with the peak, the time it passed 2 · VDD, and where and why ngspice stopped.

## Nets

The nets are drawn and extracted with Magic from the recipes in `neroma/layout/KIT/`, and the netlists are committed
under `tests/cases/nets/KIT/`, one per variant (`NET.spice` for nominal, `NET.hrhc.spice`, `NET.lrlc.spice`). Each
netlist says its extraction style and variant on its first lines, and the stage refuses a netlist whose header names
another variant than the corner asks for. Magic's `extresist` gave no distributed network on these wires, so each
straight piece is extracted on its own, the two wires of the bus together in one cell, and divided into π sections of
at most 10 µm (`neroma/layout/README.md`).

| Net | sky130A | ihp-sg13g2 | Ports |
|---|---|---|---|
| `short_m1` | 100 µm of met1, 0.14 µm wide | 100 µm of Metal1, 0.16 µm wide | 2 |
| `long_m2` | 1000 µm of met2, 0.14 µm wide | 1000 µm of Metal2, 0.20 µm wide | 2 |
| `fork_m2` | 500 µm met2 trunk with branches of 300 µm and 600 µm | the same tree in Metal2 | 3 |
| `top_long` | 2000 µm of met4, 0.30 µm wide | 2000 µm of TopMetal1, 1.64 µm wide | 2 |
| `bus2_m2` | two 1000 µm met2 wires, 0.14 µm wide at 0.14 µm spacing | two 1000 µm Metal2 wires, 0.20 µm wide at 0.21 µm spacing | 4 |

R and C are the totals that Magic wrote (each netlist's header), given as nominal / `hrhc` / `lrlc`. Each piece's
resistance is held against the kit's sheet resistance of that variant, read from its Magic technology file, times
its squares, within Magic's rounding to whole ohms. The delivered PRIMA orders are those of the CI study's report
(`neroma study --sample ci --run ci`) in the CI run of the commit that added ihp-sg13g2.

| Kit | Net | R (Ω) | C (fF) | Delivered PRIMA order |
|---|---|---|---|---|
| sky130A | `short_m1` | 89 / 104 / 75 | 8.5 / 10.4 / 7.2 | 4 / 4 / 4 |
| sky130A | `long_m2` | 893 / 1036 / 750 | 78.0 / 95.4 / 67.2 | 8 / 8 / 8 |
| sky130A | `fork_m2` | 446 + 268 + 536 / 518 + 311 + 621 / 375 + 225 + 450 | 109.2 / 133.5 / 94.1 | 12 / 12 / 9 |
| sky130A | `top_long` | 313 / 373 / 253 | 151.8 / 176.0 / 133.9 | 8 / 8 / 6 |
| ihp-sg13g2 | `short_m1` | 69 / 84 / 53 | 8.5 / 9.2 / 7.8 | 4 / 4 / 4 |
| ihp-sg13g2 | `long_m2` | 440 / 515 / 365 | 73.2 / 80.0 / 66.4 | 6 / 6 / 6 |
| ihp-sg13g2 | `fork_m2` | 220 + 132 + 264 / 258 + 155 + 309 / 183 + 110 + 219 | 102.6 / 112.0 / 93.0 | 9 / 9 / 9 |
| ihp-sg13g2 | `top_long` | 22 / 26 / 18 | 168.2 / 183.0 / 153.3 | 4 / 4 / 4 |

Note that met4 is not sky130A's thickest metal. Its thickness is that of met3 in the kit's Magic technology file,
and met5 is thicker, with a lower sheet resistance (29 against 47 mΩ/sq). On ihp-sg13g2, TopMetal1 is Magic's
`metal6`.

## SPEF

The SPEF reader (`neroma/parasitics/spef.py`) takes the part of IEEE 1481 that Magic, OpenRCX and Neroma's own writer
produce: the header, `*NAME_MAP`, the unit lines, `*PORTS`, and `*D_NET` sections with `*CONN`, `*CAP` (grounded and
coupling), `*RES` and `*INDUC`. Anything else, an unknown unit, a garbled or negative value, a dangling node, a node of
another net in a resistor, or a net name that the file lacks is an error naming the file and line.

| Rule | Reading |
|---|---|
| ports | the driver (the one `*I` pin of direction O, or a `*P` port of direction I) first, then the sinks in `*CONN` order |
| bidirectional pins and ports (B) | read as sinks where the net has exactly one driver, and a net whose only candidates are B pins is refused with their lines |
| gzip | a file ending in `.gz` or starting with gzip's magic bytes is read decompressed, as SPEF or SPICE by the suffix under `.gz` or by its first line |
| node names | `net:k`, `instance:pin` and port names, with `*NAME_MAP` indices resolved |
| `*D_NET` total | compared with the sum of the net's capacitors, the difference given in the summary |
| coupling to a net that is not read | grounded at full value and counted |
| coupling between two nets read together | kept once per node pair, since OpenRCX lists it under both nets; two values of one pair are an error naming both lines |
| zero values | dropped (capacitor) or joined (resistor, inductor), and counted |

Every stage and bus that a study or `compare` plays back is also written into its run folder as `stage.spef`, with the
Verilog netlist of the stage as `stage.v`, and both are kept with `--keep`. The netlist holds the driver (`drv`, or
`agg` and `vic` on a bus) on the design input `in` (and `quiet`), and a receiver `rK` at each sink with its output
`outK`. The SPEF holds the input net as a 1 mΩ wire from the design input to the driver pin, the played-back net with
the instance pins in `*CONN`, and each receiver's output net with its 5 fF load as a `*CAP`, so that every driver is
annotated and no load is set outside the file. Internal nodes are written as `NET:k`, the form OpenSTA takes, and a
coupling capacitor is written under both of its nets, because OpenSTA gives a net no coupling that stands only under
the other one. Reading a written file back gives the network it was written from, with the same Y(jω).

`neroma/sta/annotation.py` runs OpenSTA on a written stage (the kit's Liberty of the corner, `stage.v` and
`stage.spef`) and fails on any warning or error that names either file and on any unannotated or partially
unannotated driver in `report_parasitic_annotation -report_unannotated`. Warnings on the kit's Liberty are counted by
message apart. The tests run it on a stage of each kit and on the bus.

## OpenSTA

The study and `neroma compare` time every stage that they play back with OpenSTA's delay calculators, from the
netlist and SPEF that Neroma writes, and set the figures beside the four models as methods `sta_CALCULATOR`, against
the same transistor-level full-net figures. They judge OpenSTA and the kit's Liberty tables together, not Neroma, so
they are findings and are not gated.

| Calculator | Method | Runs |
|---|---|---|
| `dmp_ceff_elmore` | `sta_dmp_ceff_elmore` | always |
| `dmp_ceff_two_pole` | `sta_dmp_ceff_two_pole` | always |
| `arnoldi` | `sta_arnoldi` | always |
| `ccs_ceff` | `sta_ccs_ceff` | where the Liberty has `output_current_rise` and `output_current_fall` tables |
| `prima`, OpenSTA's default order | `sta_prima` | the same |
| `prima` at Neroma's delivered order (`sta::set_prima_reduce_order`) | `sta_prima_delivered` | the same |

Neither kit's Liberty files have current-source tables, and OpenSTA then times `ccs_ceff` and `prima` as
`dmp_ceff_elmore` without a message (`tests/test_sta_timing.py` shows the same figures to 1e-6 on a sky130A stage).
Neroma reads the Liberty, does not launch the two, and writes their rows as `nan` with the fallback named.

`neroma/sta/stage.tcl` is one OpenSTA process of one calculator at one kit corner. It reads the Liberty once, sets
times in ps, and then reads, links (each stage's module under its own name, `stageK`) and annotates every stage of
that corner in turn. It sets the transition at the design inputs to the stage's input slew in Liberty terms, prints
`report_parasitic_annotation -report_unannotated`, and prints the arrival and the transition of each edge at the
driver's output pin and at each switching receiver's input pin. The delay of a row is the arrival at the receiver
pin, from the input's threshold crossing as in the decks, and its wire delay is that arrival less the driver pin's.
The edge read is the receiver pin's own: the rising input of an inverter reads the falling arrival. One stage serves
both edges and, on a bus, both victim states, since OpenSTA takes neither the victim's level nor its glitch; a bus
has OpenSTA rows for the aggressor only. `report_dcalc` is not used.

`neroma/sta/timing.py` runs the processes, each with `-threads 1`:

* A stage on which the shared process is killed (by a signal) is timed once more alone. If it is killed alone too,
  its rows are `nan` with the signal as their reason, and a shared process starts again at the next stage. The bound
  is one retry per stage, not a count per corner.
* Any warning or error that OpenSTA prints on a file that Neroma wrote, an unannotated driver, an exit with an error,
  a crash outside a stage, a line that can't be read and a stage left without figures fail the step, and with it the
  study or `compare` (exit status 1).
* Warnings on the kit's Liberty are counted by message, once per file, and the report lists them.

Two tests hold OpenSTA's figures against a calculation of their own. `tests/test_sta_timing.py` takes
`dmp_ceff_elmore`'s wire delay to the far end of `long_m2` on each kit and edge against the driver pin's transition,
as a straight ramp, through one pole at the net's Elmore delay with the receiver's Liberty pin capacitance, within
10 % (36.4 ps against 36.9 ps on sky130A rising). `tests/test_sta_bench.py` takes its delay and transition at the same
pin against the full net's ngspice run on each edge, within 10 % and 20 %, where the other edge's figure is further
off than twice that.

The report sets the OpenSTA methods beside the four in the worst-share tables, the findings and the histograms, on
the same bins, and its section "OpenSTA on KIT" gives the processes and retries, the calculators not launched, the
Liberty warnings, and for each calculator how many sink edges keep the driver pin's transition and have no wire
delay.

In the CI study of the clean-clone run of commit 16b314e, OpenSTA ran 9 processes per kit (three calculators at three
corners, each over the 15 stages of the corner, and 28 at the typical corner with the routed nets), none of them
crashed, and no Liberty drew a warning. On the cases of the design review's measurement (the kit's buffer driving
`long_m2`, `fork_m2` and `top_long` into the CI sample's receiver at the typical corner, eight sink edges per kit),
the worst absolute errors against the full net were:

| Method | sky130A delay / slew (%) | ihp-sg13g2 delay / slew (%) |
|---|---|---|
| `sta_dmp_ceff_elmore` | 6.3 / 11.9 | 12.1 / 12.2 |
| `sta_dmp_ceff_two_pole` | 6.3 / 12.8 | 12.6 / 11.9 |
| `sta_arnoldi` | 11.6 / 17.3 | 18.2 / 20.8 |
| `elmore` (Neroma's, played back) | 11.5 / 4.2 | 12.6 / 8.8 |
| `prima` | under 0.001 / under 0.001 | under 0.001 / under 0.001 |

All of `sta_dmp_ceff_elmore` and `sta_arnoldi` and the slews of `sta_dmp_ceff_two_pole` agree with the design
review's figures to the printed digit. The delay of `dmp_ceff_two_pole` does not: the review had no wire delay under
it (15.6 % and 8.9 %), and here, in a process of its own, it has one (at most 103 ps on sky130A). The review set the
calculators in turn in one process, and `dmp_ceff_two_pole` set after another calculator has timed the stage gives
every sink the driver pin's arrival (`tests/test_sta_timing.py`,
`test_two_pole_after_another_calculator_in_one_process_has_no_wire_delay`). What `dmp_ceff_two_pole` does lack in a
process of its own is most of the growth of the transition along the wire: 301 of the 326 sink edges of sky130A and
215 of the 268 of ihp-sg13g2 keep the driver pin's transition within 0.1 ps, against 133 and 50 under
`dmp_ceff_elmore`. The bus is timed with its coupling grounded, since OpenSTA takes no victim state, and the
aggressor's delay misses by up to 18.7 shares on sky130A and 29.8 on ihp-sg13g2 over the three calculators, where the
full net's own delay moves with the victim's level (608.6 ps with the victim low and 523.0 ps with it high, sky130A tt,
`buf_2` rising).

## Routed nets

The routed nets are those of the `gcd` design of OpenROAD-flow-scripts on the kit's platform (sky130hd for sky130A,
ihp-sg13g2 for ihp-sg13g2, named by `platform` in each kit's TOML file), as OpenRCX extracted them. The study reads
them from the flow's SPEF, `tests/fixtures/routed/PLATFORM/gcd.spef`, trimmed to the nets that the tests use. Their
SPICE forms beside it are the sample's list of routed nets and a check of the reader, which must give the same Y(jω)
from both (`tests/fixtures/routed/README.md`). They have one extraction, which every corner plays back. Coupling
capacitors to other nets are grounded at full value.

The block Arnoldi model fails its record on most of them, on E and on poles with Re(p) > 0, the largest of each net
between 4.7e16 and 8.5e18 s⁻¹ in the CI run of commit 064c84c. These are real poles of the model and not the
polynomial part. At the delivered order the Krylov space holds only part of each Jordan chain that a port's sC term
gives A, and the Hessenberg matrix H carries Ritz values of those blocks of either sign, at 1e-5 to 1e-3 of its norm,
far above rounding. Where the space closes, the same Ritz values fall below 1e-8 of the norm and the split takes them
into D + sE (the routed ihp-sg13g2 `clk` at q = 4 and q = 6 is the test). E of the Arnoldi model is not symmetric,
because H is not. PRIMA's congruence keeps both.

In the CI study of commit d4c8a65, the records of the 13 routed nets of each kit pass for PRIMA on all 13, for block
Arnoldi on 3 (sky130A) and none (ihp-sg13g2), and for AWE on 6 and 8. Every AWE model that fails does so on its
poles alone. The written cards of block Arnoldi also fail the Re Y sweep on sky130hd `net195` and ihp-sg13g2
`net131`, whose least eigenvalue of Re Y, −3.19e-9 of |Y| at 1.1 kHz, ngspice's AC run of the file gives as well.

## Timed path

The `path` bench chains three stages of one kit through three of its drawn nets, so that a model's error in one stage
reaches the next stage's input slew. Each corner plays back the nets of its own wire RC variant.

| Stage | sky130A driver | ihp-sg13g2 driver | Net | Receivers, each with its instance on the written path |
|---|---|---|---|---|
| 1 | `buf_2` (`buffer`) | `buf_4` (`buffer`) | `long_m2` | the inverter at `far` |
| 2 | `inv_8` (`inverter`) | `inv_1` (`inverter`) | `fork_m2` | the gate at `far1` (`gate1`, 300 µm branch) with its 5 fF, and at `far2` (`gate2`, 600 µm branch) |
| 3 | `nand3_1` (`gate2`) | `nor2_2` (`gate2`) | `short_m1` | the same gate (`last`) with its 5 fF |

The cells are named by `path` in each kit's TOML file, and side inputs sit at their non-controlling level (the NAND's
high, the NOR's low). The path deck (`neroma/testbench/path.sp.j2`) drives the buffer with the stage deck's ramp, 50 ps
between the Liberty's slew thresholds. The path delay runs from the input's crossing to the crossing at the last gate's
input pin, and each stage is split into its cell delay (input crossing to the driver's output crossing), its wire
delay (on to the receiver pin that carries the path on) and the slew at that pin. The path runs once with the full
nets and once with each method's models in place of all three nets, in the same window and at the same step. The
window is 10 × (ramp + the sum over the stages of R_drive·C_total + the net's largest Elmore delay), and the step is
max(1 ps, window / 9 000), three times a stage's points. `prima_path_error_pct` is |model − full| / full in per cent,
and the `path` bench prints it for each edge at signoff's corner. A model run that fails or whose last pin never
crosses is `nan` with its message, and a method that has no model of one of the three nets has no run, with that net
named on its row.

OpenSTA times the same path from the `path.v` and `path.spef` that Neroma writes, which hold the three nets, the input
net and each gate output that ends the path with its 5 fF. `neroma/sta/path.tcl` runs, for each calculator in a
process of its own,

```
report_checks -unconstrained -rise_from [get_ports in] -through [get_pins last/A] -fields {slew cap input_pins} -digits 4
```

and again with `-fall_from`, because the design has no clock and a cell input pin is no endpoint. The row of `last/A`
gives the path delay, and the rows of each stage's pins give its split. "No paths found", a missing section, no row of
`last/A` or the wrong edge there fails the step, as do the annotation and file checks of a stage. `prima_delivered` is
not launched on a path, since OpenSTA sets one PRIMA order for every net.

A second calculation checks the full-net path delay at the first corner of each kit. Each stage runs alone on the
stage bench, with the edge and the input slew that the path gives at its input, and the sum of the three delays must
lie within 5 % of the path delay. The study reports it in its section "Second calculation of the path delay", and
`tests/test_path.py::test_path_delay_against_the_sum_of_its_stages_run_alone` holds it at sky130A tt on both edges,
with the other edge's path delay beyond the limit. A straight ramp in place of each stage's real input, and 5 fF in
place of the next stage's load, keep the sum 0.08 % (rise) and 4.28 % (fall) under the path on sky130A tt and 3.75 %
and 2.34 % under it on ihp-sg13g2 typ. On sky130A the path delay of the other edge lies 14 % to 16 % away, so a swapped
edge shows there. On ihp-sg13g2 the falling sum (648.3 ps) lies 1.8 % from the rising path (636.9 ps), so the check
can't catch a swapped edge on that kit.

The path errors in per cent of the CI study of the clean-clone run of commit 5ca63ab, with the full-net path delay:

| Kit | Corner | Edge | Full (ps) | `elmore` | `awe` | `arnoldi` | `prima` | `sta_dmp_ceff_elmore` | `sta_dmp_ceff_two_pole` | `sta_arnoldi` |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130A | tt | rise | 823.7 | 5.95 | 4e-07 | 0.0013 | 2.7e-06 | 2.38 | 3.65 | 0.668 |
| sky130A | tt | fall | 721.2 | 7.39 | 3.8e-06 | 0.0011 | 0.00047 | 1.83 | 0.364 | 5.62 |
| sky130A | ss | rise | 1411.9 | 4.66 | 1.5e-06 | 0.0012 | 2.8e-07 | 12.8 | 11.8 | 17.4 |
| sky130A | ss | fall | 1260.8 | 5.4 | 4.5e-06 | 0.0012 | 6.7e-06 | 23.5 | 22.4 | 28.6 |
| sky130A | ff | rise | 587.4 | 6.08 | 4.7e-07 | 0.00091 | 5.1e-06 | 15.5 | 16.7 | 11.6 |
| sky130A | ff | fall | 476.8 | 8.73 | 3.1e-06 | 0.0013 | 3.7e-06 | 5.49 | 6.37 | 2.28 |
| ihp-sg13g2 | typ | rise | 636.9 | 4.6 | 2.9e-07 | 0.00092 | 6.3e-05 | 3.25 | 2.83 | 6.27 |
| ihp-sg13g2 | typ | fall | 663.8 | 4.49 | 1.4e-06 | 0.00053 | 6.5e-06 | 2.19 | 1.78 | 3.8 |
| ihp-sg13g2 | slow | rise | 1086.7 | 3.66 | 5.3e-07 | 0.00072 | 6.9e-07 | 3.03 | 2.77 | 5.27 |
| ihp-sg13g2 | slow | fall | 1104.1 | 3.7 | 2.5e-06 | 0.00049 | 2.6e-06 | 2.1 | 1.84 | 3.29 |
| ihp-sg13g2 | fast | rise | 397.6 | 5.41 | 7.4e-08 | 0.0023 | 0.0014 | 3.64 | 3.08 | 4.47 |
| ihp-sg13g2 | fast | fall | 406.3 | 5.2 | 3.8e-07 | 0.0057 | 1.7e-05 | 2.62 | 2.03 | 3.8 |

AWE has a model of each of the three nets, so it plays back on every path. Elmore's lumped loads make every path
3.7 % to 8.7 % slow. OpenSTA's misses on sky130A at ss and ff lie in the cells, not the wires. At ss falling,
`dmp_ceff_elmore` gives the buffer 538.6 ps against the transistor level's 392.6 ps, while the three wire delays agree
within 1.7 ps. At ff rising it gives the buffer 250.1 ps against 306.9 ps, with the wire delays within 2.6 ps. The
same report puts the median error of sky130A's ss tables against its SPICE models at −20.8 % (Cells against the
kits' tables).

## CI

`.ci/run` installs Neroma, runs the tests, the CI study and `neroma pending --check`, prints `signoff/pending`, and
runs `signoff run` on both configurations whole. It prints the time of each step and the number of ngspice decks
that the study and each signoff run wrote. The table gives two clean-clone runs of it, each on two cores of its own
with an empty HOME, side by side on one machine at the same time: commit 510a39d with the step rule, and commit
37e7083 with a fixed 1 ps step (with the digits of its `_019_` test's expected message dropped, and this step timing
added).

| Step | 37e7083 (s) | 510a39d (s) | Gain |
|---|---|---|---|
| install | 22 | 21 | |
| tests | 37 | 36 | |
| study, 1 778 ngspice decks | 568 | 400 | 1.42x |
| pending check | 1 | 1 | |
| `signoff run signoff/neroma_sky130.toml`, 514 decks | 154 | 100 | 1.54x |
| `signoff run signoff/neroma_sg13g2.toml`, 514 decks | 145 | 104 | 1.39x |
| whole CI | 927 | 662 | 1.40x |

The architecture's budget for the whole CI with OpenSTA's calculators and the path bench is 45 minutes on two cores
(Neroma architecture, Budgets), so the 662 s leave about 34 minutes for both. With OpenSTA's calculators in the study,
a clean-clone run of commit 16b314e on two cores with an empty HOME took 780 s: install 29 s, tests 58 s (1 135
passed), study 482 s (1 778 ngspice decks and 18 OpenSTA processes with no retry), pending check 1 s, and signoff
118 s (sky130A) and 92 s (ihp-sg13g2), each 514 decks and SIGNOFF PASS. Other jobs shared the machine during that run. The OpenSTA
step of the study took about a second a kit in a run of the same commit on four workers, by the times of its files. Earlier runs of 37e7083 on other machines took 1 822 s and 3 502 s, up to
3.8 times this machine's 927 s.

With the path bench, a clean-clone run of commit 5ca63ab on two cores with an empty HOME took 2 610 s, on a machine
(Xeon at 2.0 GHz) where the last run without it, of commit 28968e1 in 761 s elsewhere, was not repeated. Its steps
were install 56 s, tests 253 s (1 285 passed), study 1 492 s (1 872 ngspice decks, the path's 60 runs and the second
calculation's 12 among them), pending check 3 s, and signoff 432 s (sky130A) and 374 s (ihp-sg13g2), each 574 decks
and SIGNOFF PASS. A test run on four other cores shared the machine during its first minutes. Its fresh install took
numpy 2.5.5, where an install of the same day outside CI took 2.4.6, and the two put net143's realisation at q = 18 on
either side of its agreement limit (`signoff/pending`, the realisation row).

## Tests

`make test` runs pytest. Tests marked `ngspice` run the simulator, and fail (never skip) when it is missing. The
tests of the written SPEF and of OpenSTA's calculators run OpenSTA (`sta`), and fail in the same way without it.
The runner's handling of crashes and of what it can't read is tested with stubs of `sta` that a test writes.
