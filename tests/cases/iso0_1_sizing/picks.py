import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from isolation_picks import IsolationCell, main

# X = A & !ISO, so the ISO path inverts and ISO rising ends in X falling
CELL = IsolationCell(
    name="iso0_1",
    iso_path="d_inverter",
    gate="d_and",
    arcs={"A rise": "t_a_rise", "A fall": "t_a_fall", "ISO rise": "t_iso_fall", "ISO fall": "t_iso_rise"},
    delay_pick=("t_max_ps param='max(max(t_a_rise, t_a_fall), max(t_iso_fall, t_iso_rise))",
                "t_max_ps param='min(min(t_a_rise, t_a_fall), min(t_iso_fall, t_iso_rise))"),
    out="/tmp/tumo_iso0_1_picks",
)

if __name__ == "__main__":
    sys.exit(main(CELL))
