"""Post script of the fcsabl bench (architecture section 8, DR4): er_xornor_sabl_x1 and
er_xornor_sablfc_x1 in the study's context on one deck.

    python3 benches/fcsabl.py benches/fcsabl.json [--waves FILE] [--vdd V]

Reads the waveforms the deck wrote with wrdata ($SIGNOFF_DIR/fcsabl.txt, the schedule's
columns) and prints nsd_plain and nsd_fc (each cell's in-context NSD(E)), nsd_ratio (the second
over the first) and undischarged (the fully connected cell's DPDN nodes above 10 % of VDD at the
end of an evaluation, counted over every judged cycle), then the first of those on lines of
their own. A missing, garbled or short waveform fails.
"""

from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))
from epsilon_rail.characterisation import measure, study  # noqa: E402  (standard library only)


def main(argv=None) -> int:
    try:
        sch, vdd, waves = measure.post_inputs(__doc__, "fcsabl.txt", argv)
        sch["corner"] = {"vdd": vdd}
        times, cols = measure.read(waves, sch["columns"])
        f = study.fcsabl_figures(sch, times, cols)
    except (measure.MeasureError, KeyError, TypeError, ZeroDivisionError) as e:
        print(f"fcsabl: {e}", file=sys.stderr)
        return 1
    for k in ("nsd_plain", "nsd_fc", "nsd_ratio"):
        print(f"{k} = {f[k]:.6g}")
    print(f"undischarged = {f['undischarged']}")
    for line in f["left"]:
        print(f"left: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
