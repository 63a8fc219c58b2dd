"""Post script of a study bench (architecture section 8): the study's figures of one cell.

    python3 benches/study.py benches/study_NAME.json [--waves FILE] [--vdd V]

Reads the waveforms the deck wrote with wrdata ($SIGNOFF_DIR/study.txt, the schedule's columns)
and prints, for each current (cell: its own supply; context: the cell, its drivers and its
clock buffer; context_noclock: without the clock buffer), CURRENT_E_fJ, _E_pre_fJ, _E_eval_fJ,
_NED_E, _NSD_E and the same of E_eval and E_pre, _rms_uA and _rms_dd_uA; then delay_ps with its
arc on a line of its own, for a dual-rail cell violations, and for a fully connected cell
undischarged; last, sigma(E) in fJ of each supply (sigma_cell_fJ, sigma_drivers_A_fJ, ...,
sigma_clock_fJ) and of the context (sigma_context_fJ). The figures are
epsilon_rail.characterisation.study's, which `make study` prints in docs/study.md. A missing,
garbled or short waveform fails.
"""

from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))
from epsilon_rail.characterisation import measure, study  # noqa: E402  (standard library only)


def main(argv=None) -> int:
    try:
        sch, vdd, waves = measure.post_inputs(__doc__, "study.txt", argv)
        sch["corner"] = {"vdd": vdd}
        times, cols = measure.read(waves, sch["columns"])
        f = study.figures(sch, times, cols)
    except (measure.MeasureError, KeyError, TypeError) as e:
        print(f"study: {e}", file=sys.stderr)
        return 1
    for cur, figs in f["currents"].items():
        for k, v in figs.items():
            print(f"{cur}_{k} = {v:.6g}")
    for part, v in f["sigma_fJ"].items():
        print(f"sigma_{part}_fJ = {v:.6g}")
    print(f"arc: {f['arc']}")
    print(f"delay_ps = {f['delay_ps']:.6g}")
    if "violations" in f:
        print(f"violations = {f['violations']}")
    if "undischarged" in f:
        print(f"undischarged = {f['undischarged']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
