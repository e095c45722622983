# Layout nets

Each test net is drawn in Magic as one or more straight pieces, and every piece is placed in a cell of its own and extracted on its own with the kit's default extraction style (`ngspice()`, the nominal variant). Magic reports one lumped resistance and one capacitance to substrate for each piece in its `.ext` file. `extract.py` reads those two numbers, divides the piece into equal segments of at most 10 µm, puts the piece's resistance in series across the segments and shares its capacitance as π sections, with half of every segment's capacitance on each of its two end nodes. Pieces are joined end to end, from the `near` port (driver) to the `far` port (receiver).

## Nets

| Net | Layer | Length | Width | Segments | R (Ω) | C to ground (F) | Sheet (Ω/sq) | Expected R (Ω) |
|---|---|---|---|---|---|---|---|---|
| `short_m1` | met1 | 100 µm | 0.14 µm | 10 | 89 | 8.48628e-15 | 0.125 | 89.3 |
| `long_m2` | met2 | 1000 µm | 0.14 µm | 100 | 893 | 7.79806e-14 | 0.125 | 892.9 |

R and C are the values that Magic 8.3.629 wrote for the sky130A kit (technology file version 1.0.493). Each net is a single piece.

Each piece's R is held against the sheet resistance of its layer times its squares (length over width): `techfile.py` reads the sheet value from the layer's `resist` line in the kit's own technology file, in the extraction style that the `.ext` file names and matched against that file's `resistclasses` record, and a piece more than 0.5 Ω off, a layer with no resist value or an unreadable technology file stops the run. The sheet and expected columns come from the run that regenerated both nets with `python -m neroma.layout.extract --kit sky130A` (Magic 8.3.629, sky130A technology file 1.0.493, style `ngspice()`), and each netlist's `* piece` line carries them.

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

Both nets use the per-piece fallback because `extresist` gave no distributed network on either wire. On a bare met2 wire with a port at each end, `extresist all` and `extract do resistance` both ended Magic with a segmentation fault after the warning that the two ports are electrically shorted. The same crash was seen on the met1 wire. With plain labels instead of ports, `extresist all` ran but reported `Nets extracted: 0` and wrote an empty `.res.ext` file. The recipes therefore use plain `extract all` and a single label per piece. The variant with kit cells at both ends of the wire was not run here.

## Limits

Magic writes the lumped resistance of a node in whole ohms. The met1 piece is therefore carried as 89 Ω, while its sheet resistance (0.125 Ω/sq over 714.3 squares) gives 89.3 Ω, and the met2 piece as 893 Ω against 892.857 Ω (6250/7); the resistance check allows this half ohm and no more. The capacitance is written with six significant digits. It is the area and fringe capacitance to substrate only, because every piece is extracted alone and has no neighbours to couple to.
