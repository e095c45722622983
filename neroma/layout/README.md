# Layout nets

Each test net is drawn in Magic as one or more straight pieces, and every piece is placed in a cell of its own and extracted on its own with one extraction style of the kit's Magic technology. The wires of a bus are the exception, because they are placed together in one cell so that Magic also extracts the coupling between them (see Coupled bus). Magic reports one lumped resistance and one capacitance to substrate for each piece in its `.ext` file. `extract.py` reads those two numbers, divides the piece into equal segments of at most 10 µm, puts the piece's resistance in series across the segments and shares its capacitance as π sections, with half of every segment's capacitance on each of its two end nodes.

Pieces are joined into a tree at their end points. Every piece must start where the first piece starts or where an earlier piece in the recipe ends, and no two pieces may end on the same point or where the net starts. The first piece's start is the `near` port (driver). Every piece end that no later piece starts from is a receiver port, named `far` when the net has one receiver and `far1`, `far2` and so on in recipe order when it has several. The `.subckt` line lists `near` first and then the receivers in that order. Inner nodes are numbered `n1`, `n2` and so on in the order the segments are written.

The same five nets are drawn on sky130A and ihp-sg13g2, every wire at the minimum width of its layer. `short_m1`, `long_m2` and `top_long` are single pieces with the ports `near` and `far`. `fork_m2` is a tree with a 500 µm trunk along x from (0, 0) to (500, 0) and two branches from the trunk's far end, 300 µm up to `far1` and 600 µm down to `far2`, so the resistance from `near` is p1 + p2 to `far1` and p1 + p3 to `far2`. The branches are drawn apart from each other, and every piece is extracted alone in any case, so the pieces of a net do not couple. `bus2_m2` is a two-bit bus of two parallel wires at the minimum spacing.

| Net | Piece | Length | Segments | sky130A layer | sky130A width | ihp-sg13g2 layer | ihp-sg13g2 width |
|---|---|---|---|---|---|---|---|
| `short_m1` | p1 | 100 µm | 10 | met1 | 0.14 µm | Metal1 | 0.16 µm |
| `long_m2` | p1 | 1000 µm | 100 | met2 | 0.14 µm | Metal2 | 0.20 µm |
| `fork_m2` | p1 (trunk) | 500 µm | 50 | met2 | 0.14 µm | Metal2 | 0.20 µm |
| `fork_m2` | p2 (to `far1`) | 300 µm | 30 | met2 | 0.14 µm | Metal2 | 0.20 µm |
| `fork_m2` | p3 (to `far2`) | 600 µm | 60 | met2 | 0.14 µm | Metal2 | 0.20 µm |
| `top_long` | p1 | 2000 µm | 200 | met4 | 0.30 µm | TopMetal1 | 1.64 µm |
| `bus2_m2` | agg (aggressor) | 1000 µm | 100 | met2 | 0.14 µm | Metal2 | 0.20 µm |
| `bus2_m2` | vic (victim) | 1000 µm | 100 | met2 | 0.14 µm | Metal2 | 0.20 µm |

Magic's type names for these layers are `metal1`, `metal2` and `metal4` on sky130A and `metal1`, `metal2` and `metal6` on ihp-sg13g2, and the recipes and netlist headers use them.

## Extraction variants

Every net is extracted at three variants of the extraction style `ngspice`, which both kits define. The high and low variants move sheet resistance and capacitance together.

| Variant | Magic style | Netlist |
|---|---|---|
| nominal | `ngspice()` | `tests/cases/nets/KIT/NET.spice` |
| hrhc (high R, high C) | `ngspice(hrhc)` | `tests/cases/nets/KIT/NET.hrhc.spice` |
| lrlc (low R, low C) | `ngspice(lrlc)` | `tests/cases/nets/KIT/NET.lrlc.spice` |

The `.subckt` name is the net name in every variant. The fourth header line names the style and the variant (`* extraction style ngspice(hrhc) variant hrhc`), and `read_variant` returns that variant and fails on a netlist whose header lacks the line, repeats it, names an unknown variant or pairs a variant with another style.

The sheet resistances, in mΩ/sq, as the extract sections of the kits' technology files give them:

| Kit | Layer | nominal | hrhc | lrlc |
|---|---|---|---|---|
| sky130A | met1, met2 | 125 | 145 | 105 |
| sky130A | met4 | 47 | 56 | 38 |
| ihp-sg13g2 | Metal1 | 110 | 135 | 85 |
| ihp-sg13g2 | Metal2 | 88 | 103 | 73 |
| ihp-sg13g2 | TopMetal1 | 18 | 21 | 15 |

## Extracted R and C

R in Ω and C to ground in F, as Magic 8.3.629 wrote them. The two wires of `bus2_m2` came out alike, and the coupling between them is given under Coupled bus.

| Kit | Net and piece | R nominal | R hrhc | R lrlc | C nominal | C hrhc | C lrlc |
|---|---|---|---|---|---|---|---|
| sky130A | `short_m1` p1 | 89 | 104 | 75 | 8.48628e-15 | 1.04317e-14 | 7.17443e-15 |
| sky130A | `long_m2` p1 | 893 | 1036 | 750 | 7.79806e-14 | 9.53629e-14 | 6.71691e-14 |
| sky130A | `fork_m2` p1 | 446 | 518 | 375 | 3.89956e-14 | 4.76879e-14 | 3.35891e-14 |
| sky130A | `fork_m2` p2 | 268 | 311 | 225 | 2.34016e-14 | 2.86179e-14 | 2.01571e-14 |
| sky130A | `fork_m2` p3 | 536 | 621 | 450 | 4.67926e-14 | 5.72229e-14 | 4.03051e-14 |
| sky130A | `top_long` p1 | 313 | 373 | 253 | 1.51794e-13 | 1.76045e-13 | 1.33947e-13 |
| sky130A | `bus2_m2` agg, vic | 893 | 1036 | 750 | 4.13975e-14 | 5.12582e-14 | 3.53822e-14 |
| ihp-sg13g2 | `short_m1` p1 | 69 | 84 | 53 | 8.48991e-15 | 9.20858e-15 | 7.75247e-15 |
| ihp-sg13g2 | `long_m2` p1 | 440 | 515 | 365 | 7.32459e-14 | 8.00094e-14 | 6.6394e-14 |
| ihp-sg13g2 | `fork_m2` p1 | 220 | 258 | 183 | 3.66299e-14 | 4.00123e-14 | 3.32033e-14 |
| ihp-sg13g2 | `fork_m2` p2 | 132 | 155 | 110 | 2.19835e-14 | 2.40135e-14 | 1.9927e-14 |
| ihp-sg13g2 | `fork_m2` p3 | 264 | 309 | 219 | 4.39531e-14 | 4.80117e-14 | 3.98414e-14 |
| ihp-sg13g2 | `top_long` p1 | 22 | 26 | 18 | 1.68183e-13 | 1.82979e-13 | 1.53286e-13 |
| ihp-sg13g2 | `bus2_m2` agg, vic | 440 | 515 | 365 | 4.01361e-14 | 4.39535e-14 | 3.62851e-14 |

Each piece's R is held against the sheet resistance of its layer times its squares (length over width). `techfile.py` reads the sheet value from the layer's `resist` line in the kit's own technology file, following `include` lines (ihp-sg13g2 keeps its extract section in a file of its own) and taking only the lines of the style that the `.ext` file names and of the `variants` blocks that hold its variant. The resist classes found must equal the `.ext` file's `resistclasses` record, so the file is read as Magic read it. A piece more than 0.5 Ω off, a layer with no resist value or an unreadable technology file stops the run. Each netlist's `* piece` line carries the sheet value and the expected R. The capacitance of `long_m2` on ihp-sg13g2 equals the Metal2 area capacitance times 200 µm² plus its perimeter capacitance times 2000.4 µm in all three variants (18.180 aF/µm² and 34.798 aF/µm nominal, 19.561 and 38.041 hrhc, 16.737 and 31.517 lrlc), to Magic's six digits.

## Coupled bus

`bus2_m2` holds two metal-2 wires of 1000 µm at the minimum width. The aggressor `agg` runs along y = 0 from x = 0 to x = 1000 µm, and the victim `vic` runs parallel to it at a centre-line distance of the width plus the minimum spacing (0.28 µm on sky130A, 0.41 µm on ihp-sg13g2). Both are drawn in the one cell `bus2_m2_bus`, each with its own label, so Magic extracts two nodes and writes a `cap` record with the coupling capacitance between them, in units of its `cscale` (1 aF on both kits).

A recipe puts pieces into one cell with the `cells` variable, a list of `{cell piece piece ...}` entries:

```
set cells {
    {bus agg vic}
}
```

Every piece of a shared cell is a net of its own, and a recipe that sets `cells` must put every piece in one. Coupled pieces must run side by side from the same start to the same end, so that their segments face each other. The manifest names the shared cell's `.ext` file on each of its piece lines and lists the cell's pieces on a `cell` line (`cell bus2_m2_bus.ext agg vic`).

| Port | Wire | End |
|---|---|---|
| `agg_near` | aggressor | x = 0 |
| `agg_far` | aggressor | x = 1000 µm |
| `vic_near` | victim | x = 0 |
| `vic_far` | victim | x = 1000 µm |

The `.subckt` line lists the ports in this order. Each wire is divided into 100 segments with its R in series and its C to substrate as π sections, as for the other nets, and its inner nodes are `agg_n1` to `agg_n99` and `vic_n1` to `vic_n99`. The coupling capacitance is shared out between facing nodes in the same way, so `agg_nk` and `vic_nk` are joined by one hundredth of it and the two pairs of end nodes by half of that. These C cards follow the capacitors to ground. The header carries a `* coupling` line with the two wires, their spacing and the total coupling capacitance.

The extractor stops on a shared cell whose `.ext` file has no `cap` record for one of its wires (naming that wire's node line), on a `cap` record that names a node the file does not hold, and on a `cap` record whose value is missing, not a number, negative or zero (naming the line). The R of each wire is held against the sheet resistance as for any other piece.

| Kit | Variant | Coupling (F) | Sidewall line in the extract section | Hand estimate (F) | Magic / estimate |
|---|---|---|---|---|---|
| sky130A | nominal | 1.13636e-13 | `defaultsidewall allm2 metal2 50 0.3` | 1.13636e-13 | 1.000 |
| sky130A | hrhc | 1.43571e-13 | `defaultsidewall allm2 metal2 40.2 0.14` | 1.43571e-13 | 1.000 |
| sky130A | lrlc | 1.34321e-13 | `defaultsidewall allm2 metal2 37.61 0.14` | 1.34321e-13 | 1.000 |
| ihp-sg13g2 | nominal | 2.27672e-13 | `defaultsidewall allm2 metal2 40.981 -0.033` | 2.31531e-13 | 0.983 |
| ihp-sg13g2 | hrhc | 2.51706e-13 | `defaultsidewall allm2 metal2 45.307 -0.032` | 2.54534e-13 | 0.989 |
| ihp-sg13g2 | lrlc | 2.03572e-13 | `defaultsidewall allm2 metal2 36.643 -0.034` | 2.08199e-13 | 0.978 |

The hand estimate is C = L × value / (s + offset), for the run length L = 1000 µm, the spacing s and the value and offset of the layer's sidewall line. Both styles are written in `units microns`, so the value is in aF per µm of run at 1 µm separation and the offset is in µm. "Magic Maintainer's Manual #2: The Technology File" (Extract section, written for Magic 7.4) states that parallel-wire coupling is inversely proportional to the distance between the two edges and gives no offset. The offset and the use of the full value come from the comment on `extSideCommon` in a current copy of Magic's extractor source (not the source of the 8.3.629 build used here), which adds value × overlap / (separation + offset) for each of the two facing edges and halves the sum because every pair of edges is visited twice. No other `sidewall` or `defaultsidewall` line of these styles matches metal 2. The sky130A figures equal the estimate to Magic's six digits. The ihp-sg13g2 figures lie 1.1 % to 2.2 % under it and equal it to six digits when the offset is cut toward zero to whole 5 nm grid steps (−0.030 µm in all three variants). That rounding was inferred from the figures and was not found in the documentation. `techfile.py` reads the sidewall lines from the kit's own file, and the test holds the netlist's total coupling within 25 % of the estimate. On sky130A the nominal coupling is the lowest of the three variants because its offset is the larger one (0.3 µm against 0.14 µm), so the variants order R and C to substrate but not the coupling.

Magic reduces a wire's capacitance to substrate where the neighbour shields it. Each bus wire keeps 53 % to 54 % of the C of `long_m2` on sky130A and 55 % on ihp-sg13g2, in every variant. At nominal the drop is 36.58 fF and 33.11 fF, which is 97 % and 95 % of the perimeter capacitance of one long side (37.76 aF/µm and 34.798 aF/µm over 1000 µm).

## Minimum widths

Every width is the minimum of the `width` rule in the drc section of the kit's Magic technology file, where values are written in nanometres. The technology files read are "SkyWater SKY130: Open Source rules and DRC", version 1.0.493, and "IHP SG13G2: Open Source rules and DRC", version 1.0.0.

| Kit | Layer | Width | Rule | Line in the drc section |
|---|---|---|---|---|
| sky130A | met1 | 0.14 µm | met1.1 | `width *m1,rm1 140` |
| sky130A | met2 | 0.14 µm | met2.1 | `width allm2,m2fill 140` |
| sky130A | met4 | 0.30 µm | met4.1 | `width allm4,m4fill 300` |
| ihp-sg13g2 | Metal1 | 0.16 µm | M1.a | `width *m1,rm1,iprobe,diffprobe,sealv1 160` |
| ihp-sg13g2 | Metal2 | 0.20 µm | M2.a | `width allm2,sealv2 200` |
| ihp-sg13g2 | TopMetal1 | 1.64 µm | TM1.a | `width allm6,sealv6 1640` |

Magic's DRC was run on a 10 µm wire of each layer, one 5 nm grid step under the width and at the width. Every wire under the width gave exactly one error, which named the rule in the table (for example `Metal6 width < 1.64 (TM1.a)` at 1.635 µm and `Metal4 width < 0.3um (met4.1)` at 0.295 µm), and no wire at the width gave an error. The ihp-sg13g2 wires were also checked 10 nm under the width with the same result. The box given to `drc check` must reach past the wire, because with the box on the wire itself `drc listall why` returned no error even under the width.

## Minimum spacing

The bus wires are drawn at the minimum of the `spacing` rule for metal 2 in the drc section of the kit's Magic technology file.

| Kit | Layer | Spacing | Rule | Line in the drc section |
|---|---|---|---|---|
| sky130A | met2 | 0.14 µm | met2.2 | `spacing allm2 allm2,obsm2,m2fill 140 touching_ok` |
| ihp-sg13g2 | Metal2 | 0.21 µm | M2.b | `spacing allm2,sealv2 allm2,sealv2,obsm2 210 touching_ok` |

The wide-metal rules (`widespacing`) start at widths of 3.005 µm on sky130A and 0.395 µm on ihp-sg13g2 and do not apply to these wires. Magic's DRC was run on the 1000 µm pair at the spacing and one 5 nm grid step under it, and on ihp-sg13g2 also two steps under it. Every pair under the spacing gave exactly one error, reported in several boxes along the wires, which named the rule in the table (`Metal2 spacing < 0.14um (met2.2)` at 0.135 µm and `Metal2 spacing < 0.21 (M2.b)` at 0.205 µm), and no pair at the spacing gave an error.

## Running

A recipe is run in batch from a scratch folder and writes one `.ext` file per cell and a `NET.pieces` manifest with the piece geometry, the shared cells and the style asked for. The style is taken from the environment variable `NEROMA_EXTRACT_STYLE` and is `ngspice()` when the variable is unset:

```
NEROMA_EXTRACT_STYLE='ngspice(hrhc)' magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc neroma/layout/ihp-sg13g2/long_m2.tcl
```

The recipes are in `neroma/layout/KIT/NET.tcl`, and every one of them sources the shared `wire.tcl`. The whole flow for one net, from Magic to the netlist, is run with

```
python -m neroma.layout.extract --kit ihp-sg13g2 --net long_m2 --variant hrhc
```

which writes `tests/cases/nets/ihp-sg13g2/long_m2.hrhc.spice` unless `--out` names another file. `--variant` takes `nominal` (the default), `hrhc` or `lrlc`. All 30 netlists are regenerated from the repository root with

```
make nets
```

The scratch folder is `build/layout/KIT/NET/VARIANT` and is emptied before every run. Magic returns exit status 0 even after a Tcl error in the recipe, so the extractor also requires the manifest, which the recipe writes last, and an `.ext` file for every cell. Magic's `extract style` raises no Tcl error on a style name it does not know and keeps the style it had, so the extractor requires the `style` record of every `.ext` file to be the style of the variant. A missing file, an unreadable record or another style stops the run with the file name and line number.

`make nets` was run with Magic 8.3.629 and PDK_ROOT=/opt/pdk. Each Magic run took 0.3 s to 0.6 s and the 24 runs 14 s in all. The sky130A nominal netlists came out byte for byte as committed before the recipes were moved into the kit folders, apart from the `* recipe` line, which now names `neroma/layout/sky130A/NET.tcl`. When `bus2_m2` was added, the 30 runs took 22 s on two cores. The netlists of the other nets came out as committed except for sky130A `fork_m2` hrhc and ihp-sg13g2 `fork_m2` lrlc, where values such as 1.03666666667e+01 gained a thirteenth digit because `spice_number` had been allowed up to seventeen digits after they were written. Both files are committed as that run wrote them, and no value moved by more than 3e-12 of itself.

## Extraction route

Every net uses the per-piece fallback because `extresist` gave no distributed network on the sky130A met1 and met2 wires. On a bare met2 wire with a port at each end, `extresist all` and `extract do resistance` both ended Magic with a segmentation fault after the warning that the two ports are electrically shorted. The same crash was seen on the met1 wire. With plain labels instead of ports, `extresist all` ran but reported `Nets extracted: 0` and wrote an empty `.res.ext` file. The recipes therefore use plain `extract all` and a single label per piece. `extresist` was not tried on the met4 wire, on the tree or on any ihp-sg13g2 wire, where it is known to crash on antenna diodes. The variant with kit cells at both ends of the wire was not run here.

## Limits

Magic writes the lumped resistance of a node in whole ohms. The sky130A `long_m2` piece is therefore carried as 893 Ω against 892.857 Ω (6250/7) and the ihp-sg13g2 `top_long` piece as 22 Ω against 21.951 Ω. The resistance check allows this half ohm and no more. On ihp-sg13g2 the `fork_m2` pieces at hrhc and lrlc fall on exact half ohms (257.5 Ω, 154.5 Ω, 182.5 Ω and 109.5 Ω), which Magic rounded up and which sit on that limit. The capacitance is written with six significant digits. Outside the bus it is the area and fringe capacitance to substrate only, because every piece is extracted alone and has no neighbours to couple to. The bus wires couple to each other and to nothing else.
