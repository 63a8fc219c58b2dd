"""Rail pairs laid out as images (architecture section 5; review finding T2).

A cell whose two rails have one structure (WDDL: the false half is the true half with D and
D_N exchanged; the converter's two NOR2) names its image in cells/NAME.toml:

    [image]
    kind = "mirror"
    nets = { xt = "xf", Y = "Y_N", D = "D_N" }

The net map is closed to an involution sigma over every net: a net not named is its own image
(A, B, clkb, the supplies). A device's image is the other device of its type, row, W and L
whose gate and body are sigma of its own and whose drain and source are sigma of its drain and
source, in either order. A device with no image but itself is a centre device: the placer keeps
every image device at least a site further from the slice's axis than every centre device; the
routing pieces over the columns the centre devices span (the spine) are not imaged.

Mirror: site s and its image's site NS - 1 - s; column j and NS - j; x and W - x. The placer
(place.py) fixes each image device at the mirror of its partner; the router (route.py) gives
the mirror of every piece outside the spine the image of its net; pins are not imaged (their
met2 bars all run to the east edge), and the router's pin rule (pin_rule) makes the output
pair's met2 one shape mirrored in y instead.
"""

from __future__ import annotations

from dataclasses import dataclass

from .geometry import PlaceError


@dataclass
class Image:
    sigma: dict         # net -> its image (an involution over every net of the cell)
    devices: dict       # device -> (its image device, drain and source exchanged)
    centre: list        # devices that are their own image or have none

    def net(self, n: str) -> str:
        return self.sigma.get(n, n)


def of(cell) -> Image | None:
    """The cell's image, or None if it names none. A map that is not an involution, or a
    device whose image is ambiguous, is an error naming the cell."""
    if cell.image is None:
        return None
    sigma = {}
    for a, b in cell.image["nets"].items():
        for x, y in ((a, b), (b, a)):
            if sigma.setdefault(x, y) != y:
                raise PlaceError(f"{cell.name}: image.nets maps {x} to {sigma[x]} and to {y}")
    if any(a == b for a, b in sigma.items()):
        raise PlaceError(f"{cell.name}: image.nets maps a net to itself")
    s = lambda n: sigma.get(n, n)                       # noqa: E731
    devices, centre = {}, []
    for d in cell.devices:
        if d.name in devices:
            continue
        want = (d.type, d.row, d.w, d.l, s(d.g), s(d.b))
        found = None
        for e in cell.devices:
            if e.name == d.name or e.name in devices or (e.type, e.row, e.w, e.l, e.g, e.b) != want:
                continue
            if (e.d, e.s) == (s(d.d), s(d.s)):
                found = (e, False)
            elif (e.d, e.s) == (s(d.s), s(d.d)):
                found = (e, True)
            if found:
                break
        if found is None:
            centre.append(d.name)
            continue
        e, swapped = found
        devices[d.name] = (e.name, swapped)
        devices[e.name] = (d.name, swapped)
    return Image(sigma, devices, centre)


def mirror_site(NS: int, s: int) -> int:
    return NS - 1 - s


def spine(img: Image, placement: dict, NS: int) -> tuple[int, int] | None:
    """Columns (lo, hi), symmetric about the axis, that the centre devices span; None if the
    cell has no centre device."""
    if not img.centre:
        return None
    cols = [c for name in img.centre for c in (placement[name][0], placement[name][0] + 1)]
    lo, hi = min(cols), max(cols)
    return min(lo, NS - hi), max(hi, NS - lo)


# -- the checks on a drawn slice ---------------------------------------------------------------
PIN_LAYERS = ("metal2", "via1")     # the pins: bars (each its own mirror, of one net) and cuts


def mirror_mismatch(layout, img: Image, spine_x: tuple[int, int] | None = None,
                    spine_nets=()) -> list[str]:
    """Shapes of the drawn slice whose mirror image (x -> W - x, net -> its image) is not
    drawn: empty when the halves are images. Left out, as the pieces that are not images:
    met2 and via1 (the pins), the wires of the spine's own nets (spine_nets), and whatever
    lies over the spine (spine_x, grid units), where a shape is cut at the spine's edges and
    each side compared."""
    W = layout.width
    lo, hi = spine_x if spine_x else (W, W)

    def cut(r):
        parts = [(r.x0, min(r.x1, lo)), (max(r.x0, hi), r.x1)] if spine_x else [(r.x0, r.x1)]
        return [(r.layer, a, r.y0, b, r.y1, r.net) for a, b in parts if b > a]
    wires = ("locali", "mcon", "metal1")
    have = {p for r in layout.rects if r.layer not in PIN_LAYERS
            and not (r.layer in wires and r.net in spine_nets) for p in cut(r)}
    out = []
    for (layer, x0, y0, x1, y1, net) in sorted(have, key=str):
        want = (layer, W - x1, y0, W - x0, y1, img.net(net) if net else net)
        if want not in have:
            out.append(f"{layer} of {net} at x {x0}..{x1} y {y0}..{y1}: no image")
    return out


def unequal_terms(layout, t: str, f: str, R) -> dict:
    """The model terms (capmodel.KEYS) in which rails t and f differ: key -> C_T - C_F in aF at
    the table's unit caps. Empty when the two rails see the same terms, term by term (T2)."""
    from . import capmodel
    every, unit = capmodel.all_terms(layout, R), capmodel.unit_aF(R)
    for n in (t, f):
        if n not in every:
            raise ValueError(f"{layout.cell}: no conducting shape of net {n!r}")
    return {k: (every[t][k] - every[f][k]) * R.cap(k) * unit
            for k in capmodel.KEYS if every[t][k] != every[f][k]}
