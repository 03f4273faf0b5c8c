# Benchmark

Written by `make bench` (tests/bench/bench.sh) on a machine with 8 cores.
Each command ran 5 times. The time is the median wall time, read by the shell around each run.
The memory is the largest maximum resident set size that `/usr/bin/time -v` reported.
Drawing one cell should stay under 500 ms and 50 MB, and a row over either is marked.
The transistor generator rows have no target.

| item | command | time (ms) | memory (MB) | over target |
|---|---|---|---|---|
| draw tu_iso0_1 | `build/tool/tumo draw cells/tu_iso0_1.cell --build build/bench/draw` | 13 | 4.9 |  |
| draw tu_lsup_1 | `build/tool/tumo draw cells/tu_lsup_1.cell --build build/bench/draw` | 15 | 5.0 |  |
| fet nf 1 | `build/tool/tumo pcell fet --type nfet_01v8 --w 1 --l 0.15 --nf 1 --out build/bench/nfet_nf1.gds` | 9 | 4.5 |  |
| fet nf 8 | `build/tool/tumo pcell fet --type nfet_01v8 --w 1 --l 0.15 --nf 8 --out build/bench/nfet_nf8.gds` | 9 | 4.5 |  |
| fet nf 64 | `build/tool/tumo pcell fet --type nfet_01v8 --w 1 --l 0.15 --nf 64 --out build/bench/nfet_nf64.gds` | 10 | 4.7 |  |
