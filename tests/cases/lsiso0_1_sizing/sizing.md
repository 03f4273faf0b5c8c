# Sizing of tu_lsiso0_1

## Design

tu_lsiso0_1 gives X = A & !ISO. A swings between VGND and VDDL, while ISO and X swing between VGND and VPWR. The cell is the up-shifter of tu_lsup_1 with the isolation clamp inside its latch. Xin_p and Xin_n form an inverter on VDDL whose output is a_b, and Xiso_p and Xiso_n an inverter on VPWR whose output is iso_b. q_b is pulled low through two NMOS in series, Xcut on top, gated by iso_b, and Xdown_q_b below it, gated by A, which meet at mid. Xdown_q, gated by a_b, pulls q low, and the cross-coupled Xup_q and Xup_q_b raise the other node to VPWR. The output inverter Xout_p and Xout_n drives X from q_b.

With ISO = 0, iso_b is at VPWR, Xcut is on and the cell works as tu_lsup_1. When A rises, Xdown_q_b pulls q_b low through Xcut against Xup_q_b, whose gate q is still low. When A falls, a_b rises through Xin_p and Xdown_q pulls q low against Xup_q, after which Xup_q_b raises q_b and X falls. Both fights are hardest at fs_lo, where the kit's NMOS are slow, its PMOS fast and VDDL at 1.00 V.

When ISO rises, Xclamp_q pulls q low against Xup_q, Xup_q_b raises q_b and X falls, while iso_b falls and turns Xcut off. When ISO falls with A high, iso_b rises through Xiso_p and turns Xcut on, and the series pair must pull q_b low against Xup_q_b, whose gate q is still at 0. This release edge is the A-rise fight with a slower start.

In sleep ISO = 1 and VDDL is at 0 V, so A may rest anywhere from 0 to 1.32 V. Xclamp_q holds q at 0, so q_b is at VPWR and X at 0, and the latch has one operating point. Xcut is off, so no supply path passes through a device gated by A. While A is high, mid is at VGND and Xcut carries VPWR alone.

| device | drain gate source body | model | W (um) | L (um) | with ISO = 1 and VDDL at 0 V |
|---|---|---|---|---|---|
| Xin_p | a_b A VDDL VDDL | pfet_01v8_lvt | 0.48 | 0.35 | off, no supply |
| Xin_n | a_b A VGND VNB | nfet_01v8 | 0.42 | 0.15 | follows A, no voltage across it |
| Xiso_p | iso_b ISO VPWR VPB | pfet_01v8_hvt | 0.42 | 0.15 | off, VPWR across it |
| Xiso_n | iso_b ISO VGND VNB | nfet_01v8 | 0.42 | 0.15 | on |
| Xdown_q | q a_b VGND VNB | nfet_01v8_lvt | 1.3 | 0.15 | off, no voltage across it |
| Xclamp_q | q ISO VGND VNB | nfet_01v8 | 0.42 | 0.15 | on, holds q at 0 |
| Xcut | q_b iso_b mid VNB | nfet_01v8_lvt | 1.565 | 0.25 | off, VPWR across it while A is high |
| Xdown_q_b | mid A VGND VNB | nfet_01v8_lvt | 1.565 | 0.15 | follows A, in series with Xcut |
| Xup_q | q q_b VPWR VPB | pfet_01v8_hvt | 0.42 | 0.18 | off, VPWR across it |
| Xup_q_b | q_b q VPWR VPB | pfet_01v8 | 0.6 | 0.15 | on |
| Xout_p | X q_b VPWR VPB | pfet_01v8_hvt | 0.9 | 0.18 | off, VPWR across it |
| Xout_n | X q_b VGND VNB | nfet_01v8 | 0.655 | 0.15 | on |

These are the drawn sizes, those of `cells/tu_lsiso0_1.spice`, and the sweep's reference row "drawn". Three of the devices that are off in sleep are lvt, which departs from the threshold-flavour method of the architecture. The section "Threshold flavours" below states the departure and what the method's flavours would cost.

Every figure in this record comes from the bare schematic, without drain and source areas and without wiring, unless a table says that it carries the template's drain and source areas. The figures of the extracted netlist are on the cell's page in the reference manual.

## Capacity

The cell is two rows high and 13 sites wide. The lower row beside the VDDL island holds Xcut, Xdown_q_b and Xdown_q as three gates in one diffusion, from q_b through mid and VGND to q, under one lvtn marker. The sweep holds every candidate to the limits below, and its column "within capacity" names each limit that a candidate breaks.

| devices | limit |
|---|---|
| Xcut, Xdown_q_b | equal W of at most 1.565 um, both lvt, L of Xcut at least 0.25 um |
| Xdown_q | lvt, at most 1.3 um, below the contact that brings a_b to its gate |
| Xup_q, Xup_q_b | at most 0.6 um |
| Xout_p, Xiso_p | at most 1.0 um |
| Xout_n | at most 0.655 um, within 0.505 um of the cell side |
| Xin_p | pfet_01v8_lvt, W at most 0.48 um, L at least 0.35 um |
| Xin_n, Xclamp_q, Xiso_n | at most 0.42 um as drawn, 0.73 um if the upper row is redrawn |

A standard-threshold Xcut would need its gate 0.595 um from the lvt gate of Xdown_q_b under lvtn.3b, and the lower row has no room for that. Xdown_q stands beside Xdown_q_b in the same diffusion and is held to lvt in the same way.

## Running the sweep

`sweep.py` builds each deck as the sweep of tu_lsup_1 does (its sizing record, section "Running the sweep"), from the four lsiso0_1 benches unchanged, the corners and limits of `signoff/tumo.limits.toml` and signoff's ngspice settings. It shares that sweep's harness in `tests/cases/sweep_support.py` and its output reader in `tests/cases/bench_output.py`. The devices are written in the order of `cells/tu_lsiso0_1.spice`, so a mismatch sample draws as signoff's sample of the same number, and the sweep prints a note when the schematic no longer holds the row "drawn". It stops on an ngspice error other than a failed measure, on a figure that is missing, printed twice or not a number, on a float sweep that stops short of 1.32 V, and on X above a tenth of VPWR with ISO asserted. A flip or delay bench that says X did not follow is recorded as "no flip" or "missed". The flip cells give t_max_ns and its slower edge, and "over" marks a time above 3 ns.

The tables below come from these commands, run from the project's root with five processes. The first took 10 min 49 s and the second 6 min 15 s. The third repeats the channel-length table of the first with a corrected heading, in about a minute. The tables of the first two were then printed again with `--reuse` after a change to how a zero change is written, and every figure was the same.

```
python3 tests/cases/lsiso0_1_sizing/sweep.py --jobs 5 --out /tmp/lsiso_sizing2/sweep --markdown /tmp/lsiso_sizing2/sweep.md
python3 tests/cases/lsiso0_1_sizing/sweep.py candidates flavours --diffusion --jobs 5 --out /tmp/lsiso_sizing2/sweep_diffusion --markdown /tmp/lsiso_sizing2/sweep_diffusion.md
python3 tests/cases/lsiso0_1_sizing/sweep.py lengths --jobs 5 --out /tmp/lsiso_sizing2/sweep --markdown /tmp/lsiso_sizing2/lengths.md
```

Without names the first command makes every table (candidates, flavours, mismatch, corners and lengths). `--diffusion` gives every device the drain and source areas of the xschem template for one finger (ad = as = 0.29 W, pd = ps = 2 (W + 0.29)). `--reuse` reads the log of an identical deck from an earlier run in the same folder instead of running it again. `--decks-only` writes the decks that the named tables need and stops before ngspice runs.

## Candidates

Each candidate is named by its change from the drawn sizes. "down_q_b and cut" changes both devices of the series pair together, as the capacity asks. "first sizing" is the sizing that this record held before the layout, with a standard-threshold Xcut of 1.2/0.18 um, Xdown_q_b at 1.66 um, Xdown_q at 1.0 um, Xup_q at L = 0.15 um, Xup_q_b at 0.55 um and Xout_p at 1.0/0.18 um. "flavours as the method" names the lvt devices that are off in sleep.

The flip columns are at VDDL = 1.00 V. The column "fs_lo -40 °C, A rise" is the A-rise edge alone at the coldest skew corner, which shows how far the series pair is from losing its fight with Xup_q_b. The column "fs_lo -40 °C, ISO fall" is the ISO-fall edge of the delay bench run at the same corner. No row times that edge there, so it is read from the bench's own measure, and "past the window" marks a time beyond the bench's 4 ns. The delay is read at ss_100 and both currents at ff_100, and "change from drawn" compares the slowest delay edge with that of the drawn sizes. "meets every row" holds each candidate to the row limits and the capacity.

Without drain and source areas:

| candidate | within capacity | flavours as the method | sf_lo -40 °C (ns) | sf_lo 100 °C (ns) | fs_lo -40 °C (ns) | fs_lo 100 °C (ns) | fs_lo -40 °C, A rise (ns) | fs_lo -40 °C, ISO fall (ns) | ss_100 A rise (ps) | ss_100 A fall (ps) | ss_100 ISO rise (ps) | ss_100 ISO fall (ps) | ss_100 delay (ps) | change from drawn (ps) | ff_100 sleep (pA) | ff_100 float (pA) | meets every row |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| drawn | yes | Xin_p, Xdown_q and Xcut lvt | 0.433 fall | 0.335 fall | 0.383 fall | 0.339 fall | 0.286 | 0.459 | 323.5 | 395.7 | 204.0 | 411.7 | 411.7 ISO fall | 0.0 | 121.3 | 166.6 | yes |
| down_q svt 1.3 | Xdown_q not lvt | Xin_p and Xcut lvt | 0.532 fall | 0.401 fall | 1.068 fall | 0.484 fall | 0.285 | 0.454 | 325.2 | 439.1 | 205.0 | 412.4 | 439.1 A fall | +27.4 | 121.3 | 166.6 | no |
| down_q svt 1.6 | Xdown_q not lvt; Xdown_q over 1.3 um | Xin_p and Xcut lvt | 0.565 fall | 0.417 fall | 0.630 fall | 0.446 fall | 0.293 | 0.444 | 324.1 | 449.9 | 206.8 | 412.0 | 449.9 A fall | +38.2 | 121.3 | 166.6 | no |
| down_q svt 2.0 | Xdown_q not lvt; Xdown_q over 1.3 um | Xin_p and Xcut lvt | 0.616 fall | 0.445 fall | 0.548 fall | 0.438 fall | 0.306 | 0.435 | 323.5 | 470.4 | 209.2 | 411.8 | 470.4 A fall | +58.7 | 121.3 | 166.6 | no |
| cut svt | Xcut standard-threshold beside the lvt Xdown_q_b (lvtn.3b) | Xin_p and Xdown_q lvt | 0.437 fall | 0.338 fall | 0.385 fall | 0.340 fall | 0.301 | 0.581 | 345.3 | 396.4 | 206.1 | 446.1 | 446.1 ISO fall | +34.4 | 74.5 | 75.6 | no |
| cut svt L 0.15 | Xcut standard-threshold beside the lvt Xdown_q_b (lvtn.3b); Xcut L under 0.25 um | Xin_p and Xdown_q lvt | 0.423 fall | 0.326 fall | 0.374 fall | 0.330 fall | 0.275 | 0.468 | 285.4 | 379.4 | 197.3 | 374.0 | 379.4 A fall | -32.3 | 138.0 | 212.6 | no |
| down_q svt 2.0, cut svt | Xcut standard-threshold beside the lvt Xdown_q_b (lvtn.3b); Xdown_q not lvt; Xdown_q over 1.3 um | Xin_p lvt | 0.620 fall | 0.448 fall | 0.551 fall | 0.441 fall | 0.320 | 0.527 | 344.1 | 471.0 | 211.7 | 445.4 | 471.0 A fall | +59.3 | 74.5 | 75.6 | no |
| down_q 1.0 | yes | Xin_p, Xdown_q and Xcut lvt | 0.401 fall | 0.320 fall | 0.466 fall | 0.363 fall | 0.277 | 0.473 | 324.9 | 386.9 | 202.6 | 412.6 | 412.6 ISO fall | +0.9 | 121.3 | 166.6 | yes |
| down_q_b and cut 1.2 | yes | Xin_p, Xdown_q and Xcut lvt | 0.420 fall | 0.323 fall | no flip, rise | 0.768 rise | no flip, rise | no flip | 384.4 | 375.6 | 197.0 | 461.2 | 461.2 ISO fall | +49.5 | 104.4 | 139.1 | no |
| down_q_b and cut 1.4 | yes | Xin_p, Xdown_q and Xcut lvt | 0.428 fall | 0.330 fall | 0.456 rise | 0.356 rise | 0.456 | 1.468 | 341.3 | 386.7 | 200.5 | 424.3 | 424.3 ISO fall | +12.6 | 113.6 | 154.0 | yes |
| cut L 0.15 | Xcut L under 0.25 um | Xin_p, Xdown_q and Xcut lvt | 0.421 fall | 0.324 fall | 0.372 fall | 0.328 fall | 0.265 | 0.395 | 275.2 | 377.8 | 195.3 | 353.5 | 377.8 A fall | -33.9 | 220.3 | 4399.8 | no |
| cut L 0.35 | yes | Xin_p, Xdown_q and Xcut lvt | 0.444 fall | 0.343 fall | 0.393 fall | 0.349 fall | 0.309 | 0.512 | 387.1 | 413.6 | 215.4 | 473.1 | 473.1 ISO fall | +61.4 | 126.0 | 182.7 | yes |
| cut L 0.5 | yes | Xin_p, Xdown_q and Xcut lvt | 0.457 fall | 0.353 fall | 0.407 fall | 0.361 fall | 0.350 | 0.612 | 506.4 | 438.1 | 234.3 | 583.1 | 583.1 ISO fall | +171.4 | 121.6 | 168.2 | yes |
| up_q L 0.15 | yes | Xin_p, Xdown_q and Xcut lvt | 0.430 fall | 0.336 fall | 0.380 fall | 0.346 fall | 0.275 | 0.390 | 315.1 | 396.8 | 204.3 | 403.1 | 403.1 ISO fall | -8.6 | 157.3 | 202.6 | yes |
| up_q L 0.25 | yes | Xin_p, Xdown_q and Xcut lvt | 0.428 fall | 0.332 fall | 0.355 fall | 0.326 fall | 0.340 | 0.822 | 341.5 | 394.9 | 204.6 | 430.4 | 430.4 ISO fall | +18.7 | 115.2 | 160.5 | yes |
| up_q_b 0.5 | yes | Xin_p, Xdown_q and Xcut lvt | 0.460 fall | 0.356 fall | 0.401 fall | 0.355 fall | 0.243 | 0.303 | 302.1 | 423.7 | 221.4 | 388.2 | 423.7 A fall | +12.0 | 121.3 | 166.6 | yes |
| up_q_b 0.55 | yes | Xin_p, Xdown_q and Xcut lvt | 0.447 fall | 0.345 fall | 0.393 fall | 0.347 fall | 0.258 | 0.348 | 310.4 | 410.9 | 213.5 | 397.3 | 410.9 A fall | -0.8 | 121.3 | 166.6 | yes |
| up_q_b 0.65 | Xup_q_b over 0.6 um | Xin_p, Xdown_q and Xcut lvt | 0.423 fall | 0.327 fall | 0.375 fall | 0.332 fall | 0.336 | 0.764 | 338.1 | 383.9 | 196.6 | 427.7 | 427.7 ISO fall | +16.0 | 121.3 | 166.6 | no |
| out_p 0.7 | yes | Xin_p, Xdown_q and Xcut lvt | 0.429 fall | 0.330 fall | 0.378 fall | 0.334 fall | 0.306 | 0.476 | 362.5 | 389.5 | 196.9 | 451.2 | 451.2 ISO fall | +39.5 | 122.1 | 167.4 | yes |
| out_p 1.0 | yes | Xin_p, Xdown_q and Xcut lvt | 0.436 fall | 0.337 fall | 0.385 fall | 0.341 fall | 0.280 | 0.454 | 309.5 | 398.8 | 207.4 | 397.5 | 398.8 A fall | -12.9 | 121.1 | 166.4 | yes |
| out_p L 0.15 | yes | Xin_p, Xdown_q and Xcut lvt | 0.430 fall | 0.332 fall | 0.380 fall | 0.336 fall | 0.276 | 0.447 | 291.1 | 392.4 | 200.2 | 379.6 | 392.4 A fall | -19.4 | 319.0 | 364.3 | yes |
| out_p L 0.25 | yes | Xin_p, Xdown_q and Xcut lvt | 0.439 fall | 0.340 fall | 0.388 fall | 0.344 fall | 0.333 | 0.505 | 406.0 | 402.1 | 211.2 | 493.7 | 493.7 ISO fall | +82.0 | 115.0 | 160.2 | yes |
| down_q 1.0, up_q L 0.15, up_q_b 0.55, out_p 1.0 | yes | Xin_p, Xdown_q and Xcut lvt | 0.413 fall | 0.335 fall | 0.477 fall | 0.393 fall | 0.235 | 0.315 | 290.9 | 407.3 | 216.2 | 376.6 | 407.3 A fall | -4.4 | 157.1 | 202.4 | yes |
| first sizing | Xcut standard-threshold beside the lvt Xdown_q_b (lvtn.3b); Xcut and Xdown_q_b unequal; Xcut or Xdown_q_b over 1.565 um; Xcut L under 0.25 um | Xin_p and Xdown_q lvt | 0.398 fall | 0.322 fall | 0.465 fall | 0.378 fall | 0.212 | 0.277 | 271.2 | 382.5 | 203.2 | 350.8 | 382.5 A fall | -29.2 | 106.9 | 107.3 | no |

With the template's drain and source areas:

| candidate | within capacity | flavours as the method | sf_lo -40 °C (ns) | sf_lo 100 °C (ns) | fs_lo -40 °C (ns) | fs_lo 100 °C (ns) | fs_lo -40 °C, A rise (ns) | fs_lo -40 °C, ISO fall (ns) | ss_100 A rise (ps) | ss_100 A fall (ps) | ss_100 ISO rise (ps) | ss_100 ISO fall (ps) | ss_100 delay (ps) | change from drawn (ps) | ff_100 sleep (pA) | ff_100 float (pA) | meets every row |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| drawn | yes | Xin_p, Xdown_q and Xcut lvt | 0.496 fall | 0.385 fall | 0.447 fall | 0.398 fall | 0.335 | 0.449 | 348.5 | 472.4 | 239.3 | 448.5 | 472.4 A fall | 0.0 | 128.8 | 173.2 | yes |
| down_q svt 1.3 | Xdown_q not lvt | Xin_p and Xcut lvt | 0.608 fall | 0.462 fall | 1.231 fall | 0.573 fall | 0.335 | 0.447 | 350.7 | 524.8 | 241.5 | 449.2 | 524.8 A fall | +52.4 | 128.8 | 173.2 | no |
| down_q svt 1.6 | Xdown_q not lvt; Xdown_q over 1.3 um | Xin_p and Xcut lvt | 0.638 fall | 0.475 fall | 0.727 fall | 0.522 fall | 0.344 | 0.445 | 352.1 | 532.9 | 245.7 | 450.2 | 532.9 A fall | +60.4 | 128.8 | 173.2 | no |
| down_q svt 2.0 | Xdown_q not lvt; Xdown_q over 1.3 um | Xin_p and Xcut lvt | 0.687 fall | 0.501 fall | 0.627 fall | 0.507 fall | 0.358 | 0.443 | 354.5 | 551.5 | 251.4 | 451.7 | 551.5 A fall | +79.0 | 128.8 | 173.2 | no |
| cut svt | Xcut standard-threshold beside the lvt Xdown_q_b (lvtn.3b) | Xin_p and Xdown_q lvt | 0.499 fall | 0.388 fall | 0.449 fall | 0.400 fall | 0.353 | 0.526 | 372.4 | 473.1 | 243.4 | 485.4 | 485.4 ISO fall | +13.0 | 81.2 | 82.2 | no |
| cut svt L 0.15 | Xcut standard-threshold beside the lvt Xdown_q_b (lvtn.3b); Xcut L under 0.25 um | Xin_p and Xdown_q lvt | 0.485 fall | 0.377 fall | 0.438 fall | 0.390 fall | 0.324 | 0.445 | 315.0 | 455.9 | 235.6 | 411.5 | 455.9 A fall | -16.5 | 145.9 | 219.2 | no |
| down_q svt 2.0, cut svt | Xcut standard-threshold beside the lvt Xdown_q_b (lvtn.3b); Xdown_q not lvt; Xdown_q over 1.3 um | Xin_p lvt | 0.691 fall | 0.504 fall | 0.630 fall | 0.510 fall | 0.378 | 0.506 | 378.1 | 552.1 | 255.9 | 488.3 | 552.1 A fall | +79.6 | 81.2 | 82.2 | no |
| down_q 1.0 | yes | Xin_p, Xdown_q and Xcut lvt | 0.467 fall | 0.374 fall | 0.549 fall | 0.433 fall | 0.324 | 0.455 | 347.5 | 467.3 | 235.8 | 448.0 | 467.3 A fall | -5.2 | 128.8 | 173.2 | yes |
| down_q_b and cut 1.2 | yes | Xin_p, Xdown_q and Xcut lvt | 0.478 fall | 0.370 fall | no flip, rise | 0.890 rise | no flip, rise | no flip | 412.8 | 444.6 | 230.7 | 498.6 | 498.6 ISO fall | +26.2 | 111.2 | 145.2 | no |
| down_q_b and cut 1.4 | yes | Xin_p, Xdown_q and Xcut lvt | 0.488 fall | 0.378 fall | 0.522 rise | 0.421 rise | 0.522 | 1.053 | 368.2 | 459.9 | 235.3 | 462.1 | 462.1 ISO fall | -10.3 | 120.8 | 160.4 | yes |
| cut L 0.15 | Xcut L under 0.25 um | Xin_p, Xdown_q and Xcut lvt | 0.483 fall | 0.374 fall | 0.436 fall | 0.387 fall | 0.310 | 0.396 | 302.9 | 453.9 | 232.2 | 388.7 | 453.9 A fall | -18.5 | 231.8 | 4406.5 | no |
| cut L 0.35 | yes | Xin_p, Xdown_q and Xcut lvt | 0.506 fall | 0.393 fall | 0.458 fall | 0.408 fall | 0.359 | 0.495 | 407.4 | 490.8 | 248.8 | 510.8 | 510.8 ISO fall | +38.4 | 133.7 | 189.3 | yes |
| cut L 0.5 | yes | Xin_p, Xdown_q and Xcut lvt | 0.520 fall | 0.404 fall | 0.473 fall | 0.422 fall | 0.402 | 0.577 | 519.6 | 515.6 | 265.5 | 621.1 | 621.1 ISO fall | +148.7 | 129.1 | 174.8 | yes |
| up_q L 0.15 | yes | Xin_p, Xdown_q and Xcut lvt | 0.492 fall | 0.386 fall | 0.444 fall | 0.408 fall | 0.320 | 0.401 | 340.1 | 474.0 | 240.4 | 439.9 | 474.0 A fall | +1.5 | 164.9 | 209.2 | yes |
| up_q L 0.25 | yes | Xin_p, Xdown_q and Xcut lvt | 0.489 fall | 0.381 fall | 0.414 fall | 0.383 fall | 0.400 | 0.660 | 366.6 | 470.9 | 238.8 | 466.9 | 470.9 A fall | -1.5 | 122.8 | 167.2 | yes |
| up_q_b 0.5 | yes | Xin_p, Xdown_q and Xcut lvt | 0.526 fall | 0.409 fall | 0.469 fall | 0.418 fall | 0.278 | 0.322 | 326.0 | 507.0 | 259.6 | 423.6 | 507.0 A fall | +34.6 | 128.8 | 173.2 | yes |
| up_q_b 0.55 | yes | Xin_p, Xdown_q and Xcut lvt | 0.511 fall | 0.396 fall | 0.459 fall | 0.408 fall | 0.298 | 0.361 | 334.8 | 491.3 | 250.4 | 433.4 | 491.3 A fall | +18.9 | 128.8 | 173.2 | yes |
| up_q_b 0.65 | Xup_q_b over 0.6 um | Xin_p, Xdown_q and Xcut lvt | 0.484 fall | 0.375 fall | 0.438 fall | 0.390 fall | 0.396 | 0.645 | 363.5 | 457.7 | 230.7 | 464.9 | 464.9 ISO fall | -7.5 | 128.8 | 173.2 | no |
| out_p 0.7 | yes | Xin_p, Xdown_q and Xcut lvt | 0.491 fall | 0.380 fall | 0.443 fall | 0.394 fall | 0.355 | 0.467 | 389.3 | 466.0 | 232.0 | 489.5 | 489.5 ISO fall | +17.1 | 129.5 | 173.8 | yes |
| out_p 1.0 | yes | Xin_p, Xdown_q and Xcut lvt | 0.498 fall | 0.387 fall | 0.449 fall | 0.400 fall | 0.328 | 0.444 | 333.8 | 475.6 | 242.9 | 433.6 | 475.6 A fall | +3.2 | 128.7 | 173.1 | yes |
| out_p L 0.15 | yes | Xin_p, Xdown_q and Xcut lvt | 0.493 fall | 0.382 fall | 0.444 fall | 0.396 fall | 0.322 | 0.435 | 314.0 | 469.1 | 235.5 | 414.1 | 469.1 A fall | -3.3 | 326.5 | 370.9 | yes |
| out_p L 0.25 | yes | Xin_p, Xdown_q and Xcut lvt | 0.501 fall | 0.390 fall | 0.452 fall | 0.403 fall | 0.384 | 0.499 | 435.9 | 478.8 | 246.6 | 535.4 | 535.4 ISO fall | +63.0 | 122.5 | 166.9 | yes |
| down_q 1.0, up_q L 0.15, up_q_b 0.55, out_p 1.0 | yes | Xin_p, Xdown_q and Xcut lvt | 0.481 fall | 0.391 fall | 0.563 fall | 0.469 fall | 0.272 | 0.331 | 312.5 | 492.2 | 251.8 | 411.1 | 492.2 A fall | +19.8 | 164.8 | 209.2 | yes |
| first sizing | Xcut standard-threshold beside the lvt Xdown_q_b (lvtn.3b); Xcut and Xdown_q_b unequal; Xcut or Xdown_q_b over 1.565 um; Xcut L under 0.25 um | Xin_p and Xdown_q lvt | 0.462 fall | 0.376 fall | 0.544 fall | 0.450 fall | 0.243 | 0.290 | 295.2 | 461.2 | 238.3 | 386.7 | 461.2 A fall | -11.2 | 113.0 | 113.5 | no |

## Mismatch

Ten mismatch samples at each skew corner, at −40 °C, the mismatch row's temperature:

| candidate | sf_lo -40 °C, least to worst (ns) | sf_lo misses | fs_lo -40 °C, least to worst (ns) | fs_lo misses |
|---|---|---|---|---|
| drawn | 0.417 to 0.491 | 0 of 10 | 0.375 to 0.475 | 0 of 10 |
| down_q_b and cut 1.4 | 0.411 to 0.485 | 0 of 10 | 0.369 to 3.992 | 1 of 10 (sample 6) |
| down_q 1.0 | 0.390 to 0.451 | 0 of 10 | 0.428 to 0.559 | 0 of 10 |
| down_q svt 2.0, cut svt | 0.580 to 0.727 | 0 of 10 | 0.538 to 0.655 | 0 of 10 |

## Choice

The figures in this section come from the tables above.

The drawn sizes meet every row on the bare schematic and with the template's areas. Their slowest flip is 0.433 ns at sf_lo and −40 °C, and all twenty mismatch samples flip within 0.491 ns. The delay is 411.7 ps on the bare schematic, where the ISO-fall edge is the slowest, and 472.4 ps with the template's areas, where the A-fall edge is. Extraction keeps the order of the second, so the A-fall edge is the one that the choice is judged by. The sleep and float currents are 121.3 pA and 166.6 pA against 500 pA.

Each size is the one that its neighbours show to be needed.

- The series pair is at the capacity's 1.565 um. At 1.2 um the A-rise edge at fs_lo and −40 °C does not flip, nor does the release edge there. At 1.4 um the nominal runs flip and the delay with the template's areas is 10.3 ps faster, but the release edge at fs_lo and −40 °C takes 1.468 ns and one mismatch sample at fs_lo takes 3.992 ns.
- Xcut at L = 0.25 um is the shortest length that the capacity allows. At L = 0.35 um the delay grows by 38.4 ps with the template's areas and the float current by 16.1 pA, and at 0.5 um by 148.7 ps. At 0.15 um, outside the capacity, the float current is 4399.8 pA.
- Xdown_q at 1.3 um wins the A-fall fight at fs_lo and −40 °C in 0.383 ns, where 1.0 um takes 0.466 ns and its worst mismatch sample at fs_lo 0.559 ns against 0.475 ns. The wider device loads a_b, which the single Xin_p finger charges, and costs 8.8 ps on the bare A-fall edge and 5.2 ps with the template's areas.
- Xup_q at L = 0.18 um takes 36.0 pA from the sleep current against L = 0.15 um and changes the delay with the template's areas by 1.5 ps. At 0.25 um the release edge at fs_lo and −40 °C slows from 0.459 ns to 0.822 ns.
- Xup_q_b is at the capacity's 0.6 um. At 0.55 um the delay with the template's areas grows by 18.9 ps and at 0.5 um by 34.6 ps. At 0.65 um, outside the capacity, the release edge at fs_lo and −40 °C takes 0.764 ns.
- Xout_p at 0.9/0.18 um holds the sleep current. At L = 0.15 um it is 319.0 pA for a gain of 3.3 ps with the template's areas, and at 0.25 um the delay grows by 63.0 ps. At 0.7 um the delay grows by 17.1 ps, and at 1.0 um the A-fall edge slows by 3.2 ps.

No candidate within the capacity is clearly better. "down_q 1.0" is 5.2 ps faster with the template's areas and meets every row, for the flip margin at fs_lo given above. The sizes that came before the drawn ones, "down_q 1.0, up_q L 0.15, up_q_b 0.55, out_p 1.0", are 19.8 ps slower with the template's areas and draw 35.8 pA more in sleep. "first sizing" is 11.2 ps faster with the template's areas and draws 107.3 pA floating, but its standard-threshold Xcut does not fit beside the lvt Xdown_q_b.

## Threshold flavours

The threshold-flavour method of the architecture finds the devices that are off in every case of the sleep state, ISO = 1 with VDDL at 0 V and A at any level, and places no lvt on them. In the drawn cell Xin_p, Xdown_q and Xcut are such devices, and all three are lvt. This departs from the method.

| device | off in sleep because | flavour by the method | drawn | reason for the departure |
|---|---|---|---|---|
| Xdown_q | a_b is at 0 or undriven, and q is held at 0 | nfet_01v8 | nfet_01v8_lvt | the delay row needs its low threshold, and it has no voltage across it in sleep |
| Xcut | iso_b is at 0 | nfet_01v8, L may grow | nfet_01v8_lvt at L = 0.25 um | a standard-threshold gate beside the lvt Xdown_q_b needs 0.595 um under lvtn.3b, which the lower row does not have |
| Xin_p | its source VDDL is at 0 V | pfet_01v8_hvt | pfet_01v8_lvt at L = 0.35 um | the flip rows need it at VDDL = 1.00 V, as in tu_lsup_1, and it has no supply in sleep |

The table below gives the cost of the method's flavours, each changed alone and then together. Xdown_q is widened to 2.0 um to win back the A-fall fight, and Xcut keeps L = 0.25 um. Every row but the drawn one is outside the capacity.

Without drain and source areas:

| candidate | Xdown_q | Xcut | slowest flip (ns) | ss_100 delay (ps) | change (ps) | ff_100 float (pA) | change (pA) | meets every row |
|---|---|---|---|---|---|---|---|---|
| drawn | nfet_01v8_lvt 1.3/0.15 | nfet_01v8_lvt 1.565/0.25 | 0.433 fall, sf_lo -40 °C | 411.7 ISO fall | 0.0 | 166.6 | 0.0 | yes |
| down_q svt 1.3 | nfet_01v8 1.3/0.15 | nfet_01v8_lvt 1.565/0.25 | 1.068 fall, fs_lo -40 °C | 439.1 A fall | +27.4 | 166.6 | 0.0 | no |
| down_q svt 1.6 | nfet_01v8 1.6/0.15 | nfet_01v8_lvt 1.565/0.25 | 0.630 fall, fs_lo -40 °C | 449.9 A fall | +38.2 | 166.6 | 0.0 | no |
| down_q svt 2.0 | nfet_01v8 2/0.15 | nfet_01v8_lvt 1.565/0.25 | 0.616 fall, sf_lo -40 °C | 470.4 A fall | +58.7 | 166.6 | 0.0 | no |
| cut svt | nfet_01v8_lvt 1.3/0.15 | nfet_01v8 1.565/0.25 | 0.437 fall, sf_lo -40 °C | 446.1 ISO fall | +34.4 | 75.6 | -91.0 | no |
| cut svt L 0.15 | nfet_01v8_lvt 1.3/0.15 | nfet_01v8 1.565/0.15 | 0.423 fall, sf_lo -40 °C | 379.4 A fall | -32.3 | 212.6 | +46.1 | no |
| down_q svt 2.0, cut svt | nfet_01v8 2/0.15 | nfet_01v8 1.565/0.25 | 0.620 fall, sf_lo -40 °C | 471.0 A fall | +59.3 | 75.6 | -91.0 | no |

With the template's drain and source areas:

| candidate | Xdown_q | Xcut | slowest flip (ns) | ss_100 delay (ps) | change (ps) | ff_100 float (pA) | change (pA) | meets every row |
|---|---|---|---|---|---|---|---|---|
| drawn | nfet_01v8_lvt 1.3/0.15 | nfet_01v8_lvt 1.565/0.25 | 0.496 fall, sf_lo -40 °C | 472.4 A fall | 0.0 | 173.2 | 0.0 | yes |
| down_q svt 1.3 | nfet_01v8 1.3/0.15 | nfet_01v8_lvt 1.565/0.25 | 1.231 fall, fs_lo -40 °C | 524.8 A fall | +52.4 | 173.2 | 0.0 | no |
| down_q svt 1.6 | nfet_01v8 1.6/0.15 | nfet_01v8_lvt 1.565/0.25 | 0.727 fall, fs_lo -40 °C | 532.9 A fall | +60.4 | 173.2 | 0.0 | no |
| down_q svt 2.0 | nfet_01v8 2/0.15 | nfet_01v8_lvt 1.565/0.25 | 0.687 fall, sf_lo -40 °C | 551.5 A fall | +79.0 | 173.2 | 0.0 | no |
| cut svt | nfet_01v8_lvt 1.3/0.15 | nfet_01v8 1.565/0.25 | 0.499 fall, sf_lo -40 °C | 485.4 ISO fall | +13.0 | 82.2 | -91.0 | no |
| cut svt L 0.15 | nfet_01v8_lvt 1.3/0.15 | nfet_01v8 1.565/0.15 | 0.485 fall, sf_lo -40 °C | 455.9 A fall | -16.5 | 219.2 | +46.0 | no |
| down_q svt 2.0, cut svt | nfet_01v8 2/0.15 | nfet_01v8 1.565/0.25 | 0.691 fall, sf_lo -40 °C | 552.1 A fall | +79.6 | 82.2 | -91.0 | no |

A standard-threshold Xdown_q slows the A-fall edge and buys nothing in sleep, where it has no voltage across it. At 1.3 um it costs 52.4 ps with the template's areas, and its A-fall edge at fs_lo and −40 °C takes 1.068 ns on the bare schematic against the drawn 0.383 ns. At 2.0 um it costs 79.0 ps. A standard-threshold Xcut at L = 0.25 um takes 91.0 pA from the float current and costs 13.0 ps with the template's areas on the release edge. Both together, the method's flavours, cost 79.6 ps and save 91.0 pA, and their mismatch samples all flip, within 0.727 ns at sf_lo. The float row has room for the drawn 166.6 pA, and the extracted A-fall edge on the cell's page has less than 79.6 ps to the delay row's limit, so the departure stays.

## Channel length

Each device of the drawn sizes that is longer than the kit's shortest length was simulated alone. The on-current has gate and drain at the levels they reach in the cell, VDDL for Xin_p and VPWR for the rest, at the corners of the flip, delay and leakage rows. The off-current has VPWR across the device and its gate at its source at ff_100, the corner of the leakage rows, with gmin at 1e-18. pfet_01v8_lvt has no model below L = 0.35 um, and pfet_01v8_hvt stops ngspice with a BSIM4 parameter error at L = 0.5 um, so those points are not run. The column "falls" asks whether the current falls at each step from the shortest length to the next one above the used length, and "first rise" gives the first length at which it does not.

| device | model | W (um) | corner | state, gate and drain drive (V) | L 0.15 | L 0.18 | L 0.25 | L 0.35 | L 0.4 | L 0.45 | L 0.5 | used L | falls from the shortest L to the next above the used | first rise |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Xin_p | pfet_01v8_lvt | 0.48 | ss_100 100 °C | on in uA, 1.08 and 1.08 | not run | not run | not run | 17.3 | 14.5 | 12.4 | 10.8 | 0.35 | yes | none |
| Xcut | nfet_01v8_lvt | 1.565 | ss_100 100 °C | on in uA, 1.60 and 1.60 | 546.2 | 491.1 | 399.6 | 324.5 | 296.4 | 272.7 | 251.7 | 0.25 | yes | none |
| Xup_q | pfet_01v8_hvt | 0.42 | ss_100 100 °C | on in uA, 1.60 and 1.60 | 30.6 | 26.8 | 21.1 | 19.8 | 80.0 | 71.9 | not run | 0.18 | yes | L 0.4 |
| Xout_p | pfet_01v8_hvt | 0.9 | ss_100 100 °C | on in uA, 1.60 and 1.60 | 76.3 | 63.1 | 42.4 | 29.3 | 25.7 | 22.9 | not run | 0.18 | yes | none |
| Xin_p | pfet_01v8_lvt | 0.48 | ff_100 100 °C | on in uA, 1.32 and 1.32 | not run | not run | not run | 50.2 | 43.4 | 38.0 | 33.8 | 0.35 | yes | none |
| Xcut | nfet_01v8_lvt | 1.565 | ff_100 100 °C | on in uA, 1.95 and 1.95 | 1042.4 | 852.0 | 708.3 | 572.3 | 523.7 | 483.2 | 450.8 | 0.25 | yes | none |
| Xup_q | pfet_01v8_hvt | 0.42 | ff_100 100 °C | on in uA, 1.95 and 1.95 | 87.0 | 82.2 | 62.7 | 44.4 | 38.6 | 34.2 | not run | 0.18 | yes | none |
| Xout_p | pfet_01v8_hvt | 0.9 | ff_100 100 °C | on in uA, 1.95 and 1.95 | 153.8 | 158.4 | 112.7 | 78.9 | 69.6 | 62.5 | not run | 0.18 | no | L 0.18 |
| Xin_p | pfet_01v8_lvt | 0.48 | sf_lo -40 °C | on in uA, 1.00 and 1.00 | not run | not run | not run | 9.2 | 6.8 | 5.3 | 4.2 | 0.35 | yes | none |
| Xcut | nfet_01v8_lvt | 1.565 | sf_lo -40 °C | on in uA, 1.95 and 1.95 | 1162.6 | 1034.3 | 878.4 | 762.2 | 714.4 | 672.1 | 634.5 | 0.25 | yes | none |
| Xup_q | pfet_01v8_hvt | 0.42 | sf_lo -40 °C | on in uA, 1.95 and 1.95 | 48.4 | 49.5 | 38.5 | 28.9 | 25.5 | 22.9 | not run | 0.18 | no | L 0.18 |
| Xout_p | pfet_01v8_hvt | 0.9 | sf_lo -40 °C | on in uA, 1.95 and 1.95 | 111.8 | 110.4 | 76.2 | 53.5 | 47.1 | 42.2 | not run | 0.18 | yes | none |
| Xin_p | pfet_01v8_lvt | 0.48 | sf_lo 100 °C | on in uA, 1.00 and 1.00 | not run | not run | not run | 13.9 | 11.3 | 9.4 | 8.0 | 0.35 | yes | none |
| Xcut | nfet_01v8_lvt | 1.565 | sf_lo 100 °C | on in uA, 1.95 and 1.95 | 952.4 | 829.6 | 682.7 | 554.9 | 508.4 | 469.6 | 436.5 | 0.25 | yes | none |
| Xup_q | pfet_01v8_hvt | 0.42 | sf_lo 100 °C | on in uA, 1.95 and 1.95 | 56.9 | 52.3 | 42.0 | 31.4 | 27.9 | 25.2 | not run | 0.18 | yes | none |
| Xout_p | pfet_01v8_hvt | 0.9 | sf_lo 100 °C | on in uA, 1.95 and 1.95 | 136.1 | 117.6 | 84.8 | 61.4 | 54.6 | 49.4 | not run | 0.18 | yes | none |
| Xin_p | pfet_01v8_lvt | 0.48 | fs_lo -40 °C | on in uA, 1.00 and 1.00 | not run | not run | not run | 22.9 | 19.2 | 16.2 | 14.0 | 0.35 | yes | none |
| Xcut | nfet_01v8_lvt | 1.565 | fs_lo -40 °C | on in uA, 1.95 and 1.95 | 1028.9 | 919.2 | 783.0 | 684.0 | 642.0 | 604.4 | 570.8 | 0.25 | yes | none |
| Xup_q | pfet_01v8_hvt | 0.42 | fs_lo -40 °C | on in uA, 1.95 and 1.95 | 86.7 | 86.8 | 63.8 | 44.0 | 38.0 | 33.5 | not run | 0.18 | no | L 0.18 |
| Xout_p | pfet_01v8_hvt | 0.9 | fs_lo -40 °C | on in uA, 1.95 and 1.95 | 168.2 | 163.6 | 107.1 | 74.3 | 64.9 | 57.8 | not run | 0.18 | yes | none |
| Xin_p | pfet_01v8_lvt | 0.48 | fs_lo 100 °C | on in uA, 1.00 and 1.00 | not run | not run | not run | 25.2 | 21.8 | 19.0 | 16.8 | 0.35 | yes | none |
| Xcut | nfet_01v8_lvt | 1.565 | fs_lo 100 °C | on in uA, 1.95 and 1.95 | 843.2 | 734.4 | 606.1 | 496.7 | 456.0 | 421.7 | 392.4 | 0.25 | yes | none |
| Xup_q | pfet_01v8_hvt | 0.42 | fs_lo 100 °C | on in uA, 1.95 and 1.95 | 88.4 | 80.4 | 61.6 | 43.5 | 38.1 | 33.9 | not run | 0.18 | yes | none |
| Xout_p | pfet_01v8_hvt | 0.9 | fs_lo 100 °C | on in uA, 1.95 and 1.95 | 181.3 | 161.3 | 110.5 | 78.6 | 69.4 | 62.3 | not run | 0.18 | yes | none |
| Xcut | nfet_01v8_lvt | 1.565 | ff_100 100 °C | off in pA, 0.00 and 1.95 | 4336.2 | 348.3 | 102.5 | 118.6 | 116.4 | 111.0 | 104.1 | 0.25 | no | L 0.35 |
| Xup_q | pfet_01v8_hvt | 0.42 | ff_100 100 °C | off in pA, 0.00 and 1.95 | 46.7 | 10.6 | 4.6 | 2.7 | 2.2 | 1.9 | not run | 0.18 | yes | none |
| Xout_p | pfet_01v8_hvt | 0.9 | ff_100 100 °C | off in pA, 0.00 and 1.95 | 204.5 | 6.8 | 0.5 | 0.4 | 0.5 | 0.6 | not run | 0.18 | yes | L 0.4 |

The check misses in four places.

- Xcut's off-current falls from 4336.2 pA at L = 0.15 um to 102.5 pA at 0.25 um and rises to 118.6 pA at 0.35 um. L = 0.25 um is the least of the lengths run, and the candidate "cut L 0.35" reads 16.1 pA more floating.
- Xup_q's on-current at sf_lo and at fs_lo, both at −40 °C, is a little higher at L = 0.18 um than at 0.15 um (49.5 against 48.4 uA, and 86.8 against 86.7 uA). Its off-current, which the length is there for, falls from 46.7 to 10.6 pA.
- Xout_p's on-current at ff_100 is higher at L = 0.18 um than at 0.15 um (158.4 against 153.8 uA). Its off-current falls from 204.5 to 6.8 pA.

Xcut's on-current falls at every corner. Xup_q shows the architecture's trap at ss_100, 19.8 uA at L = 0.35 um against 80.0 uA at 0.40 um, so it must not be lengthened past 0.35 um.

## The drawn sizes at every corner

The flip row runs at every corner at −40 and 100 °C, and the table gives both edges. The delay and both currents are at each corner's own temperature. The delay row is specified at ss_100 and the sleep and float rows at ff_100, and the other corners are shown for reference.

| corner | VPWR (V) | VDDL (V) | temp (°C) | flip -40 °C, rise / fall (ns) | flip 100 °C, rise / fall (ns) | delay, A rise / A fall / ISO rise / ISO fall (ps) | sleep (pA) | float (pA) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 1.80 | 1.20 | 27 | 0.182 / 0.261 | 0.199 / 0.254 | 191.4 / 257.1 / 140.2 / 244.2 | 5.0 | 5.6 |
| ss_100 | 1.60 | 1.08 | 100 | 0.335 / 0.460 | 0.323 / 0.396 | 323.5 / 395.7 / 204.0 / 411.7 | 8.6 | 20.9 |
| ff_100 | 1.95 | 1.32 | 100 | 0.124 / 0.174 | 0.144 / 0.179 | 143.7 / 178.6 / 111.4 / 183.2 | 121.3 | 166.6 |
| sf_lo | 1.95 | 1.00 | -40 | 0.195 / 0.433 | 0.210 / 0.335 | 194.8 / 433.5 / 124.6 / 253.8 | 11.7 | 11.7 |
| fs_lo | 1.95 | 1.00 | -40 | 0.286 / 0.383 | 0.273 / 0.339 | 286.5 / 383.0 / 128.8 / 458.8 | 11.7 | 11.7 |

## The first topology

The first sizing of this cell cut the A branch on the source side. It had two A fingers on q_b, each above its own cut device to VGND, and two or three standard-threshold fingers for Xdown_q in the upper row, since no lvt NMOS fits there. The lower row beside the island then needs four gates in one diffusion where three fit, and each cut device lifts the source of its A finger. With lvt on Xin_p alone, the A-fall edge set the delay. Its fastest sizing that met every nominal row lost one of ten mismatch samples at fs_lo (3.780 ns). The best that kept every sample read 526.8 ps at ss_100 with the template's areas, where the drawn topology reads 472.4 ps. Those runs were made with the sweep written for that topology, which the project no longer holds. The topology was left for one cut device between q_b and a single A pull-down, with lvt on all three gates of the lower row.

## Tests of the benches' picks

`python3 tests/cases/lsiso0_1_sizing/picks.py` runs each lsiso0_1 bench unchanged on a stand-in for tu_lsiso0_1, with ngspice at one thread, and exits non-zero when a case fails. Its decks and logs go to `/tmp/tumo_lsiso0_1_picks` unless `--out` names another folder, and `--benches DIR` points it at other copies of the benches. It needs no PDK.

| bench | stand-in | cases | passes when |
|---|---|---|---|
| lsiso0_1_flip | XSPICE gates from A and ISO to X with a delay for each arc | rise slower (900 against 400 ps), then fall slower | each edge is within 3 ps of the stand-in's delay plus the 7 ps of its bridges and gate, and t_max_ns equals the slower |
| lsiso0_1_flip | X tied to VGND, and a flip-flop clocked by A that sets X and never clears it | X never rises, X never falls | no time is printed, the measures of the missing edges fail and the bench says that X did not follow A |
| lsiso0_1_delay | as for lsiso0_1_flip | each of the four arcs the slowest in turn, and the A-fall arc at 3.9 ns | each arc within 3 ps of the stand-in, and t_max_ps equals the slowest |
| lsiso0_1_delay | X tied to VGND, the flip-flop, a buffer from A that ignores ISO, and the A-fall arc at 4.1 ns | X never rises, X never falls, X ignores ISO, A fall past the 4 ns window | no time is printed, the measures of the missing edges fail and the bench says that X did not follow |
| lsiso0_1_sleep | a latch of two steep inverters that keeps the state .nodeset gives it, drawing unequal fixed currents from VPWR, VPB and VDDL in each state | q low larger (365 against 250 pA), then q high larger, then q low larger with VDDL sinking 200 pA | each copy's current adds VPWR with VPB and VDDL, each only where it delivers current, and i_max_pa is the larger |
| lsiso0_1_float | the same latch with a current bump in A for each state | larger in the q-low state (peak at 0.9 V), then in the q-high state (peak at 1.2 V), then in the q-low state with VDDL sinking 200 pA | both maxima and the larger one, over 133 points to 1.32 V |
| lsiso0_1_float | the latch with a node that has no operating point once A passes 0.8 V | sweep stops at 0.8 V | no i_max_pa is printed and the bench says that the sweep ended below 1.32 V |
| lsiso0_1_high | currents from VPWR, VPB and VDDL to VGND, all unequal, set by the case with A at VDDL and a decoy set of 11, 13 and 17 pA with A at 0, and none with ISO at VPWR | VPWR larger (700, 40 and 160 pA), VDDL larger (90, 350 and 2500 pA), VDDL sinking 200 pA, VPWR and VPB sinking 500 pA together, VPB sinking 200 pA while VPWR delivers 700 pA | i_vpwr_pa is VPWR plus VPB and i_vddl_pa is VDDL, both signed, and i_max_pa adds each of the two that delivers current |
| lsiso0_1_high | a node with no operating point | no operating point | no figure is printed and ngspice reports the failed operating point |
| lsiso0_1_low | as for lsiso0_1_high, with the case's currents at A = 0 and the decoy at A = VDDL | the same six cases | as for lsiso0_1_high |

After the cases, the script shows that they can fail. Each copy of a bench below must give a wrong answer in at least one case: the flip and delay benches with their pick reversed and with the guard that holds back a time when an edge is missing removed, the delay bench with its 4 ns window removed, the sleep bench with its pick reversed, without its `.nodeset`, with VDDL left out of the sum and with a sinking VDDL subtracted, the float bench with its pick reversed, with a sinking VDDL subtracted, with the least current in place of the largest and without the guard on the end of the sweep, and the awake benches with A at the other level, with ISO asserted, with the larger supply in place of the sum, the sum of the supplies' sinking parts, the signed sum, VDDL, VPWR or VPB left out, and a sinking VDDL or VPWR subtracted. Benches cut off halfway and a bench folder that does not exist must fail every case. A figure that is missing, printed twice or printed as anything other than a number, an error from ngspice other than a failed measure, or a bench that can't be read fails its case. The only exceptions are the short sweep and the cases without an operating point, where ngspice's error is expected.
