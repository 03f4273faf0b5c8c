# Sizing of tu_iso0_1

## Design

tu_iso0_1 is a NAND2 of A and pass (pass = !ISO) followed by an output inverter, so X = A & !ISO. With ISO = 1, pass is 0, the NAND2 output x_b is held at VPWR by Xnand_pass_p, and X is held at 0 by Xout_n. No device gated by A then lies in a path between the supplies, so A may rest anywhere between the rails.

| device | drain gate source body | model | W (um) | L (um) | with ISO = 1 |
|---|---|---|---|---|---|
| Xpass_p | pass ISO VPWR VPB | pfet_01v8_hvt | 0.84 | 0.18 | off, VPWR across it |
| Xpass_n | pass ISO VGND VNB | nfet_01v8 | 0.42 | 0.15 | on |
| Xnand_a_p | x_b A VPWR VPB | pfet_01v8 | 0.42 | 0.15 | on while A = 0, no voltage across it |
| Xnand_pass_p | x_b pass VPWR VPB | pfet_01v8 | 0.42 | 0.15 | on |
| Xnand_pass_n | x_b pass stack VNB | nfet_01v8 | 0.50 | 0.15 | off, VPWR across it while A = 1 |
| Xnand_a_n | stack A VGND VNB | nfet_01v8 | 0.50 | 0.15 | follows A, in series with Xnand_pass_n |
| Xout_p | X x_b VPWR VPB | pfet_01v8_hvt | 1.0 | 0.15 | off, VPWR across it |
| Xout_n | X x_b VGND VNB | nfet_01v8 | 0.50 | 0.15 | on |

The flavours follow the threshold-flavour rule of the architecture. The two PMOS that are off for both values of A are hvt, the two PMOS that can be on are svt, and every NMOS is nfet_01v8. These are the sizes of `cells/tu_iso0_1.spice`, which the layout takes.

## Sweep

`sweep.py` writes one delay deck at ss_100 and one leakage deck at ff_100 for each candidate, and runs them with ngspice 45 at one thread each. Both decks repeat the stimulus and measurements of the benches in `benches/`, with the kit's combined library selected by `.lib`. The leakage deck sweeps A from 0 to VPWR in 10 mV steps with gmin 1e-18 and reads the sleep currents at the ends of the sweep and the float current as its largest value. Every current is that of VPWR plus VPB.

The schematic carries no drain and source areas, so its diffusion capacitance is missing until extraction. The sweep was therefore run twice, once as the schematic is written and once with the areas of the xschem template for one finger (ad = as = 0.29 W, pd = ps = 2 (W + 0.29)).

Candidates are named by their change from the first draft, which had W = 0.42 on every device apart from Xout_p (1.0) and Xout_n (0.65), and L = 0.15 everywhere. "nand stack" is Xnand_pass_n with Xnand_a_n. The row marked "(layout)" holds the sizes of the schematic, and the row marked "(first choice)" the sizes chosen before the layout was drawn.

Without drain and source areas, from `python3 tests/cases/iso0_1_sizing/sweep.py --jobs 3`:

| candidate | A rise, X rise (ps) | A fall, X fall (ps) | ISO rise, X fall (ps) | ISO fall, X rise (ps) | slowest (ps) | sleep, A = 0 (pA) | sleep, A = VPWR (pA) | float (pA) |
|---|---|---|---|---|---|---|---|---|
| draft | 218.7 | 170.4 | 182.0 | 281.1 | 281.1 | 238.4 | 262.0 | 262.0 |
| out_n 0.42 | 206.8 | 204.0 | 215.3 | 268.9 | 268.9 | 238.4 | 262.0 | 262.0 |
| out_n 0.50 | 211.1 | 187.1 | 198.5 | 273.3 | 273.3 | 238.4 | 262.0 | 262.0 |
| nand_pass_n L 0.18 | 225.1 | 172.8 | 184.4 | 289.2 | 289.2 | 237.6 | 240.1 | 240.1 |
| nand_pass_n L 0.25 | 232.7 | 178.8 | 190.0 | 297.3 | 297.3 | 238.4 | 271.6 | 271.6 |
| pass_p 0.55 | 216.8 | 170.3 | 183.0 | 263.8 | 263.8 | 282.0 | 305.6 | 305.6 |
| nand stack 0.55 | 202.2 | 178.9 | 188.2 | 268.7 | 268.7 | 238.2 | 261.3 | 261.3 |
| out_p 0.84 | 236.2 | 164.2 | 175.7 | 298.4 | 298.4 | 231.7 | 255.4 | 255.4 |
| out_p L 0.18 | 246.8 | 175.5 | 187.3 | 309.2 | 309.2 | 55.3 | 78.9 | 78.9 |
| out_n 0.50, nand stack 0.55 (first choice) | 196.0 | 195.7 | 204.7 | 262.4 | 262.4 | 238.2 | 261.3 | 261.3 |
| out_n 0.42, nand stack 0.55 | 192.5 | 212.7 | 221.6 | 258.8 | 258.8 | 238.2 | 261.3 | 261.3 |
| out_n 0.50, nand stack 0.65 | 187.2 | 202.0 | 209.0 | 257.3 | 257.3 | 239.4 | 274.9 | 274.9 |
| out_n 0.42, nand stack 0.65 | 184.1 | 219.1 | 225.8 | 254.2 | 254.2 | 239.4 | 274.9 | 274.9 |
| out_n 0.50, pass_p 0.55 | 209.2 | 187.0 | 199.6 | 256.1 | 256.1 | 282.0 | 305.6 | 305.6 |
| out_n 0.50, pass_p 0.84 L 0.18 | 207.6 | 187.0 | 202.3 | 246.4 | 246.4 | 198.6 | 222.3 | 222.3 |
| out_n 0.50, nand stack 0.50 | 199.4 | 192.4 | 202.4 | 264.4 | 264.4 | 237.7 | 255.5 | 255.5 |
| out_n 0.50, nand stack 0.50, pass_p 0.84 L 0.18 (layout) | 195.5 | 192.3 | 206.2 | 235.9 | 235.9 | 198.0 | 215.8 | 215.8 |
| out_p svt, for contrast | 178.6 | 173.8 | 185.5 | 241.0 | 241.0 | 84840.7 | 84864.5 | 84864.5 |

With the template's drain and source areas, from `python3 tests/cases/iso0_1_sizing/sweep.py --jobs 3 --diffusion --out /tmp/tumo_iso0_1_sizing_diff`:

| candidate | A rise, X rise (ps) | A fall, X fall (ps) | ISO rise, X fall (ps) | ISO fall, X rise (ps) | slowest (ps) | sleep, A = 0 (pA) | sleep, A = VPWR (pA) | float (pA) |
|---|---|---|---|---|---|---|---|---|
| draft | 245.0 | 197.0 | 206.7 | 320.2 | 320.2 | 243.7 | 265.9 | 265.9 |
| out_n 0.42 | 232.2 | 233.5 | 242.7 | 307.3 | 307.3 | 243.7 | 265.9 | 265.9 |
| out_n 0.50 | 236.8 | 215.4 | 224.7 | 311.9 | 311.9 | 243.7 | 265.9 | 265.9 |
| nand_pass_n L 0.18 | 252.1 | 199.5 | 209.1 | 329.2 | 329.2 | 242.0 | 244.0 | 244.0 |
| nand_pass_n L 0.25 | 259.8 | 205.9 | 214.7 | 337.0 | 337.0 | 243.9 | 275.5 | 275.5 |
| pass_p 0.55 | 243.2 | 196.9 | 208.3 | 299.4 | 299.4 | 287.5 | 309.6 | 309.6 |
| nand stack 0.55 | 224.9 | 209.6 | 214.6 | 304.3 | 304.3 | 244.0 | 265.4 | 265.4 |
| out_p 0.84 | 263.2 | 190.7 | 200.2 | 338.3 | 338.3 | 236.9 | 259.0 | 259.0 |
| out_p L 0.18 | 274.5 | 202.1 | 211.9 | 349.8 | 349.8 | 60.7 | 82.8 | 82.8 |
| out_n 0.50, nand stack 0.55 (first choice) | 218.2 | 228.2 | 232.8 | 297.4 | 297.4 | 244.0 | 265.4 | 265.4 |
| out_n 0.42, nand stack 0.55 | 214.4 | 246.4 | 250.7 | 293.6 | 293.6 | 244.0 | 265.4 | 265.4 |
| out_n 0.50, nand stack 0.65 | 207.2 | 237.7 | 238.5 | 290.3 | 290.3 | 245.7 | 279.1 | 279.1 |
| out_n 0.42, nand stack 0.65 | 203.8 | 256.0 | 256.5 | 286.9 | 286.9 | 245.7 | 279.1 | 279.1 |
| out_n 0.50, pass_p 0.55 | 235.0 | 215.2 | 226.4 | 291.2 | 291.2 | 287.5 | 309.6 | 309.6 |
| out_n 0.50, pass_p 0.84 L 0.18 | 233.5 | 215.1 | 230.6 | 279.2 | 279.2 | 204.5 | 226.6 | 226.6 |
| out_n 0.50, nand stack 0.50 | 222.4 | 223.3 | 229.7 | 300.3 | 300.3 | 243.3 | 259.5 | 259.5 |
| out_n 0.50, nand stack 0.50, pass_p 0.84 L 0.18 (layout) | 218.8 | 223.0 | 235.5 | 266.1 | 266.1 | 204.0 | 220.2 | 220.2 |
| out_p svt, for contrast | 201.4 | 200.4 | 210.1 | 276.7 | 276.7 | 84845.9 | 84868.2 | 84868.2 |

## Choice

The figures in this section come from the two sweep tables above.

The slowest edge is ISO falling to X rising. It passes three stages: Xpass_p (hvt) charges pass, the NMOS stack discharges x_b, and Xout_p (hvt) charges X. The delay row allows 350 ps. Wiring may add 15 % to the schematic's delay, so the schematic must stay under 304 ps. The draft meets this on the bare schematic (281.1 ps), but takes 320.2 ps once its devices carry drain and source areas, so the delay row needs larger devices.

The sizes are those the layout can place. The cell is 6 sites wide, and the routing channel between the rows holds the poly contacts and the jogged gates.

- The NMOS row is uniform at 0.50 um in its first strip, which leaves the channel room for the poly contacts and the jogs. Xnand_pass_n, Xnand_a_n and Xout_n are therefore all 0.50 um.
- Xout_p stays at 1.0 um, because it charges X on the ISO-fall edge. At 0.84 um the draft is 18 ps slower with drain and source areas.
- The two svt PMOS, Xnand_a_p and Xnand_pass_p, are placed low in the PMOS row, so that the hvt marker keeps a whole bridge above them at the row's top edge. A marker that opens at the top edge makes narrow necks with the cell in the row above. Placed this low, the two devices have no room for more than 0.42 um.
- Xpass_p is 0.84 um wide with L = 0.18 um. The width speeds the charging of pass on the ISO-fall edge, and the longer channel cuts its leakage, as the row "out_n 0.50, pass_p 0.84 L 0.18" showed before the layout was drawn.

The 0.50 um stack is slower than the 0.55 um stack of the first choice, and Xpass_p wins the time back. With drain and source areas, "out_n 0.50, nand stack 0.50" takes 300.3 ps, only 4 ps inside the budget, and the larger Xpass_p brings the slowest edge down to 266.1 ps. The same change lowers the sleep current with A = VPWR from 259.5 pA to 220.2 pA.

With drain and source areas the layout's sizes give 266.1 ps, 24 % under the limit, and 220.2 pA against 500 pA. On the bare schematic they give 235.9 ps and 215.8 pA.

The first choice, Xout_n at 0.50 um with the nand stack at 0.55 um and Xpass_p at the draft's 0.42 um, gave 297.4 ps and 265.4 pA with drain and source areas. It was not kept because the 0.55 um stack left no legal place in the routing channel for the jog of the pass gate below the contact of A.

The other candidates each cost more.

- A wider Xpass_p at L = 0.15 um adds leakage, because it has VPWR across it in sleep. At 0.55 um it adds 44 pA to the draft. At L = 0.18 um the longer channel more than offsets the width.
- A longer Xnand_pass_n is not needed, since the sleep rows have more than half their limit to spare. The kit's nfet also leaks more at L = 0.25 um than at 0.18 um.
- An L of 0.18 um on Xout_p cuts the draft's sleep current to about 80 pA but costs 28 ps, which would matter only if a leakage row tightened.

## Figures at each corner

These are the benches on the schematic as written (no drain and source areas), from

```
signoff sim signoff/tumo.toml iso0_1_delay --schematic --corner ss_100,tt_27,ff_100,sf_lo,fs_lo -j 1 --out /tmp/tumo_iso0_1_sim_all/delay
signoff sim signoff/tumo.toml iso0_1_sleep --schematic --corner ss_100,tt_27,ff_100,sf_lo,fs_lo -j 1 --out /tmp/tumo_iso0_1_sim_all/sleep
signoff sim signoff/tumo.toml iso0_1_float --schematic --corner ss_100,tt_27,ff_100,sf_lo,fs_lo -j 1 --out /tmp/tumo_iso0_1_sim_all/float
```

run from the project's root. The delay row is specified at ss_100 and the two leakage rows at ff_100, and the other corners are shown for reference. Runs of the delay bench at ss_100 alone and of the sleep and float benches at ff_100 alone print the same figures.

| corner | slowest delay (ps) | sleep, A = 0 (pA) | sleep, A = VPWR (pA) | float (pA) |
|---|---|---|---|---|
| ss_100 | 235.87 | 1.08 | 1.65 | 1.65 |
| tt_27 | 161.54 | 2.26 | 2.31 | 2.31 |
| ff_100 | 134.65 | 197.96 | 215.78 | 215.78 |
| sf_lo | 164.48 | 5.60 | 5.60 | 5.60 |
| fs_lo | 130.79 | 5.60 | 5.60 | 5.60 |

At ss_100 the four arcs are 195.55 ps (A rise), 192.30 ps (A fall), 206.20 ps (ISO rise, X fall) and 235.87 ps (ISO fall, X rise). ISO falling to X rising is the slowest arc at every corner, and sf_lo, with its slow PMOS, is slower than tt_27. At ff_100 the float current is largest at A = VPWR, where it equals the sleep current. The ss_100 and ff_100 figures agree with the "(layout)" row of the first sweep table.

## Independent checks

`python3 tests/cases/iso0_1_sizing/check.py` reads the sizes from `cells/tu_iso0_1.spice` and measures one figure of each bench by another route. The bench figures are those of the table above.

| bench figure | bench | check | how the check measures it |
|---|---|---|---|
| iso0_1_delay, ISO fall to X rise, ss_100 | 235.87 ps | 235.9 ps | one ISO falling edge with A tied to VPWR and ISO starting at 1, the waveform written with wrdata and the 50 % crossings interpolated in Python |
| iso0_1_delay, ISO rise to X fall, ss_100 | 206.20 ps | 206.2 ps | the rising edge of the same run, to catch swapped edges |
| iso0_1_sleep, A = VPWR, ff_100 | 215.78 pA | 215.8 pA | the off devices alone at their sleep bias, summed: Xpass_p 6.9, Xout_p 189.7, Xnand_pass_n 19.2 |
| iso0_1_sleep, A = 0, ff_100 | 197.96 pA | 198.0 pA | as above, with the stack of Xnand_pass_n over Xnand_a_n at 1.4 pA |
| iso0_1_float, ff_100 | 215.78 pA | 215.78 pA | a transient in which A ramps from 0 to VPWR over 100 us, largest supply current (at A = 1.95 V) |

The device sum shows that Xout_p now carries nearly nine tenths of the sleep current, and that the on devices and gmin add nothing measurable.

## Tests of the worst-case picks

`python3 tests/cases/iso0_1_sizing/picks.py` runs each bench in `benches/` unchanged on a stand-in for tu_iso0_1, with ngspice at one thread, and exits non-zero when a case fails. Its decks and logs go to `/tmp/tumo_iso0_1_picks`, and `--benches DIR` points it at other copies of the benches.

| bench | stand-in | cases | passes when |
|---|---|---|---|
| iso0_1_delay | XSPICE gates with their own delay for each of the four arcs, 120 to 300 ps | each arc slowest in turn, then A fall and ISO fall 5 ps apart in both orders | every arc is within 3 ps of the delay the stand-in sets, plus the 7 ps of its bridges, and t_max_ps equals the slowest |
| iso0_1_sleep | a supply current linear in A, 20 pA of it on VPB | 300 pA at A = 0 and 100 pA at VPWR, then the reverse | i_a0_pa and i_a1_pa match the stand-in and i_max_pa equals the larger |
| iso0_1_float | as for the sleep bench, with a peak at mid-rail in the third case | largest at A = 0, at VPWR and at mid-rail | i_max_pa is within 1 % of the stand-in's largest current |

After the cases pass, the script shows that they can fail. Each bench is copied with its pick reversed (min for max, vecmin for vecmax), and the copy must give a wrong pick. A copy of the float bench whose sweep stops 10 mV short of VPWR must print no i_max_pa in any case. Copies cut off halfway and an empty folder must fail every case. A figure that is missing, printed twice or printed as anything other than a number, an error from ngspice, or a bench that can't be read fails its case. The cases and checks are those of tests/cases/isolation_picks.py, which tu_iso1_1 shares. All 11 cases and the six checks that they can fail passed on the benches as committed.
