"""epsilon-rail: full-custom SKY130 slices for hiding-logic topologies of F = D xor NOR(A,B)."""

import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
_SAY = threading.Lock()


def say(text: str, err: bool = False) -> None:
    """Whole lines at once: cells build and run side by side, and their lines must not share
    one."""
    if not text:
        return
    stream = sys.stderr if err else sys.stdout
    with _SAY:
        stream.write(text if text.endswith("\n") else text + "\n")
        stream.flush()
