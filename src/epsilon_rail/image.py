"""Rail pairs laid out as images (architecture section 5; review findings T2, R1).

A cell whose two rails have one structure names its image in cells/NAME.toml:

    [image]
    kind = "mirror"
    nets = { xt = "xf", Y = "Y_N", D = "D_N" }
    centre = ["MNA", "MPA"]          # optional: devices with no image (the converter's inverters)

The net map is closed to an involution sigma over every net: a net not named is its own image
(CLK, the supplies). The map may exchange input rails as well as output rails where the
function allows it (SABL: A with B, A_N with B_N). Each device maps onto its partner: the other
device of its type, row, W and L whose gate and body are sigma of its own and whose drain and
source are sigma of its drain and source, in either order. A device that the map sends onto
itself with its drain and source exchanged (SABL's middle always-on nfet) stands on the axis,
its gate on the slice's middle site; a device that it sends onto itself with drain and source
in place has no image and is a named failure (describe it as two mirrored halves in
parallel), as is a device whose image is no device. Devices listed in `centre` have no image:
the placer keeps every image device at least a site further from the axis than them, and the
routing pieces over the columns they span (the spine) are not imaged.

symmetry_problems() shows at the switch level that the map is a symmetry of the network: under
the mapped vector each output rail takes the value its partner rail took.

Mirror: site s and its image's site NS - 1 - s; column j and NS - j; x and W - x. The placer
(place.py) fixes each image device at the mirror of its partner; the router (route.py) gives
the mirror of every piece outside the spine the image of its net; pins are not imaged (their
met2 bars span the slice), and the router's pin rule makes the output pair's met2 one shape
mirrored in y instead.
"""

from __future__ import annotations

import itertools
from dataclasses import dataclass

from . import function as fn
from . import topology
from .geometry import POWER, PlaceError


@dataclass
class Image:
    sigma: dict         # net -> its image (an involution over every net of the cell)
    devices: dict       # device -> (its image device, drain and source exchanged); a device on
                        # the axis is its own image
    centre: list        # devices with no image (image.centre), in the spine
    axis: list          # devices that are their own image, drain and source exchanged

    def net(self, n: str) -> str:
        return self.sigma.get(n, n)


def of(cell) -> Image | None:
    """The cell's image, or None if it names none. A map that is not an involution, or a device
    with no image that `centre` does not list, is an error naming the cell and the device."""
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
    centre = list(cell.image.get("centre", []))
    devices, axis = {}, []
    for d in cell.devices:
        if d.name in devices or d.name in centre:
            continue
        want = (d.type, d.row, d.w, d.l, s(d.g), s(d.b))
        found = []
        for e in cell.devices:
            if e.name in devices or e.name in centre or (e.type, e.row, e.w, e.l, e.g, e.b) != want:
                continue
            if (e.d, e.s) == (s(d.d), s(d.s)):
                found.append((e, False))
            elif (e.d, e.s) == (s(d.s), s(d.d)):
                found.append((e, True))
        # a partner before the device itself (two mirrored halves map onto each other)
        found.sort(key=lambda f: f[0].name == d.name)
        if not found:
            raise PlaceError(f"{cell.name}: {d.name} has no image: the map sends it to a "
                             f"{d.type} in {d.row} with d {s(d.d)}, g {s(d.g)}, s {s(d.s)}, "
                             f"W {d.w}, which is no device of the cell")
        e, swapped = found[0]
        if e.name == d.name:
            if not swapped or d.d == d.s:
                raise PlaceError(f"{cell.name}: the map sends {d.name} onto itself with its drain "
                                 "and source in place: describe it as two mirrored halves in "
                                 "parallel")
            axis.append(d.name)
        devices[d.name] = (e.name, swapped)
        devices[e.name] = (d.name, swapped)
    return Image(sigma, devices, centre, axis)


def symmetry_problems(cell, sigma: dict) -> list[str]:
    """Where the map sigma (net -> image, an involution) is not a symmetry of the network at
    the switch level: for every vector v and each output rail pair (T, F), T under v must be F
    under the mapped vector, and F under v T under it. A cell with dual-rail inputs and no centre
    devices takes its logical vectors (complementary rails; a clocked cell precharged first,
    CLK = 0 and every rail 0, then evaluated); a cell with centre devices is checked on its
    imaged devices alone, every combination of the nets the centre devices and the inputs drive.
    One line a failing vector and rail; empty when the map is a symmetry."""
    s = lambda n: sigma.get(n, n)                       # noqa: E731
    centre = set((cell.image or {}).get("centre", []))
    outs = [r for o in cell.outputs for r in cell.rails.get(o, [o])]
    pairs = [tuple(cell.rails[o]) for o in cell.outputs if o in cell.rails]
    if not pairs:
        return [f"{cell.name}: no output rail pair for the map to exchange"]
    out = []
    for t, f in pairs:
        if s(t) != f:
            out.append(f"{cell.name}: the map sends {t} to {s(t)}, not to {f}")
    if centre:
        kept = [d for d in cell.devices if d.name not in centre]
        free = sorted(({n for d in cell.devices if d.name in centre for n in (d.d, d.g, d.s)}
                       | {p for p in cell.ports if p not in outs}) - POWER)
        inner = sorted({n for d in kept for n in (d.d, d.g, d.s)} - set(free) - set(outs) - POWER)
        sub = topology.Cell(cell.name, cell.style, cell.drive, free + outs + ["VDD", "VSS"],
                            free, outs, inner, {}, kept, [], {})
        runs = [(dict(zip(free, bits)), None) for bits in itertools.product((0, 1), repeat=len(free))]

        def settle(v, pre):
            return topology.switch_level(sub, v)
    else:
        logic = [p for p in cell.inputs if p != cell.clock]
        runs = []
        for values in fn.vectors(logic):
            pre = None
            if cell.clock:
                pre = topology._ports(cell, {**values, cell.clock: 0}, True)
            runs.append((topology._ports(cell, {**values, **({cell.clock: 1} if cell.clock else {})},
                                         False), pre))

        def settle(v, pre):
            init = topology.switch_level(cell, pre) if pre is not None else None
            return topology.switch_level(cell, v, init)
    for v, pre in runs:
        mv = {s(p): x for p, x in v.items()}
        if set(mv) != set(v):
            out.append(f"{cell.name}: the map sends driven nets {sorted(v)} to {sorted(mv)}")
            break
        mpre = {s(p): x for p, x in pre.items()} if pre is not None else None
        a, b = settle(v, pre), settle(mv, mpre)
        for t, f in pairs:
            for x, y in ((t, f), (f, t)):
                if a[x] != b[y]:
                    vec = " ".join(f"{k}={v[k]}" for k in sorted(v))
                    out.append(f"{cell.name}: at {vec}, {x} = {a[x]}, but {y} = {b[y]} under the "
                               "mapped vector")
    return out


def check(cell) -> Image | None:
    """of(cell), and the switch-level symmetry: a map that is not a symmetry of the network is
    a PlaceError naming the first vector where it fails."""
    img = of(cell)
    if img is not None:
        bad = symmetry_problems(cell, img.sigma)
        if bad:
            raise PlaceError(bad[0] + (f" (and {len(bad) - 1} more)" if len(bad) > 1 else ""))
    return img


def width_problem(img: Image, NS: int) -> str | None:
    """Why NS sites can't hold the image, or None. The axis is a column (a site boundary) when
    NS is even and a site's centre when it is odd: a device that is its own image needs its
    gate on the axis, so an odd width; every other imaged slice takes an even one, so that the
    axis column joins the two halves' contacts there."""
    if img.axis and NS % 2 == 0:
        return (f"{' '.join(img.axis)} {'is its' if len(img.axis) == 1 else 'are their'} own "
                f"image: its gate stands on the axis, which takes an odd number of sites, not {NS}")
    if not img.axis and NS % 2:
        return f"an imaged slice takes an even number of sites, so that its axis is a column; not {NS}"
    return None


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
