# Sizing of tu_iso1_1

## Design

tu_iso1_1 is a NOR2 of A and ISO followed by an output inverter, so X = A | ISO. The NOR2's two PMOS are in series, Xnor_iso_p on VPWR and Xnor_a_p between the stack node and the NOR2 output x_b. With ISO = 1, Xnor_iso_n holds x_b at 0, Xout_p holds X at VPWR, the PMOS gated by A is in series with the off Xnor_iso_p, and the NMOS gated by A has both its terminals at 0. No device gated by A then lies in a path between the supplies, so A may rest anywhere between the rails.

| device | drain gate source body | model | W (um) | L (um) | with ISO = 1 |
|---|---|---|---|---|---|
| Xnor_iso_p | stack ISO VPWR VPB | pfet_01v8_hvt | 0.84 | 0.18 | off, VPWR across it while A = 0 |
| Xnor_a_p | x_b A stack VPB | pfet_01v8 | 0.55 | 0.15 | follows A, in series with Xnor_iso_p |
| Xnor_a_n | x_b A VGND VNB | nfet_01v8 | 0.42 | 0.15 | follows A, no voltage across it |
| Xnor_iso_n | x_b ISO VGND VNB | nfet_01v8 | 0.42 | 0.15 | on |
| Xout_p | X x_b VPWR VPB | pfet_01v8 | 0.55 | 0.15 | on |
| Xout_n | X x_b VGND VNB | nfet_01v8 | 0.50 | 0.15 | off, VPWR across it |

The flavours follow the threshold-flavour rule of the architecture, as for tu_iso0_1. Xnor_iso_p is the one PMOS that is off for every level of A, so it is hvt. Xnor_a_p and Xout_p can be on in sleep and are svt, and every NMOS is nfet_01v8. These are the sizes of `cells/tu_iso1_1.spice`, which the layout takes.

## Sweep

`sweep.py` builds each candidate's subcircuit and runs the three benches of `benches/` on it unchanged, with the kit's combined library selected by `.lib` and the corner's VPWR and temperature from the specification. The delay bench runs at ss_100 and the sleep and float benches at ff_100, each in its own ngspice 45 process at one thread. Every current is that of VPWR plus VPB.

The schematic carries no drain and source areas, so its diffusion capacitance is missing until extraction. The sweep was therefore run twice, once as the schematic is written and once with the areas of the xschem template for one finger (ad = as = 0.29 W, pd = ps = 2 (W + 0.29)).

Candidates are named by their change from the draft, which has W = 0.42 um and L = 0.15 um on every device and Xnor_iso_p on VPWR. "output 0.55/0.50" is Xout_p at 0.55 um with Xout_n at 0.50 um, and "nor n" is both NOR2 NMOS. The row marked "(first drawn)" holds the sizes of the first layout, and the row marked "(layout)" the sizes of the schematic. "A on VPWR" swaps the two series PMOS, so that Xnor_a_p is on VPWR and Xnor_iso_p drives x_b.

Without drain and source areas, from `python3 tests/cases/iso1_1_sizing/sweep.py`:

| candidate | A rise, X rise (ps) | A fall, X fall (ps) | ISO rise, X rise (ps) | ISO fall, X fall (ps) | slowest (ps) | sleep, A = 0 (pA) | sleep, A = VPWR (pA) | float (pA) |
|---|---|---|---|---|---|---|---|---|
| draft | 238.2 | 254.0 | 243.8 | 276.1 | 276.1 | 67.8 | 38.8 | 67.8 |
| out_p 0.55 | 191.2 | 268.8 | 196.7 | 290.8 | 290.8 | 67.8 | 38.8 | 67.8 |
| out_n 0.50 | 242.0 | 239.8 | 247.4 | 261.9 | 261.9 | 61.3 | 32.3 | 61.3 |
| nor_a_p 0.55 | 239.7 | 246.7 | 246.3 | 271.6 | 271.6 | 68.3 | 40.9 | 68.3 |
| nor_iso_p 0.64 | 237.9 | 218.2 | 245.1 | 236.5 | 245.1 | 128.6 | 42.7 | 128.6 |
| nor_iso_p 0.84 | 237.8 | 204.0 | 246.1 | 220.9 | 246.1 | 175.2 | 40.0 | 175.2 |
| nor_iso_p 1.0 | 237.7 | 197.6 | 246.9 | 213.9 | 246.9 | 178.5 | 38.6 | 178.5 |
| nor_iso_p L 0.18 | 238.2 | 262.6 | 244.2 | 288.6 | 288.6 | 35.3 | 30.1 | 35.3 |
| nor n 0.50 | 234.0 | 260.9 | 238.3 | 283.2 | 283.2 | 67.8 | 38.8 | 67.8 |
| output 0.55/0.50 | 194.4 | 254.0 | 199.8 | 276.0 | 276.0 | 61.3 | 32.3 | 61.3 |
| output 0.55/0.50, nor_iso_p 0.84 | 194.0 | 199.3 | 202.1 | 216.0 | 216.0 | 168.7 | 33.6 | 168.7 |
| output 0.55/0.50, nor_iso_p 0.84, nor_a_p 0.55 (first drawn) | 195.3 | 186.6 | 204.8 | 205.2 | 205.2 | 171.4 | 36.5 | 171.4 |
| first drawn, A on VPWR | 206.8 | 224.1 | 198.4 | 211.6 | 224.1 | 202.2 | 179.2 | 202.2 |
| first drawn, nor_iso_p L 0.18 (layout) | 195.3 | 192.4 | 205.4 | 215.1 | 215.1 | 25.7 | 24.3 | 25.7 |
| layout, out_n 0.65 | 201.0 | 177.1 | 210.9 | 199.8 | 210.9 | 45.1 | 43.7 | 45.1 |
| layout, nor_iso_p svt L 0.15, for contrast | 195.2 | 177.9 | 204.6 | 189.7 | 204.6 | 28839.3 | 1858.7 | 28839.3 |

With the template's drain and source areas, from `python3 tests/cases/iso1_1_sizing/sweep.py --diffusion --out /tmp/tumo_iso1_1_sizing_diff`:

| candidate | A rise, X rise (ps) | A fall, X fall (ps) | ISO rise, X rise (ps) | ISO fall, X fall (ps) | slowest (ps) | sleep, A = 0 (pA) | sleep, A = VPWR (pA) | float (pA) |
|---|---|---|---|---|---|---|---|---|
| draft | 252.7 | 300.1 | 260.9 | 333.9 | 333.9 | 71.8 | 42.8 | 71.8 |
| out_p 0.55 | 204.4 | 314.8 | 212.4 | 348.5 | 348.5 | 71.8 | 42.8 | 71.8 |
| out_n 0.50 | 257.0 | 283.6 | 265.0 | 317.4 | 317.4 | 65.4 | 36.5 | 65.4 |
| nor_a_p 0.55 | 254.7 | 290.5 | 264.3 | 328.3 | 328.3 | 72.5 | 45.2 | 72.5 |
| nor_iso_p 0.64 | 252.5 | 255.1 | 262.7 | 281.6 | 281.6 | 132.8 | 46.9 | 132.8 |
| nor_iso_p 0.84 | 252.4 | 237.1 | 264.2 | 260.9 | 264.2 | 179.6 | 44.4 | 179.6 |
| nor_iso_p 1.0 | 252.3 | 228.9 | 265.4 | 251.5 | 265.4 | 183.1 | 43.1 | 183.1 |
| nor_iso_p L 0.18 | 252.7 | 310.7 | 261.3 | 349.7 | 349.7 | 39.2 | 34.1 | 39.2 |
| nor n 0.50 | 247.5 | 312.2 | 253.9 | 346.2 | 346.2 | 71.8 | 42.8 | 71.8 |
| output 0.55/0.50 | 207.9 | 297.7 | 215.9 | 331.4 | 331.4 | 65.4 | 36.5 | 65.4 |
| output 0.55/0.50, nor_iso_p 0.84 | 207.6 | 230.9 | 219.2 | 254.6 | 254.6 | 173.2 | 38.1 | 173.2 |
| output 0.55/0.50, nor_iso_p 0.84, nor_a_p 0.55 (first drawn) | 209.5 | 215.4 | 222.8 | 241.5 | 241.5 | 176.2 | 41.3 | 176.2 |
| first drawn, A on VPWR | 225.5 | 267.2 | 213.7 | 246.3 | 267.2 | 204.9 | 182.0 | 204.9 |
| first drawn, nor_iso_p L 0.18 (layout) | 209.6 | 222.4 | 223.5 | 253.8 | 253.8 | 30.6 | 29.2 | 30.6 |
| layout, out_n 0.65 | 216.0 | 205.0 | 229.7 | 236.3 | 236.3 | 50.2 | 48.8 | 50.2 |
| layout, nor_iso_p svt L 0.15, for contrast | 209.5 | 204.7 | 222.9 | 222.5 | 222.9 | 28843.9 | 1863.1 | 28843.9 |

The channel length of Xnor_iso_p was checked on the device alone, from `python3 tests/cases/iso1_1_sizing/sweep.py --lengths`. The on current is read with the gate at 0 and VPWR on source and body at ss_100, the off current with the gate at VPWR at ff_100 with gmin 1e-18, both with VPWR from source to drain.

| Xnor_iso_p pfet_01v8_hvt, W = 0.84 um | L 0.15 | L 0.18 | L 0.25 | L 0.35 |
|---|---|---|---|---|
| on at ss_100, 1.60 V across (uA) | 70.8 | 58.8 | 40.2 | 27.6 |
| off at ff_100, 1.95 V across (pA) | 183.0 | 6.9 | 0.6 | 0.5 |

Both currents fall as L grows over the lengths shown, so L = 0.18 um lies clear of the range from about 0.4 um where the kit's hvt model turns.

## Choice

The figures in this section come from the tables above.

The delay row allows 350 ps. Wiring may add 15 % to the schematic's delay, so the schematic with drain and source areas must stay under 304 ps. The draft takes 333.9 ps with the areas, so it needs larger devices.

The slowest arc of the draft is ISO falling to X falling. On it, x_b rises through both series PMOS, one of them hvt, and Xout_n then pulls X down. Widening Xnor_iso_p is the strongest single change, and 0.84 um takes almost all of the gain of 1.0 um. Widening the output PMOS alone makes the falling edges slower, because it loads x_b, so Xout_p and Xout_n grow together.

The series PMOS are in the order of the kit's isolation cells, with Xnor_iso_p on VPWR. In the other order the first-drawn sizes are 25.7 ps slower with the areas (267.2 against 241.5 ps), and the sleep current with A = VPWR rises from 41.3 pA to 182.0 pA. With Xnor_iso_p on VPWR and A = VPWR, the stack node settles between two off devices, and Xnor_a_p, whose gate is then above its source, is cut off hard. With Xnor_a_p on VPWR and A = VPWR, the svt Xnor_a_p leaks more than the hvt one below it, so the stack node rises close to VPWR and Xnor_iso_p has nearly the whole supply across it.

The first layout carried the "(first drawn)" sizes with L = 0.15 um on Xnor_iso_p and passed every row. Xnor_iso_p then went to L = 0.18 um. Its off current at ff_100 falls from 183 pA to 6.9 pA, and the sleep current of the cell from 171.4 pA to 25.7 pA on the bare schematic. The slowest arc grows by 9.9 ps on the bare schematic and by 12.3 ps with the areas. The same change on the draft costs more (276.1 to 288.6 ps), because there the narrow hvt device sets the edge.

The sizes are those the layout can place in 5 sites.

- The two svt PMOS sit low in the p row, with their diffusion ending at 2.16 um, so that the hvtp marker keeps a whole bridge over them. The poly contacts of ISO and the output gate lie in the routing channel below them, and their licon must stay 0.235 um from p diffusion, which allows at most 0.595 um. Both are 0.55 um.
- Xnor_iso_p is at the top of the p row, where the ISO contact below it leaves room for up to 0.92 um. Above 0.84 um it adds leakage and gains almost no delay.
- Xout_n stays at 0.50 um. At 0.65 um it speeds the falling edges, but the li1 bar that gathers x_b in the channel has to clear the n row's contacts, and the off Xout_n adds about 20 pA in sleep.
- The NOR2 NMOS stay at 0.42 um. Wider ones load x_b on the rising edges and make the slowest arc worse ("nor n 0.50").

With drain and source areas the layout's sizes give 253.8 ps, 27 % under the limit, and 30.6 pA against 500 pA.

## Figures at each corner

These are the benches on the schematic as written (no drain and source areas), from

```
signoff sim signoff/tumo.toml iso1_1_delay --schematic --corner ss_100,tt_27,ff_100,sf_lo,fs_lo
signoff sim signoff/tumo.toml iso1_1_sleep --schematic --corner ss_100,tt_27,ff_100,sf_lo,fs_lo
signoff sim signoff/tumo.toml iso1_1_float --schematic --corner ss_100,tt_27,ff_100,sf_lo,fs_lo
```

run from the project's root. The delay row is specified at ss_100 and the two leakage rows at ff_100, and the other corners are shown for reference.

| corner | A rise, A fall (ps) | ISO rise, ISO fall (ps) | slowest (ps) | sleep, A = 0 (pA) | sleep, A = VPWR (pA) | float (pA) |
|---|---|---|---|---|---|---|
| ss_100 | 195.33, 192.35 | 205.41, 215.12 | 215.12 | 0.94 | 1.10 | 1.10 |
| tt_27 | 139.93, 127.26 | 145.68, 143.73 | 145.68 | 0.35 | 1.33 | 1.33 |
| ff_100 | 99.79, 97.86 | 105.09, 111.47 | 111.47 | 25.74 | 24.34 | 25.74 |
| sf_lo | 155.99, 114.01 | 159.77, 129.12 | 159.77 | 0.13 | 3.10 | 3.10 |
| fs_lo | 116.77, 110.26 | 122.37, 122.31 | 122.37 | 0.47 | 3.11 | 3.11 |

The ss_100 and ff_100 figures agree with the "(layout)" row of the first sweep table.

## On the extracted netlist

`signoff run signoff/tumo.toml` gives 286.98 ps for iso1_1_delay at ss_100 and 28.95 pA for both iso1_1_sleep and iso1_1_float at ff_100. The extracted wiring is 2.80 fF. The delay is 33 % above the bare schematic's 215.12 ps and 13 % above the figure with the template's areas, and stays 63 ps under the limit. The first drawn layout, with L = 0.15 um on Xnor_iso_p, gave 271.46 ps and 174.60 pA in a run of the same rows.

## Tests of the worst-case picks

`python3 tests/cases/iso1_1_sizing/picks.py` runs each bench in `benches/` unchanged on a stand-in for tu_iso1_1, with ngspice at one thread, and exits non-zero when a case fails. Its decks and logs go to `/tmp/tumo_iso1_1_picks`, and `--benches DIR` points it at other copies of the benches.

| bench | stand-in | cases | passes when |
|---|---|---|---|
| iso1_1_delay | XSPICE gates with their own delay for each of the four arcs, 120 to 300 ps | each arc slowest in turn, then A fall and ISO fall 5 ps apart in both orders | every arc is within 3 ps of the delay the stand-in sets, plus the 7 ps of its bridges, and t_max_ps equals the slowest |
| iso1_1_sleep | a supply current linear in A, 20 pA of it on VPB | 300 pA at A = 0 and 100 pA at VPWR, then the reverse | i_a0_pa and i_a1_pa match the stand-in and i_max_pa equals the larger |
| iso1_1_float | as for the sleep bench, with a peak at mid-rail in the third case | largest at A = 0, at VPWR and at mid-rail | i_max_pa is within 1 % of the stand-in's largest current |

After the cases pass, the script shows that they can fail. Each bench is copied with its pick reversed (min for max, vecmin for vecmax), and the copy must give a wrong pick. A copy of the float bench whose sweep stops 10 mV short of VPWR must print no i_max_pa in any case. Copies cut off halfway and an empty folder must fail every case. A figure that is missing, printed twice or printed as anything other than a number, an error from ngspice, or a bench that can't be read fails its case. The cases and checks are those of tests/cases/isolation_picks.py, which tu_iso0_1 shares. All 11 cases and the six checks that they can fail passed on the benches as committed.
