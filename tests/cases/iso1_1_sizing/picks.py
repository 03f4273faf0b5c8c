import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from isolation_picks import IsolationCell, main

# X = A | ISO, so each ISO edge gives an X edge of the same sense
CELL = IsolationCell(
    name="iso1_1",
    iso_path="d_buffer",
    gate="d_or",
    arcs={"A rise": "t_a_rise", "A fall": "t_a_fall", "ISO rise": "t_iso_rise", "ISO fall": "t_iso_fall"},
    delay_pick=("t_max_ps param='max(max(t_a_rise, t_a_fall), max(t_iso_rise, t_iso_fall))",
                "t_max_ps param='min(min(t_a_rise, t_a_fall), min(t_iso_rise, t_iso_fall))"),
    out="/tmp/tumo_iso1_1_picks",
)

if __name__ == "__main__":
    sys.exit(main(CELL))
