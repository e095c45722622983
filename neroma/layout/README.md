# Layout nets

Each test net is drawn in Magic as one or more straight pieces, and every piece is placed in a cell of its own and extracted on its own with the kit's default extraction style (`ngspice()`, the nominal variant). Magic reports one lumped resistance and one capacitance to substrate for each piece in its `.ext` file. `extract.py` reads those two numbers, divides the piece into equal segments of at most 10 µm, puts the piece's resistance in series across the segments and shares its capacitance as π sections, with half of every segment's capacitance on each of its two end nodes.

Pieces are joined into a tree at their end points. Every piece must start where the first piece starts or where an earlier piece in the recipe ends, and no two pieces may end on the same point or where the net starts. The first piece's start is the `near` port (driver). Every piece end that no later piece starts from is a receiver port, named `far` when the net has one receiver and `far1`, `far2` and so on in recipe order when it has several. The `.subckt` line lists `near` first and then the receivers in that order. Inner nodes are numbered `n1`, `n2` and so on in the order the segments are written.

## Nets

| Net | Layer | Length | Width | Segments | R (Ω) | C to ground (F) | Sheet (Ω/sq) | Expected R (Ω) |
|---|---|---|---|---|---|---|---|---|
| `short_m1` | met1 | 100 µm | 0.14 µm | 10 | 89 | 8.48628e-15 | 0.125 | 89.3 |
| `long_m2` | met2 | 1000 µm | 0.14 µm | 100 | 893 | 7.79806e-14 | 0.125 | 892.9 |
| `fork_m2` p1 (trunk) | met2 | 500 µm | 0.14 µm | 50 | 446 | 3.89956e-14 | 0.125 | 446.4 |
| `fork_m2` p2 (to `far1`) | met2 | 300 µm | 0.14 µm | 30 | 268 | 2.34016e-14 | 0.125 | 267.9 |
| `fork_m2` p3 (to `far2`) | met2 | 600 µm | 0.14 µm | 60 | 536 | 4.67926e-14 | 0.125 | 535.7 |
| `top_long` | met4 | 2000 µm | 0.30 µm | 200 | 313 | 1.51794e-13 | 0.047 | 313.3 |

R and C are the values that Magic 8.3.629 wrote for the sky130A kit (technology file version 1.0.493). `short_m1`, `long_m2` and `top_long` are single pieces with the ports `near` and `far`. `fork_m2` is a tree with a 500 µm trunk along x from (0, 0) to (500, 0) and two branches from the trunk's far end, 300 µm up to `far1` and 600 µm down to `far2`. Its ports are `near`, `far1` and `far2`, its total is 140 segments, 1250 Ω and 1.091898e-13 F, and the resistance from `near` is 714 Ω to `far1` and 982 Ω to `far2`. The branches are drawn apart from each other, and every piece is extracted alone in any case, so the pieces of a net do not couple.

Every wire is drawn at the minimum width of its layer. The met4 minimum of 0.30 µm is rule met4.1 in the drc section of the kit's Magic technology file ("SkyWater SKY130: Open Source rules and DRC", version 1.0.493), where it is written as `width allm4,m4fill 300` in that section's nanometre units. A DRC check in Magic on a 10 µm met4 wire reported `Metal4 width < 0.3um (met4.1)` at 0.29 µm and no error at 0.30 µm.

Each piece's R is held against the sheet resistance of its layer times its squares (length over width): `techfile.py` reads the sheet value from the layer's `resist` line in the kit's own technology file, in the extraction style that the `.ext` file names and matched against that file's `resistclasses` record, and a piece more than 0.5 Ω off, a layer with no resist value or an unreadable technology file stops the run. The sheet and expected columns come from the run that regenerated all four nets with `python -m neroma.layout.extract --kit sky130A` (Magic 8.3.629, sky130A technology file 1.0.493, style `ngspice()`), and each netlist's `* piece` line carries them.

## Running

A recipe is run in batch from a scratch folder and writes one `.ext` file per piece and a `NET.pieces` manifest with the piece geometry:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc neroma/layout/long_m2.tcl
```

The whole flow, from Magic to the netlist, is run with

```
python -m neroma.layout.extract --kit sky130A --net long_m2 --out tests/cases/nets/sky130A/long_m2.spice
```

The scratch folder is `build/layout/KIT/NET` and is emptied before every run. Magic returns exit status 0 even after a Tcl error in the recipe, so the extractor also requires the manifest, which the recipe writes last, and an `.ext` file for every piece. A missing file or an unreadable record stops the run with the file name and line number.

## Extraction route

Every net uses the per-piece fallback because `extresist` gave no distributed network on the met1 and met2 wires. On a bare met2 wire with a port at each end, `extresist all` and `extract do resistance` both ended Magic with a segmentation fault after the warning that the two ports are electrically shorted. The same crash was seen on the met1 wire. With plain labels instead of ports, `extresist all` ran but reported `Nets extracted: 0` and wrote an empty `.res.ext` file. The recipes therefore use plain `extract all` and a single label per piece. `extresist` was not tried on the met4 wire or on the tree. The variant with kit cells at both ends of the wire was not run here.

## Limits

Magic writes the lumped resistance of a node in whole ohms. The `short_m1` piece is therefore carried as 89 Ω, while its sheet resistance (0.125 Ω/sq over 714.3 squares) gives 89.3 Ω, the `long_m2` piece as 893 Ω against 892.857 Ω (6250/7), and the `top_long` piece as 313 Ω against 313.333 Ω (0.047 Ω/sq over 6666.7 squares); the resistance check allows this half ohm and no more. The capacitance is written with six significant digits. It is the area and fringe capacitance to substrate only, because every piece is extracted alone and has no neighbours to couple to.
