# Step study

Every run of a stage or bus comparison steps at most max(1 ps, window / N), where the window is the stage's own
(10 × (ramp + R_drive · C_total + largest Elmore delay), doubled where the far end had not crossed). The full net and
every model of one comparison run at the same maximum step. The simulator's truncation-error control still sets
shorter steps where the waveforms move, and the corners of the input ramp are breakpoints. N is 3000
(`STEP_POINTS` in `neroma/benches/loop.py`), so a window under 3 ns steps at 1 ps as before.

N was chosen by `neroma steps`, which runs the full net of every case of a sample at a fixed 1 ps step and at each
candidate N, and compares the figures port by port. A rule meets the agreement when every far-end delay and slew is
within 0.01 of its share bound of the same figure at 1 ps, that is within max(0.05 % of it, 0.02 ps), and every
victim glitch is within 0.1 mV. The fewest points a window that meets it, the largest step, is taken.

## CI sample, run `ci` at commit 5942550

`neroma steps --sample ci --run ci --points 500 1000 1500 2000 3000 5000` ran the 268 cases of the CI sample (702
ports) in 175 s on six cores. A deviation is the worst over all ports, CPU time is the sum over the full-net runs
alone, and the gain is that of the CPU time against the fixed 1 ps step (227 s, 1 624 078 points).

| N | Worst delay deviation | Worst slew deviation | Worst glitch deviation | Meets | Points | CPU time | CPU gain |
|---|---|---|---|---|---|---|---|
| 500 | 0.163 | 0.0517 | 0.749 mV | no | 137 966 | 58 s | 3.90x |
| 1000 | 0.0456 | 0.011 | 0.0908 mV | no | 271 852 | 74 s | 3.09x |
| 1500 | 0.0202 | 0.00533 | 0.0369 mV | no | 398 429 | 87 s | 2.62x |
| 2000 | 0.012 | 0.00244 | 0.0264 mV | no | 506 864 | 102 s | 2.22x |
| 3000 | 0.00543 | 0.0026 | 0.0126 mV | yes | 685 312 | 127 s | 1.79x |
| 5000 | 0.00204 | 0.000371 | 0.00443 mV | yes | 941 558 | 158 s | 1.44x |

The worst delay deviation at every N from 1000 up is that of the aggressor's far end of the sky130A bus at ss, with
`nand3_1` driving a falling input and the victim held low. At N = 3000 the worst slew deviation is that of
ihp-sg13g2 `fork_m2` at typ (`nor2_2` driving, falling, sink `far2`), and the worst glitch that of the sky130A bus at
tt (`inv_8` driving, rising, victim low).

At N = 3000 the full-net runs of sky130A gain 1.69x and those of ihp-sg13g2 1.97x. 156 of the 268 windows are over
3 ns and step at more than 1 ps. The median window is 3.7 ns and the longest 35.1 ns (sky130A ss on the bus).
A run costs about 0.3 s of model loading besides its points, so a short window gains nothing from the rule.
