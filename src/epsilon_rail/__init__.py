"""epsilon-rail: full-custom SKY130 slices for hiding-logic topologies of F = D xor NOR(A,B)."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
