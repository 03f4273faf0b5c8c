# Sizing of tu_lsup_1

## Design

tu_lsup_1 passes A, which swings between VGND and VDDL, to X, which swings between VGND and VPWR. Xin_p and Xin_n form an inverter on VDDL whose output is a_b. Xin_p sits in the VDDL island, an n-well of its own. The pull-down Xdown_q_b, gated by A, pulls q_b low, and Xdown_q, gated by a_b, pulls q low. The cross-coupled VPWR PMOS Xup_q_b and Xup_q pull the other node to VPWR, and the output inverter Xout_p and Xout_n drives X from q_b.

Both edges are won in a fight. When A rises, Xdown_q_b, with no more than VDDL on its gate, must pull q_b down while Xup_q_b is still fully on. When A falls, a_b rises through Xin_p, and Xdown_q must pull q down against Xup_q before Xup_q_b can raise q_b and X can fall. The A-fall edge passes three stages and is the slower edge at every corner. Both fights are hardest at fs_lo, where the kit's NMOS are slow, its PMOS fast and VDDL at 1.00 V.

In sleep A is parked at 0 with VDDL on, so a_b is at VDDL, q at 0, q_b at VPWR and X at 0.

| device | drain gate source body | model | W, first choice (um) | W, drawn (um) | L (um) | with A parked at 0 |
|---|---|---|---|---|---|---|
| Xin_p | a_b A VDDL VDDL | pfet_01v8_lvt | 0.42 | 0.48 | 0.35 | on |
| Xin_n | a_b A VGND VNB | nfet_01v8 | 0.42 | 0.42 | 0.15 | off, VDDL across it |
| Xdown_q | q a_b VGND VNB | nfet_01v8_lvt | 1.0 | 1.0 | 0.15 | on |
| Xdown_q_b | q_b A VGND VNB | nfet_01v8 | 2.0 | 5 fingers of 0.73 | 0.15 | off, VPWR across it |
| Xup_q | q q_b VPWR VPB | pfet_01v8_hvt | 0.42 | 0.42 | 0.15 | off, VPWR across it |
| Xup_q_b | q_b q VPWR VPB | pfet_01v8 | 0.42 | 0.55 | 0.15 | on |
| Xout_p | X q_b VPWR VPB | pfet_01v8_hvt | 1.0 | 1.0 | 0.15 | off, VPWR across it |
| Xout_n | X q_b VGND VNB | nfet_01v8 | 0.50 | 0.655 | 0.15 | on |

The first choice is the sizing that the sweep starts from. The drawn sizes are those of `cells/tu_lsup_1.spice`, which the layout takes, with Xdown_q_b written as the five devices Xdown_q_b1 to Xdown_q_b5. The flavours follow the threshold-flavour method of the architecture. The two PMOS that are off in sleep are hvt, and lvt is placed only on devices that are on in sleep.

Every figure in this document comes from the bare schematic, without drain and source areas and without wiring, unless a table says that it carries the template's drain and source areas. The cell's page, `doc/tu_lsup_1.rst`, reports the figures of the extracted netlist, which are not repeated here.

## Capacity

The cell is two rows high and 11 sites wide (5.06 um), and the sweep holds every candidate to the following limits. Its column "within capacity" names each limit that a candidate breaks.

| place | devices | limit |
|---|---|---|
| VDDL island, 0.84 um tall | Xin_p | one finger of at most 0.48 um, or two once they are shown to fit an island at most 2.14 um across with its n-tap |
| VPWR band | Xup_q_b, Xup_q, Xout_p | 1.03 um a finger |
| lower row, beside the island | Xdown_q_b, Xdown_q | one finger of at most 2.0 um on each side |
| lower row, above the island | Xin_n | 0.59 um |
| upper row, within 0.505 um of a side | Xout_n | 0.655 um a finger |
| upper row, further in | Xdown_q_b | 0.73 um a finger |

An lvt NMOS must be 0.74 um from every hvt PMOS gate, which the upper row can't give, so Xdown_q and any other lvt NMOS are placed in the lower row. pfet_01v8_lvt needs L of at least 0.35 um, and nfet_01v8_lvt W of at least 0.42 um.

The upper row's n+ diffusion may reach down to 4.475 um, 0.34 um above the VPWR band, where the drawer lowers the nsdm with it. Within 0.505 um of a side the nsdm stays at the kit's 4.425 um, 0.38 um above the nsdm of a kit tap cell beside, so a finger there is at most 0.655 um. The drawn cell places Xin_n low at the left of the island, where NMOS near the sides can't reach above 0.965 um, so a lower-row finger of 2.0 um beside the island, as in the first choice, does not fit the drawn layout.

## Running the sweep

`sweep.py` builds each deck from the project's benches unchanged, in the way `signoff sim` does. A deck holds a title line, `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice SECTION`, `.temp`, `.param vdd=... vddl=...`, the candidate's subcircuit and then every line of the bench after its title. The corners, their supplies and temperatures, the flip row's temperatures (−40 and 100 °C), the number of mismatch samples and the limits are read from `signoff/tumo.limits.toml`. A mismatch sample takes the section SECTION_mm and `.option seed=N`, with N from 1 to 10, as signoff's samples do. The devices are written in the order of `cells/tu_lsup_1.spice`, so each sample draws the same mismatch as signoff's sample of the same number.

ngspice 45 runs in batch in the output folder, whose `.spiceinit` holds signoff's settings (`num_threads=1`, `ng_nomodcheck`, `norefvalue`, `numdgt=10`, `ngbehavior=hsa`), with at most `--jobs` processes at once (3 unless given). `--decks-only` writes the decks that the named tables need and stops before ngspice runs. The sweep stops with the deck's name on a non-zero exit, on any line from ngspice that reports an error other than a measure that found no crossing, on a figure printed twice or not as a number, and on a figure that is missing. A flip or delay bench that prints "X did not follow A on both edges" after a failed measure is recorded as "no flip", with the edge that did not follow. A sleep run in which X is above a tenth of VPWR also stops the sweep. The flip cells give t_max_ns and its slower edge, and "over" marks a time above the row's 3 ns.

The tables below come from these two commands, run from the project's root with the default of three processes. The first took 32 minutes and the second 16 minutes.

```
python3 tests/cases/lsup_1_sizing/sweep.py --out /tmp/tumo_lsup_1_sizing --markdown /tmp/tumo_lsup_1_sizing.md
python3 tests/cases/lsup_1_sizing/sweep.py candidates --diffusion --out /tmp/tumo_lsup_1_sizing_diff --markdown /tmp/tumo_lsup_1_sizing_diff.md
```

Without names the first command makes every table (candidates, pulldown, fault, mismatch, corners and lengths). `--diffusion` gives every device the drain and source areas of the xschem template for one finger (ad = as = 0.29 W, pd = ps = 2 (W + 0.29)). `--reuse` reads the log of an identical deck from an earlier run in the same folder instead of running it again.

The sweep's figures for the drawn sizes were compared with signoff's own runs of the same schematic, made with

```
signoff sim signoff/tumo.toml lsup_1_flip --schematic --corner fs_lo --at temp=-40 -j 1 --out /tmp/tumo_lsup_1_signoff_flip
signoff sim signoff/tumo.toml lsup_1_flip --schematic --corner sf_lo --at temp=-40 -j 1 --out /tmp/tumo_lsup_1_signoff_flip_sf
signoff sim signoff/tumo.toml lsup_1_delay --schematic --corner ss_100 -j 1 --out /tmp/tumo_lsup_1_signoff_delay
signoff sim signoff/tumo.toml lsup_1_sleep --schematic --corner ff_100 -j 1 --out /tmp/tumo_lsup_1_signoff_sleep
```

| figure | sweep.py | signoff sim |
|---|---|---|
| lsup_1_flip t_max_ns, fs_lo at −40 °C | 0.5115926 | 0.5115926 |
| lsup_1_flip t_max_ns, fs_lo at −40 °C, samples 1 to 10 | 0.4760335 to 0.6346341 | 0.4760335 to 0.6346341 |
| lsup_1_flip t_max_ns, sf_lo at −40 °C | 0.3873572 | 0.3873572 |
| lsup_1_flip t_max_ns, sf_lo at −40 °C, samples 1 to 10 | 0.3603651 to 0.4361064 | 0.3603651 to 0.4361064 |
| lsup_1_delay t_max_ps, ss_100 | 378.8442 | 378.8442 |
| lsup_1_sleep i_max_pa, ff_100 | 494.4369 | 494.4369 |

Every one of the ten samples at each corner agrees with signoff's sample of the same number to all the digits that signoff prints.

## Candidates

Each candidate is named by its change from the first choice, or from the drawn sizes when its name begins with "drawn". "down_q_b 5 x 0.655" is Xdown_q_b as five fingers of 0.655 um. The flip columns are at VDDL = 1.00 V. The column "fs_lo -40 °C, A rise" is the A-rise edge alone at the coldest skew corner, which measures how far Xdown_q_b is from losing its fight with Xup_q_b. The delay is read at ss_100 and the sleep current at ff_100.

| candidate | within capacity | sf_lo -40 °C (ns) | sf_lo 100 °C (ns) | fs_lo -40 °C (ns) | fs_lo 100 °C (ns) | fs_lo -40 °C, A rise (ns) | ss_100 rise (ps) | ss_100 fall (ps) | ss_100 delay (ps) | ff_100 sleep (pA) | meets all three rows |
|---|---|---|---|---|---|---|---|---|---|---|---|
| first choice | yes | 0.435 fall | 0.351 fall | 0.533 fall | 0.410 fall | 0.208 | 168.7 | 422.9 | 422.9 | 453.1 | yes |
| down_q_b 1.0 | yes | 0.416 fall | 0.335 fall | no flip, rise | 1.925 rise | no flip, rise | 259.8 | 395.6 | 395.6 | 330.8 | no |
| down_q_b 1.5 | yes | 0.426 fall | 0.343 fall | 1.095 rise | 0.396 fall | 1.095 | 183.0 | 409.7 | 409.7 | 391.9 | yes |
| down_q 0.6 | yes | 0.393 fall | 0.347 fall | no flip, fall | 0.861 fall | no flip, fall | 168.1 | 439.0 | 439.0 | 453.1 | no |
| down_q 1.5 | yes | 0.502 fall | 0.382 fall | 0.404 fall | 0.369 fall | 0.231 | 170.4 | 443.9 | 443.9 | 453.1 | yes |
| down_q 2.0 | yes | 0.576 fall | 0.422 fall | 0.411 fall | 0.380 fall | 0.255 | 172.4 | 475.9 | 475.9 | 453.1 | yes |
| down_q svt 1.0 | yes | 0.582 fall | 0.454 fall | no flip, fall | 0.900 fall | no flip, fall | 168.7 | 497.6 | 497.6 | 453.1 | no |
| down_q svt 2.0 | yes | 0.694 fall | 0.502 fall | 0.609 fall | 0.491 fall | 0.239 | 171.7 | 525.5 | 525.5 | 453.1 | yes |
| in_p svt 0.42/0.15 | yes | 5.089 fall, over | 0.450 fall | 0.618 fall | 0.369 fall | 0.198 | 168.5 | 424.5 | 424.5 | 453.1 | no |
| in_p svt 0.48/0.15 | yes | 3.212 fall, over | 0.390 fall | 0.596 fall | 0.354 fall | 0.199 | 168.5 | 397.5 | 397.5 | 453.1 | no |
| in_p lvt 0.48/0.35 | yes | 0.400 fall | 0.326 fall | 0.501 fall | 0.387 fall | 0.209 | 168.8 | 397.4 | 397.4 | 453.1 | yes |
| in_p lvt 2 x 0.48/0.35 | Xin_p in 2 fingers, not shown to fit the island | 0.285 fall | 0.255 fall | 0.414 fall | 0.325 fall | 0.223 | 169.6 | 336.2 | 336.2 | 453.1 | yes |
| in_n 0.59 | yes | 0.450 fall | 0.361 fall | 0.543 fall | 0.418 fall | 0.200 | 169.2 | 432.7 | 432.7 | 456.0 | yes |
| up_q_b 0.5 | yes | 0.416 fall | 0.333 fall | 0.501 fall | 0.391 fall | 0.247 | 172.0 | 399.8 | 399.8 | 453.1 | yes |
| up_q_b 0.55 | yes | 0.408 fall | 0.326 fall | 0.488 fall | 0.382 fall | 0.291 | 173.8 | 392.1 | 392.1 | 453.1 | yes |
| up_q_b 0.6 | yes | 0.400 fall | 0.320 fall | 0.475 rise | 0.374 fall | 0.475 | 176.5 | 382.9 | 382.9 | 453.1 | yes |
| up_q_b 0.65 | yes | 0.394 fall | 0.315 fall | 1.186 rise | 0.367 fall | 1.186 | 179.3 | 375.9 | 375.9 | 453.1 | yes |
| up_q_b 0.84 | yes | 0.380 fall | 0.304 fall | no flip, rise | 0.544 rise | no flip, rise | 193.2 | 359.9 | 359.9 | 453.1 | no |
| up_q_b 1.03 | yes | 0.374 fall | 0.298 fall | no flip, rise | 1.493 rise | no flip, rise | 218.0 | 352.1 | 352.1 | 453.1 | no |
| up_q_b L 0.18 | yes | 0.453 fall | 0.370 fall | 0.643 fall | 0.457 fall | 0.187 | 167.4 | 450.8 | 450.8 | 453.1 | yes |
| up_q_b L 0.25 | yes | 0.510 fall | 0.417 fall | 1.095 fall | 0.572 fall | 0.159 | 165.9 | 515.1 | 515.1 | 453.1 | yes |
| up_q L 0.18 | yes | 0.441 fall | 0.348 fall | 0.547 fall | 0.392 fall | 0.214 | 169.8 | 420.1 | 420.1 | 417.1 | yes |
| out_p 0.84 | yes | 0.431 fall | 0.346 fall | 0.530 fall | 0.405 fall | 0.215 | 189.0 | 416.8 | 416.8 | 446.5 | yes |
| out_p 1.03 | yes | 0.436 fall | 0.352 fall | 0.533 fall | 0.411 fall | 0.207 | 165.4 | 424.1 | 424.1 | 434.9 | yes |
| out_p L 0.18 | yes | 0.440 fall | 0.355 fall | 0.535 fall | 0.415 fall | 0.214 | 193.3 | 428.2 | 428.2 | 270.1 | yes |
| out_n 0.42 | yes | 0.440 fall | 0.356 fall | 0.542 fall | 0.420 fall | 0.206 | 166.6 | 440.5 | 440.5 | 453.1 | yes |
| out_n 0.655 | yes | 0.430 fall | 0.343 fall | 0.521 fall | 0.397 fall | 0.213 | 172.6 | 404.6 | 404.6 | 453.1 | yes |
| in_p 0.48, out_n 0.655 | yes | 0.394 fall | 0.318 fall | 0.489 fall | 0.374 fall | 0.214 | 172.6 | 379.0 | 379.0 | 453.1 | yes |
| in_p 0.48, out_n 0.655, up_q_b 0.5 | yes | 0.375 fall | 0.301 fall | 0.459 fall | 0.356 fall | 0.253 | 176.0 | 355.9 | 355.9 | 453.1 | yes |
| in_p 0.48, out_n 0.655, up_q_b 0.55 | yes | 0.367 fall | 0.294 fall | 0.447 fall | 0.348 fall | 0.299 | 177.8 | 348.3 | 348.3 | 453.1 | yes |
| in_p 0.48, out_n 0.655, down_q 1.5 | yes | 0.451 fall | 0.344 fall | 0.363 fall | 0.332 fall | 0.237 | 174.3 | 394.8 | 394.8 | 453.1 | yes |
| in_p 0.48, out_n 0.655, up_q L 0.18 | yes | 0.399 fall | 0.316 fall | 0.503 fall | 0.357 fall | 0.220 | 173.7 | 376.7 | 376.7 | 417.1 | yes |
| in_p 0.48, out_n 0.655, out_p L 0.18 | yes | 0.398 fall | 0.323 fall | 0.492 fall | 0.379 fall | 0.220 | 197.6 | 384.0 | 384.0 | 270.1 | yes |
| drawn | yes | 0.387 fall | 0.311 fall | 0.512 fall | 0.380 fall | 0.238 | 167.8 | 378.8 | 378.8 | 494.4 | yes |
| drawn, down_q_b 5 x 0.655 | yes | 0.383 fall | 0.307 fall | 0.498 fall | 0.373 fall | 0.373 | 171.3 | 372.5 | 372.5 | 447.2 | yes |
| drawn, down_q_b 4 x 0.73 | yes | 0.379 fall | 0.304 fall | 0.484 fall | 0.366 fall | 0.449 | 173.6 | 366.0 | 366.0 | 445.8 | yes |
| drawn, down_q_b 2.0 | yes | 0.367 fall | 0.294 fall | 0.447 fall | 0.348 fall | 0.299 | 177.8 | 348.3 | 348.3 | 453.1 | yes |
| drawn, up_q_b 0.42 | yes | 0.420 fall | 0.340 fall | 0.575 fall | 0.414 fall | 0.199 | 165.2 | 418.4 | 418.4 | 494.4 | yes |
| drawn, up_q_b 0.65 | yes | 0.370 fall | 0.297 fall | 0.476 fall | 0.361 fall | 0.338 | 170.4 | 357.8 | 357.8 | 494.4 | yes |
| drawn, up_q_b 0.84 | yes | 0.353 fall | 0.284 fall | 3.670 rise, over | 0.342 fall | 3.670 | 175.9 | 336.4 | 336.4 | 494.4 | no |
| drawn, up_q L 0.18 | yes | 0.392 fall | 0.309 fall | 0.525 fall | 0.362 fall | 0.250 | 168.6 | 375.8 | 375.8 | 458.4 | yes |
| drawn, out_p 0.84 | yes | 0.384 fall | 0.308 fall | 0.510 fall | 0.376 fall | 0.246 | 188.9 | 374.3 | 374.3 | 487.8 | yes |
| drawn, out_p L 0.18 | yes | 0.391 fall | 0.314 fall | 0.514 fall | 0.383 fall | 0.244 | 192.4 | 382.8 | 382.8 | 311.4 | yes |
| drawn, down_q 1.5 | yes | 0.443 fall | 0.335 fall | 0.371 fall | 0.334 fall | 0.265 | 169.5 | 392.5 | 392.5 | 494.4 | yes |
| drawn, up_q_b 0.6 | yes | 0.377 fall | 0.303 fall | 0.491 fall | 0.369 fall | 0.273 | 169.1 | 367.0 | 367.0 | 494.4 | yes |
| drawn, down_q_b 4 x 0.73, up_q_b 0.6 | yes | 0.370 fall | 0.297 fall | 1.049 rise | 0.357 fall | 1.049 | 175.5 | 355.2 | 355.2 | 445.8 | yes |
| drawn, down_q_b 4 x 0.73, up_q_b 0.65 | yes | 0.363 fall | 0.291 fall | 2.832 rise | 0.349 fall | 2.832 | 177.5 | 346.9 | 346.9 | 445.8 | yes |
| drawn, down_q_b 4 x 0.73, up_q L 0.18, out_p 0.84 | yes | 0.381 fall | 0.299 fall | 0.792 rise | 0.346 fall | 0.792 | 195.6 | 358.7 | 358.7 | 403.1 | yes |

With the template's drain and source areas:

| candidate | within capacity | sf_lo -40 °C (ns) | sf_lo 100 °C (ns) | fs_lo -40 °C (ns) | fs_lo 100 °C (ns) | fs_lo -40 °C, A rise (ns) | ss_100 rise (ps) | ss_100 fall (ps) | ss_100 delay (ps) | ff_100 sleep (pA) | meets all three rows |
|---|---|---|---|---|---|---|---|---|---|---|---|
| first choice | yes | 0.499 fall | 0.402 fall | 0.596 fall | 0.475 fall | 0.239 | 183.9 | 500.0 | 500.0 | 460.4 | yes |
| down_q_b 1.0 | yes | 0.474 fall | 0.381 fall | no flip, rise | 2.291 rise | no flip, rise | 282.2 | 459.9 | 459.9 | 336.6 | no |
| down_q_b 1.5 | yes | 0.487 fall | 0.392 fall | 1.042 rise | 0.456 fall | 1.042 | 201.1 | 480.4 | 480.4 | 398.4 | yes |
| down_q 0.6 | yes | 0.464 fall | 0.407 fall | no flip, fall | 0.999 fall | no flip, fall | 183.1 | 523.6 | 523.6 | 460.4 | no |
| down_q 1.5 | yes | 0.561 fall | 0.429 fall | 0.457 fall | 0.422 fall | 0.263 | 185.6 | 516.5 | 516.5 | 460.4 | yes |
| down_q 2.0 | yes | 0.633 fall | 0.467 fall | 0.460 fall | 0.430 fall | 0.287 | 187.8 | 546.8 | 546.8 | 460.4 | yes |
| down_q svt 1.0 | yes | 0.659 fall | 0.518 fall | no flip, fall | 1.040 fall | no flip, fall | 184.1 | 583.4 | 583.4 | 460.4 | no |
| down_q svt 2.0 | yes | 0.762 fall | 0.556 fall | 0.677 fall | 0.555 fall | 0.273 | 187.3 | 603.6 | 603.6 | 460.4 | no |
| in_p svt 0.42/0.15 | yes | 5.895 fall, over | 0.520 fall | 0.702 fall | 0.431 fall | 0.231 | 183.9 | 504.5 | 504.5 | 460.4 | no |
| in_p svt 0.48/0.15 | yes | 3.731 fall, over | 0.452 fall | 0.679 fall | 0.414 fall | 0.232 | 183.8 | 473.3 | 473.3 | 460.4 | no |
| in_p lvt 0.48/0.35 | yes | 0.459 fall | 0.375 fall | 0.561 fall | 0.449 fall | 0.241 | 184.0 | 470.7 | 470.7 | 460.4 | yes |
| in_p lvt 2 x 0.48/0.35 | Xin_p in 2 fingers, not shown to fit the island | 0.332 fall | 0.296 fall | 0.466 fall | 0.378 fall | 0.257 | 184.8 | 401.0 | 401.0 | 460.4 | yes |
| in_n 0.59 | yes | 0.520 fall | 0.417 fall | 0.613 fall | 0.489 fall | 0.234 | 184.6 | 516.3 | 516.3 | 463.6 | yes |
| up_q_b 0.5 | yes | 0.477 fall | 0.383 fall | 0.564 fall | 0.453 fall | 0.288 | 188.3 | 471.4 | 471.4 | 460.4 | yes |
| up_q_b 0.55 | yes | 0.468 fall | 0.375 fall | 0.551 fall | 0.443 fall | 0.342 | 190.7 | 461.8 | 461.8 | 460.4 | yes |
| up_q_b 0.6 | yes | 0.458 fall | 0.367 fall | 0.535 fall | 0.433 fall | 0.520 | 194.1 | 450.3 | 450.3 | 460.4 | yes |
| up_q_b 0.65 | yes | 0.451 fall | 0.361 fall | 1.130 rise | 0.425 fall | 1.130 | 197.8 | 441.5 | 441.5 | 460.4 | yes |
| up_q_b 0.84 | yes | 0.436 fall | 0.348 fall | no flip, rise | 0.628 rise | no flip, rise | 215.8 | 420.9 | 420.9 | 460.4 | no |
| up_q_b 1.03 | yes | 0.428 fall | 0.341 fall | no flip, rise | 1.697 rise | no flip, rise | 246.3 | 410.3 | 410.3 | 460.4 | no |
| up_q_b L 0.18 | yes | 0.519 fall | 0.424 fall | 0.704 fall | 0.527 fall | 0.212 | 182.1 | 533.1 | 533.1 | 460.4 | yes |
| up_q_b L 0.25 | yes | 0.582 fall | 0.476 fall | 1.085 fall | 0.651 fall | 0.180 | 179.9 | 609.5 | 609.5 | 460.4 | no |
| up_q L 0.18 | yes | 0.505 fall | 0.400 fall | 0.610 fall | 0.454 fall | 0.247 | 185.1 | 496.7 | 496.7 | 424.4 | yes |
| out_p 0.84 | yes | 0.494 fall | 0.398 fall | 0.593 fall | 0.470 fall | 0.246 | 204.7 | 493.4 | 493.4 | 453.6 | yes |
| out_p 1.03 | yes | 0.499 fall | 0.403 fall | 0.597 fall | 0.476 fall | 0.238 | 180.5 | 501.2 | 501.2 | 442.3 | yes |
| out_p L 0.18 | yes | 0.503 fall | 0.407 fall | 0.600 fall | 0.480 fall | 0.246 | 209.8 | 505.3 | 505.3 | 277.4 | yes |
| out_n 0.42 | yes | 0.503 fall | 0.408 fall | 0.606 fall | 0.486 fall | 0.236 | 181.5 | 519.0 | 519.0 | 460.4 | yes |
| out_n 0.655 | yes | 0.492 fall | 0.394 fall | 0.585 fall | 0.461 fall | 0.245 | 188.4 | 479.6 | 479.6 | 460.4 | yes |
| in_p 0.48, out_n 0.655 | yes | 0.453 fall | 0.366 fall | 0.549 fall | 0.435 fall | 0.246 | 188.5 | 450.3 | 450.3 | 460.4 | yes |
| in_p 0.48, out_n 0.655, up_q_b 0.5 | yes | 0.431 fall | 0.347 fall | 0.519 fall | 0.414 fall | 0.296 | 192.9 | 422.0 | 422.0 | 460.4 | yes |
| in_p 0.48, out_n 0.655, up_q_b 0.55 | yes | 0.423 fall | 0.339 fall | 0.506 fall | 0.404 fall | 0.351 | 195.3 | 412.6 | 412.6 | 460.4 | yes |
| in_p 0.48, out_n 0.655, down_q 1.5 | yes | 0.506 fall | 0.387 fall | 0.412 fall | 0.381 fall | 0.270 | 190.2 | 461.9 | 461.9 | 460.4 | yes |
| in_p 0.48, out_n 0.655, up_q L 0.18 | yes | 0.458 fall | 0.364 fall | 0.563 fall | 0.415 fall | 0.254 | 189.7 | 447.5 | 447.5 | 424.4 | yes |
| in_p 0.48, out_n 0.655, out_p L 0.18 | yes | 0.457 fall | 0.371 fall | 0.553 fall | 0.439 fall | 0.253 | 214.8 | 455.3 | 455.3 | 277.4 | yes |
| drawn | yes | 0.451 fall | 0.363 fall | 0.577 fall | 0.449 fall | 0.287 | 184.9 | 460.5 | 460.5 | 505.7 | yes |
| drawn, down_q_b 5 x 0.655 | yes | 0.445 fall | 0.358 fall | 0.561 fall | 0.440 fall | 0.452 | 189.4 | 450.8 | 450.8 | 458.0 | yes |
| drawn, down_q_b 4 x 0.73 | yes | 0.439 fall | 0.353 fall | 0.546 fall | 0.430 fall | 0.522 | 192.0 | 440.4 | 440.4 | 455.6 | yes |
| drawn, down_q_b 2.0 | yes | 0.423 fall | 0.339 fall | 0.506 fall | 0.404 fall | 0.351 | 195.3 | 412.6 | 412.6 | 460.4 | yes |
| drawn, up_q_b 0.42 | yes | 0.489 fall | 0.398 fall | 0.638 fall | 0.489 fall | 0.236 | 181.3 | 512.3 | 512.3 | 505.7 | yes |
| drawn, up_q_b 0.65 | yes | 0.430 fall | 0.347 fall | 0.539 fall | 0.427 fall | 0.409 | 188.4 | 432.6 | 432.6 | 505.7 | yes |
| drawn, up_q_b 0.84 | yes | 0.410 fall | 0.330 fall | 3.478 rise, over | 0.403 fall | 3.478 | 195.8 | 403.6 | 403.6 | 505.7 | no |
| drawn, up_q L 0.18 | yes | 0.456 fall | 0.360 fall | 0.589 fall | 0.428 fall | 0.304 | 185.9 | 457.0 | 457.0 | 469.7 | yes |
| drawn, out_p 0.84 | yes | 0.447 fall | 0.360 fall | 0.574 fall | 0.445 fall | 0.294 | 206.7 | 455.7 | 455.7 | 498.9 | yes |
| drawn, out_p L 0.18 | yes | 0.454 fall | 0.367 fall | 0.579 fall | 0.453 fall | 0.295 | 210.9 | 464.5 | 464.5 | 322.7 | yes |
| drawn, down_q 1.5 | yes | 0.502 fall | 0.383 fall | 0.427 fall | 0.391 fall | 0.314 | 186.6 | 470.5 | 470.5 | 505.7 | yes |
| drawn, up_q_b 0.6 | yes | 0.439 fall | 0.354 fall | 0.555 fall | 0.437 fall | 0.332 | 186.6 | 444.8 | 444.8 | 505.7 | yes |
| drawn, down_q_b 4 x 0.73, up_q_b 0.6 | yes | 0.428 fall | 0.345 fall | 1.053 rise | 0.419 fall | 1.053 | 194.5 | 426.5 | 426.5 | 455.6 | yes |
| drawn, down_q_b 4 x 0.73, up_q_b 0.65 | yes | 0.420 fall | 0.338 fall | 2.660 rise | 0.410 fall | 2.660 | 197.2 | 415.7 | 415.7 | 455.6 | yes |
| drawn, down_q_b 4 x 0.73, up_q L 0.18, out_p 0.84 | yes | 0.441 fall | 0.347 fall | 0.807 rise | 0.407 fall | 0.807 | 214.7 | 432.4 | 432.4 | 412.8 | yes |

## Choice

The figures in this section come from the two candidate tables and the mismatch table.

The delay row is the one with least room. The A-fall edge sets it, and the stages on that edge set the levers.

- Xin_p lvt at 0.48/0.35 um, the widest finger that the island takes, is 25.5 ps faster than at 0.42 um and flips faster at every skew corner. An svt Xin_p at L = 0.15 um loses the flip at sf_lo and −40 °C (5.089 ns at 0.42 um, 3.212 ns at 0.48 um), where the VDDL PMOS is weakest, so lvt is needed on it.
- Xout_n at 0.655 um, the limit near the cell's side, is 18.3 ps faster than at 0.50 um.
- Together the two give 379.0 ps against the first choice's 422.9 ps (450.3 against 500.0 ps with drain and source areas). The A-rise edge at fs_lo and −40 °C stays at 0.214 ns against 0.208 ns, every flip is faster and the sleep current is unchanged at 453.1 pA. Both changes are in the drawn sizes.
- A wider Xup_q_b raises q_b sooner but weakens Xdown_q_b in its fight. On the first choice's single finger of 2.0 um, the A-rise edge at fs_lo and −40 °C takes 0.291 ns at 0.55 um, 0.475 ns at 0.6 um, 1.186 ns at 0.65 um and does not flip at 0.84 um.
- A wider Xdown_q pulls q down sooner but loads a_b, so at ss_100 it is slower (443.9 ps at 1.5 um). An svt Xdown_q is slower still, and at 1.0 um it does not flip at fs_lo and −40 °C.
- A longer Xup_q_b slows the A-fall edge (450.8 ps at L = 0.18 um). Xup_q at L = 0.18 um cuts the sleep current of the drawn sizes from 494.4 to 458.4 pA but slows their A-rise edge at fs_lo and −40 °C from 0.238 to 0.250 ns, and the sleep row does not need the cut.
- Xout_p at L = 0.18 um cuts the sleep current from 453.1 to 270.1 pA for 5.3 ps. The sleep row has ten times its figure to spare, so the length is not taken.
- Xin_p as two fingers of 0.48 um would give 336.2 ps, but the sweep has not shown that they fit the island with its n-tap, so the row is marked and not taken.

On the bare schematic the drawn sizes meet every row, with 0.512 ns at fs_lo and −40 °C (0.635 ns in the worst of ten mismatch samples) against 3 ns, 378.8 ps at ss_100 against 600 ps and 494.4 pA at ff_100 against 5000 pA, and they are kept. Their five fingers of Xdown_q_b cost delay against one finger of 2.0 um. With the same Xin_p, Xup_q_b and Xout_n, one finger gives 348.3 ps against 378.8 ps (412.6 against 460.5 ps with drain and source areas) and 453.1 against 494.4 pA, because 3.65 um of off NMOS loads q_b. The fingers are there because one finger of 2.0 um does not fit beside the island in the drawn layout. Narrow fingers are also weaker at a gate drive of 1.00 V. Five fingers of 0.6 um (3.0 um in all) take 1.803 ns on the A-rise edge at fs_lo and −40 °C, where one finger of 2.0 um takes 0.299 ns.

The cell's page reports 580.0 ps at ss_100 on the extracted netlist, so the delay row has little room left after wiring. The changes to the drawn sizes in the next table buy delay, and each moves the A-rise fight towards its limit.

| change to the drawn sizes | delay, bare (ps) | delay, with areas (ps) | A rise at fs_lo, −40 °C (ns) | worst of 10 samples at fs_lo, −40 °C (ns) | sleep (pA) |
|---|---|---|---|---|---|
| none | 378.8 | 460.5 | 0.238 | 0.635 | 494.4 |
| Xup_q_b 0.6 um | 367.0 | 444.8 | 0.273 | 0.599 | 494.4 |
| Xup_q_b 0.65 um | 357.8 | 432.6 | 0.338 | 0.581 | 494.4 |
| Xdown_q_b as 4 fingers of 0.73 um | 366.0 | 440.4 | 0.449 | 0.735 | 445.8 |
| 4 fingers and Xup_q_b 0.6 um | 355.2 | 426.5 | 1.049 | 1.729 | 445.8 |

Xup_q_b at 0.6 um is the smallest of these steps. Xup_q_b at 0.84 um no longer meets the flip row (3.670 ns), and four fingers with Xup_q_b at 0.6 um already reach 1.7 ns in one sample, so neither is taken.

## Pull-down width and the fault copy

The fault lsup_1_pulldown_narrow narrows a pull-down so that the flip row fails at fs_lo while sf_lo still flips. The tables give the flip time at both skew corners and both temperatures as one pull-down is narrowed and the rest of the cell is kept.

Xdown_q_b of the first choice, one finger:

| Xdown_q_b W (um) | sf_lo -40 °C (ns) | sf_lo 100 °C (ns) | fs_lo -40 °C (ns) | fs_lo 100 °C (ns) |
|---|---|---|---|---|
| 0.42 | no flip, rise | no flip, rise | no flip, rise | no flip, rise |
| 0.5 | no flip, rise | 5.643 rise, over | no flip, rise | no flip, rise |
| 0.6 | no flip, rise | 1.849 rise | no flip, rise | no flip, rise |
| 0.7 | 5.389 rise, over | 0.638 rise | no flip, rise | no flip, rise |
| 0.8 | 0.736 rise | 0.364 rise | no flip, rise | 7.843 rise, over |
| 0.84 | 0.492 rise | 0.332 fall | no flip, rise | 5.726 rise, over |
| 0.9 | 0.414 fall | 0.333 fall | no flip, rise | 3.686 rise, over |
| 1 | 0.416 fall | 0.335 fall | no flip, rise | 1.925 rise |
| 1.1 | 0.418 fall | 0.336 fall | no flip, rise | 0.923 rise |
| 1.2 | 0.420 fall | 0.338 fall | no flip, rise | 0.545 rise |
| 1.5 | 0.426 fall | 0.343 fall | 1.095 rise | 0.396 fall |
| 2 | 0.435 fall | 0.351 fall | 0.533 fall | 0.410 fall |

Xdown_q of the first choice:

| Xdown_q W (um) | sf_lo -40 °C (ns) | sf_lo 100 °C (ns) | fs_lo -40 °C (ns) | fs_lo 100 °C (ns) |
|---|---|---|---|---|
| 0.42 | 0.425 fall | 0.418 fall | no flip, fall | 4.812 fall, over |
| 0.5 | 0.398 fall | 0.368 fall | no flip, fall | 1.840 fall |
| 0.6 | 0.393 fall | 0.347 fall | no flip, fall | 0.861 fall |
| 0.8 | 0.409 fall | 0.342 fall | 1.186 fall | 0.480 fall |
| 1 | 0.435 fall | 0.351 fall | 0.533 fall | 0.410 fall |

Xdown_q_b of the drawn sizes, five fingers each narrowed to the width given:

| Xdown_q_b W of each of 5 fingers (um) | sf_lo -40 °C (ns) | sf_lo 100 °C (ns) | fs_lo -40 °C (ns) | fs_lo 100 °C (ns) |
|---|---|---|---|---|
| 0.42 | 0.368 fall | 0.295 fall | no flip, rise | 0.876 rise |
| 0.45 | 0.370 fall | 0.296 fall | no flip, rise | 0.547 rise |
| 0.5 | 0.374 fall | 0.299 fall | no flip, rise | 0.358 fall |
| 0.55 | 0.377 fall | 0.302 fall | no flip, rise | 0.363 fall |
| 0.56 | 0.377 fall | 0.303 fall | no flip, rise | 0.364 fall |
| 0.57 | 0.378 fall | 0.303 fall | 7.079 rise, over | 0.365 fall |
| 0.58 | 0.379 fall | 0.304 fall | 4.400 rise, over | 0.366 fall |
| 0.59 | 0.379 fall | 0.304 fall | 2.784 rise | 0.367 fall |
| 0.6 | 0.380 fall | 0.305 fall | 1.803 rise | 0.368 fall |
| 0.65 | 0.383 fall | 0.307 fall | 0.497 fall | 0.372 fall |
| 0.73 | 0.387 fall | 0.311 fall | 0.512 fall | 0.380 fall |

Xdown_q of the drawn sizes:

| Xdown_q W (um) | sf_lo -40 °C (ns) | sf_lo 100 °C (ns) | fs_lo -40 °C (ns) | fs_lo 100 °C (ns) |
|---|---|---|---|---|
| 0.42 | 0.395 fall | 0.378 fall | no flip, fall | 3.748 fall, over |
| 0.5 | 0.365 fall | 0.333 fall | no flip, fall | 1.572 fall |
| 0.6 | 0.357 fall | 0.313 fall | no flip, fall | 0.800 fall |
| 0.8 | 0.367 fall | 0.305 fall | 1.104 fall | 0.453 fall |
| 1 | 0.387 fall | 0.311 fall | 0.512 fall | 0.380 fall |

Narrowing either pull-down gives the behaviour of design review R4, failing at fs_lo first. A narrow Xdown_q_b loses the A-rise fight against the svt Xup_q_b. On the first choice it fails at fs_lo and −40 °C from 1.2 um down while sf_lo flips at both temperatures down to 0.8 um, and below 0.8 um sf_lo fails too. On the drawn sizes the five fingers fail at fs_lo and −40 °C from 0.58 um down (4.400 ns at 0.58 um, 2.784 ns at 0.59 um), and sf_lo still flips at 0.42 um, the kit's narrowest. A narrow Xdown_q loses the A-fall fight against the hvt Xup_q. It fails at fs_lo and −40 °C from 0.6 um down on both sizings, and sf_lo flips at every width down to 0.42 um.

Ten mismatch samples at each skew corner, at −40 °C, the mismatch row's temperature:

| candidate | sf_lo -40 °C, least to worst (ns) | sf_lo misses | fs_lo -40 °C, least to worst (ns) | fs_lo misses |
|---|---|---|---|---|
| first choice | 0.402 to 0.506 | 0 of 10 | 0.487 to 0.687 | 0 of 10 |
| drawn | 0.360 to 0.436 | 0 of 10 | 0.476 to 0.635 | 0 of 10 |
| drawn, up_q_b 0.6 | 0.351 to 0.426 | 0 of 10 | 0.458 to 0.599 | 0 of 10 |
| drawn, up_q_b 0.65 | 0.344 to 0.418 | 0 of 10 | 0.473 to 0.581 | 0 of 10 |
| drawn, down_q_b 4 x 0.73 | 0.358 to 0.422 | 0 of 10 | 0.458 to 0.735 | 0 of 10 |
| drawn, down_q_b 4 x 0.73, up_q_b 0.6 | 0.348 to 0.413 | 0 of 10 | 0.457 to 1.729 | 0 of 10 |
| drawn, down_q_b 5 x 0.5 (fault) | 0.347 to 0.421 | 0 of 10 | 0.538 to 6.094 | 8 of 10 |
| drawn, down_q_b 5 x 0.45 (fault) | 0.344 to 0.418 | 0 of 10 | 2.477 to 6.614 | 9 of 10 |
| drawn, down_q_b 5 x 0.42 (fault) | 0.342 to 0.416 | 0 of 10 | 8.588 to 8.588 | 10 of 10 |

The fault copy, `tests/faults/lsup_1_pulldown_narrow.patch`, narrows the five fingers of Xdown_q_b to 0.42 um. It does not flip at fs_lo and −40 °C, none of the ten samples there meets the row, and at sf_lo every sample flips within 0.416 ns. At 0.5 um the nominal copy still fails, but two of ten samples at fs_lo flip, one of them in 0.538 ns, so the copy at 0.42 um is the one taken. Its flip times on the bare schematic:

| corner | VPWR (V) | VDDL (V) | -40 °C (ns) | 100 °C (ns) |
|---|---|---|---|---|
| tt_27 | 1.80 | 1.20 | 0.219 fall | 0.219 fall |
| ss_100 | 1.60 | 1.08 | 0.398 fall | 0.351 fall |
| ff_100 | 1.95 | 1.32 | 0.145 fall | 0.152 fall |
| sf_lo | 1.95 | 1.00 | 0.368 fall | 0.295 fall |
| fs_lo | 1.95 | 1.00 | no flip, rise | 0.876 rise |

The same copy at 0.5 um:

| corner | VPWR (V) | VDDL (V) | -40 °C (ns) | 100 °C (ns) |
|---|---|---|---|---|
| tt_27 | 1.80 | 1.20 | 0.224 fall | 0.224 fall |
| ss_100 | 1.60 | 1.08 | 0.408 fall | 0.359 fall |
| ff_100 | 1.95 | 1.32 | 0.148 fall | 0.155 fall |
| sf_lo | 1.95 | 1.00 | 0.374 fall | 0.299 fall |
| fs_lo | 1.95 | 1.00 | no flip, rise | 0.358 fall |

For the first choice the fault width would be 1.0 um, in the middle of the window from 0.8 to 1.2 um.

| corner | VPWR (V) | VDDL (V) | -40 °C (ns) | 100 °C (ns) |
|---|---|---|---|---|
| tt_27 | 1.80 | 1.20 | 0.239 fall | 0.244 fall |
| ss_100 | 1.60 | 1.08 | 0.430 fall | 0.396 fall |
| ff_100 | 1.95 | 1.32 | 0.159 fall | 0.169 fall |
| sf_lo | 1.95 | 1.00 | 0.416 fall | 0.335 fall |
| fs_lo | 1.95 | 1.00 | no flip, rise | 1.925 rise |

## On the extracted netlist

The bare schematic misses the drain and source areas and the wiring, and these moved the layout away from the first choice. The runs below are `signoff run signoff/tumo.toml --only spec` on the netlist that `signoff extract` writes, for the layouts named.

| layout | Xdown_q_b | fs_lo −40 °C, A rise / A fall (ns) | worst of 10 samples at fs_lo (ns) | delay at ss_100 (ps) |
|---|---|---|---|---|
| first drawing, the first choice's other sizes | 3 fingers of 0.655 um | 7.603 / 0.770 | no flip in 7 of 20 runs | 648.9 |
| second drawing, Xin_p 0.48, Xup_q_b 0.55, Xout_n 0.655 | 5 fingers of 0.655 um | 0.532 / 0.712 | 6.040 | 568.3 |
| drawn | 5 fingers of 0.73 um | 0.341 / 0.730 | 0.891 | 580.0 |

Three narrow fingers lost the fight at fs_lo although their 1.965 um in all came close to the first choice's single finger of 2.0 um, and five fingers of 0.655 um lost it in one mismatch sample. The drawn fingers are as tall as the upper row allows, with its nsdm lowered under them. They add drain area to q_b, and the A-fall edge at ss_100 reads 580.0 ps against 600 ps. The cell's page gives the drawn cell's figures at every corner.

The fault copy at 0.42 um, patched into a copy of the project and run there with `signoff run signoff/tumo.toml --only drc,lvs,spec`, passes drc and lvs and fails lsup_1_flip at fs_lo and −40 °C only. In that run every other corner flipped, sf_lo in 0.182 / 0.586 ns at −40 °C and fs_lo in 1.284 / 0.523 ns at 100 °C, all ten mismatch samples at fs_lo gave no flip and all ten at sf_lo flipped.

## Channel length

Each device of the drawn sizes was simulated alone with its gate and drain at the levels they reach in the cell, |Vgs| and |Vds| at VDDL for Xin_p and Xin_n, Vgs at VDDL and Vds at VPWR for the two pull-downs, and both at VPWR for the rest. The table gives its drain current in uA at each length, at ss_100 and ff_100 and at both skew corners at −40 °C. Xdown_q_b is one finger of 0.73 um, and the kit has no pfet_01v8_lvt model below L = 0.35 um. The last column says whether the current falls from the length that the cell uses to the next length up.

| device | model | W (um) | corner | Vgs, Vds (V) | L 0.15 | L 0.18 | L 0.25 | L 0.35 | L 0.4 | L 0.45 | used L | falls from the used L to the next |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Xin_p | pfet_01v8_lvt | 0.48 | ss_100 100 °C | 1.08, 1.08 | no model | no model | no model | 17.3 | 14.5 | 12.4 | 0.35 | yes |
| Xin_n | nfet_01v8 | 0.42 | ss_100 100 °C | 1.08, 1.08 | 25.6 | 23.7 | 27.3 | 20.1 | 17.4 | 15.2 | 0.15 | yes |
| Xdown_q_b | nfet_01v8 | 0.73 | ss_100 100 °C | 1.08, 1.60 | 61.6 | 56.6 | 45.6 | 36.0 | 31.7 | 28.2 | 0.15 | yes |
| Xdown_q | nfet_01v8_lvt | 1 | ss_100 100 °C | 1.08, 1.60 | 127.3 | 112.4 | 88.8 | 71.8 | 65.1 | 59.6 | 0.15 | yes |
| Xup_q_b | pfet_01v8 | 0.55 | ss_100 100 °C | 1.60, 1.60 | 64.6 | 51.0 | 35.4 | 27.0 | 23.7 | 21.1 | 0.15 | yes |
| Xup_q | pfet_01v8_hvt | 0.42 | ss_100 100 °C | 1.60, 1.60 | 30.6 | 26.8 | 21.1 | 19.8 | 80.0 | 71.9 | 0.15 | yes |
| Xout_p | pfet_01v8_hvt | 1 | ss_100 100 °C | 1.60, 1.60 | 84.9 | 70.5 | 45.8 | 32.2 | 28.6 | 26.1 | 0.15 | yes |
| Xout_n | nfet_01v8 | 0.655 | ss_100 100 °C | 1.60, 1.60 | 174.5 | 164.4 | 137.4 | 107.1 | 95.5 | 85.8 | 0.15 | yes |
| Xin_p | pfet_01v8_lvt | 0.48 | ff_100 100 °C | 1.32, 1.32 | no model | no model | no model | 50.2 | 43.4 | 38.0 | 0.35 | yes |
| Xin_n | nfet_01v8 | 0.42 | ff_100 100 °C | 1.32, 1.32 | 108.5 | 86.6 | 83.3 | 60.6 | 52.5 | 46.1 | 0.15 | yes |
| Xdown_q_b | nfet_01v8 | 0.73 | ff_100 100 °C | 1.32, 1.95 | 203.4 | 164.0 | 123.0 | 97.4 | 86.4 | 77.1 | 0.15 | yes |
| Xdown_q | nfet_01v8_lvt | 1 | ff_100 100 °C | 1.32, 1.95 | 350.5 | 279.0 | 219.1 | 171.0 | 153.9 | 139.8 | 0.15 | yes |
| Xup_q_b | pfet_01v8 | 0.55 | ff_100 100 °C | 1.95, 1.95 | 160.2 | 125.3 | 79.8 | 60.9 | 54.0 | 48.4 | 0.15 | yes |
| Xup_q | pfet_01v8_hvt | 0.42 | ff_100 100 °C | 1.95, 1.95 | 87.0 | 82.2 | 62.7 | 44.4 | 38.6 | 34.2 | 0.15 | yes |
| Xout_p | pfet_01v8_hvt | 1 | ff_100 100 °C | 1.95, 1.95 | 164.3 | 177.2 | 124.0 | 86.4 | 76.3 | 68.6 | 0.15 | no |
| Xout_n | nfet_01v8 | 0.655 | ff_100 100 °C | 1.95, 1.95 | 378.9 | 329.1 | 270.9 | 217.2 | 195.3 | 176.9 | 0.15 | yes |
| Xin_p | pfet_01v8_lvt | 0.48 | sf_lo -40 °C | 1.00, 1.00 | no model | no model | no model | 9.2 | 6.8 | 5.3 | 0.35 | yes |
| Xin_n | nfet_01v8 | 0.42 | sf_lo -40 °C | 1.00, 1.00 | 44.8 | 37.4 | 38.5 | 27.8 | 23.9 | 20.8 | 0.15 | yes |
| Xdown_q_b | nfet_01v8 | 0.73 | sf_lo -40 °C | 1.00, 1.95 | 91.0 | 73.8 | 53.5 | 43.8 | 38.7 | 34.4 | 0.15 | yes |
| Xdown_q | nfet_01v8_lvt | 1 | sf_lo -40 °C | 1.00, 1.95 | 190.9 | 157.4 | 116.1 | 94.4 | 85.9 | 78.6 | 0.15 | yes |
| Xup_q_b | pfet_01v8 | 0.55 | sf_lo -40 °C | 1.95, 1.95 | 90.5 | 67.7 | 42.0 | 38.2 | 35.5 | 33.1 | 0.15 | yes |
| Xup_q | pfet_01v8_hvt | 0.42 | sf_lo -40 °C | 1.95, 1.95 | 48.4 | 49.5 | 38.5 | 28.9 | 25.5 | 22.9 | 0.15 | no |
| Xout_p | pfet_01v8_hvt | 1 | sf_lo -40 °C | 1.95, 1.95 | 124.6 | 128.6 | 87.8 | 59.3 | 51.9 | 46.5 | 0.15 | no |
| Xout_n | nfet_01v8 | 0.655 | sf_lo -40 °C | 1.95, 1.95 | 423.0 | 391.2 | 332.6 | 279.0 | 256.3 | 236.7 | 0.15 | yes |
| Xin_p | pfet_01v8_lvt | 0.48 | fs_lo -40 °C | 1.00, 1.00 | no model | no model | no model | 22.9 | 19.2 | 16.2 | 0.35 | yes |
| Xin_n | nfet_01v8 | 0.42 | fs_lo -40 °C | 1.00, 1.00 | 8.4 | 9.9 | 16.0 | 13.4 | 11.9 | 10.6 | 0.15 | no |
| Xdown_q_b | nfet_01v8 | 0.73 | fs_lo -40 °C | 1.00, 1.95 | 37.5 | 33.7 | 27.3 | 25.1 | 22.7 | 20.4 | 0.15 | yes |
| Xdown_q | nfet_01v8_lvt | 1 | fs_lo -40 °C | 1.00, 1.95 | 110.6 | 96.0 | 73.4 | 63.9 | 59.1 | 54.8 | 0.15 | yes |
| Xup_q_b | pfet_01v8 | 0.55 | fs_lo -40 °C | 1.95, 1.95 | 137.6 | 104.4 | 64.7 | 54.4 | 49.4 | 45.3 | 0.15 | yes |
| Xup_q | pfet_01v8_hvt | 0.42 | fs_lo -40 °C | 1.95, 1.95 | 86.7 | 86.8 | 63.8 | 44.0 | 38.0 | 33.5 | 0.15 | no |
| Xout_p | pfet_01v8_hvt | 1 | fs_lo -40 °C | 1.95, 1.95 | 185.1 | 186.9 | 121.8 | 81.7 | 71.1 | 63.4 | 0.15 | no |
| Xout_n | nfet_01v8 | 0.655 | fs_lo -40 °C | 1.95, 1.95 | 353.9 | 331.1 | 286.6 | 243.0 | 223.6 | 206.7 | 0.15 | yes |

The check holds at ss_100 for every device. It does not hold at the lengths used in six cases. The hvt PMOS draw a little more at L = 0.18 um than at 0.15 um, Xout_p at ff_100 (177.2 against 164.3 uA) and at both skew corners, and Xup_q at both skew corners. Xin_n at fs_lo and −40 °C draws 8.4 uA at 0.15 um, 9.9 uA at 0.18 um and 16.0 uA at 0.25 um, and at ss_100 it draws more at 0.25 um than at 0.18 um (27.3 against 23.7 uA). Every device that breaks the check is at the kit's shortest length, so no length in the cell was chosen as a lever, and the candidates that lengthen Xout_p and Xup_q to 0.18 um still cut the sleep current. pfet_01v8_hvt at W = 0.42 um shows the architecture's trap at ss_100, 30.6 uA at 0.15 um against 80.0 uA at 0.40 um, so Xup_q must not be lengthened past 0.35 um.

## Figures of the drawn sizes at every corner

The flip row runs at every corner at −40 and 100 °C, and the table gives both edges. The delay and sleep figures are at each corner's own temperature. The delay row is specified at ss_100 and the sleep row at ff_100, and the other corners are shown for reference.

| corner | VPWR (V) | VDDL (V) | temp (°C) | flip -40 °C, rise / fall (ns) | flip 100 °C, rise / fall (ns) | delay, rise / fall (ps) | sleep, VPWR and VPB / VDDL (pA) | sleep (pA) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 1.80 | 1.20 | 27 | 0.126 / 0.236 | 0.111 / 0.235 | 117.6 / 235.7 | 4.6 / 0.0 | 4.7 |
| ss_100 | 1.60 | 1.08 | 100 | 0.212 / 0.436 | 0.168 / 0.379 | 167.8 / 378.8 | 14.9 / 0.1 | 15.0 |
| ff_100 | 1.95 | 1.32 | 100 | 0.100 / 0.156 | 0.099 / 0.163 | 99.2 / 162.9 | 479.5 / 14.9 | 494.4 |
| sf_lo | 1.95 | 1.00 | -40 | 0.141 / 0.387 | 0.122 / 0.311 | 140.5 / 387.4 | 9.5 / 0.0 | 9.6 |
| fs_lo | 1.95 | 1.00 | -40 | 0.238 / 0.512 | 0.163 / 0.380 | 238.4 / 511.6 | 9.5 / 0.0 | 9.5 |

## Tests of the benches' picks

`python3 tests/cases/lsup_1_sizing/picks.py` runs each lsup_1 bench unchanged on a stand-in for tu_lsup_1, with ngspice at one thread, and exits non-zero when a case fails. Its decks and logs go to `/tmp/tumo_lsup_1_picks`, and `--benches DIR` points it at other copies of the benches. It needs no PDK and passes with an empty HOME.

| bench | stand-in | cases | passes when |
|---|---|---|---|
| lsup_1_flip | an XSPICE buffer from A to X with its own rise and fall delay | rise slower (900 against 400 ps), then fall slower | each edge is within 3 ps of the stand-in's delay plus the 6 ps of its bridges, and t_max_ns equals the slower |
| lsup_1_flip | X tied to VGND, and a flip-flop clocked by A that sets X and never clears it | X never rises, X never falls | no t_rise_ns, t_fall_ns or t_max_ns is printed, the measures of the missing edges fail and the bench says that X did not follow A |
| lsup_1_delay | as for lsup_1_flip, with 300 against 150 ps | the same four cases | as for lsup_1_flip, in ps |
| lsup_1_sleep | currents from VPWR, VPB and VDDL to VGND, all unequal, set by the case with A at 0 and a decoy set of 11, 13 and 17 pA with A at VDDL | VPWR larger (700, 40 and 160 pA), VDDL larger (90, 350 and 2500 pA), VDDL sinking 200 pA, VPWR and VPB sinking 500 pA together, VPB sinking 200 pA while VPWR delivers 700 pA | i_vpwr_pa is VPWR plus VPB and i_vddl_pa is VDDL, both signed, and i_max_pa adds each of the two that delivers current |
| lsup_1_sleep | a node with no operating point | no operating point | no figure is printed and ngspice reports the failed operating point |
| lsup_1_high | as for lsup_1_sleep, with the case's currents at A = VDDL and the decoy at A = 0 | the same six cases | as for lsup_1_sleep |

After the cases, the script shows that they can fail. Each copy of a bench below must give a wrong answer in at least one case: the flip and delay benches with their pick reversed (the smaller edge for the larger) and with the guard that holds back a time when an edge is missing removed, and the sleep and awake benches with A at the other level, the larger supply in place of the sum, the sum of the supplies' sinking parts, the signed sum, VDDL, VPWR or VPB left out, and a sinking VDDL or VPWR subtracted. Benches cut off halfway and a bench folder that does not exist must fail every case. A figure that is missing, printed twice or printed as anything other than a number, an error from ngspice other than a failed measure, or a bench that can't be read fails its case. The only exception is the case without an operating point, where ngspice's error is expected.
