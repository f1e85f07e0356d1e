"""Tap rings around groups, tap strips across them, and the substrate ring around a cell."""

from .geometry import CONTACT, CONTACT_INSET, RING_WIDTH, TIE_OFFSET, TRACK_WIDTH, VIA1, VIA1_PAD, VIA2, VIA2_PAD, Rect


def _ring(out, vias, box, diffusion, contact):
    """A tap ring whose outer edge is box, with li on top and contacts along each side."""
    w = RING_WIDTH
    sides = [Rect(box.x0, box.y0, box.x1, box.y0 + w), Rect(box.x0, box.y1 - w, box.x1, box.y1),
             Rect(box.x0, box.y0, box.x0 + w, box.y1), Rect(box.x1 - w, box.y0, box.x1, box.y1)]
    for side in sides:
        out.paint(diffusion, side)
    inset = (w - CONTACT) // 2
    for side in sides:
        out.paint("li", Rect(side.x0 + inset, side.y0 + inset, side.x1 - inset, side.y1 - inset))
    for k, side in enumerate(sides):
        if k < 2:
            strip = Rect(side.x0 + CONTACT_INSET, side.y0 + inset, side.x1 - CONTACT_INSET, side.y1 - inset)
        else:
            strip = Rect(side.x0 + inset, side.y0 + CONTACT_INSET, side.x1 - inset, side.y1 - CONTACT_INSET)
        if strip.width >= CONTACT and strip.height >= CONTACT:
            vias.paint(contact, strip)

    # ties at the lower corners, reached by the vss or vdda stubs
    for cx in (box.x0 + w // 2, box.x1 - w // 2):
        cy = box.y0 + w // 2
        out.paint("li", Rect(cx - w // 2, cy - w // 2, cx + w // 2, cy + w // 2))
        out.paint("m1", Rect(cx - 115, cy - 145, cx + 115, cy + 145))
        vias.paint("mcon", Rect(cx - 85, cy - 85, cx + 85, cy + 85))


def _guard(out, vias, box, ties):
    """A substrate tap ring whose outer edge is box, with li and metal1 closed over it.

    Ties are (x, edge) where a metal3 wire of the ring's net crosses the bottom or top side.
    """
    _ring(out, vias, box, "mvpsd", "mvpsc")
    w = RING_WIDTH
    sides = [Rect(box.x0, box.y0, box.x1, box.y0 + w), Rect(box.x0, box.y1 - w, box.x1, box.y1),
             Rect(box.x0, box.y0, box.x0 + w, box.y1), Rect(box.x1 - w, box.y0, box.x1, box.y1)]
    for side in sides:
        out.paint("m1", side)

    # mcon over the licon strips, so that no point of the ring is far from either
    inset = (w - CONTACT) // 2
    for k, side in enumerate(sides):
        if k < 2:
            strip = Rect(side.x0 + CONTACT_INSET, side.y0 + inset, side.x1 - CONTACT_INSET, side.y1 - inset)
        else:
            strip = Rect(side.x0 + inset, side.y0 + CONTACT_INSET, side.x1 - inset, side.y1 - CONTACT_INSET)
        vias.paint("mcon", strip)

    # via2 on the crossing wire, via1 beside it on the ring
    for x, edge in ties:
        y = box.y0 + w // 2 if edge == "bottom" else box.y1 - w // 2
        out.paint("m2", Rect(x - VIA2_PAD, y - TRACK_WIDTH // 2, x + TIE_OFFSET + VIA1_PAD, y + TRACK_WIDTH // 2))
        vias.paint("via2", Rect(x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2))
        vias.paint("via1", Rect(x + TIE_OFFSET - VIA1 // 2, y - VIA1 // 2, x + TIE_OFFSET + VIA1 // 2, y + VIA1 // 2))


def _strip(out, vias, box, diffusion, contact):
    """A horizontal tap joined to both sides of its ring."""
    inset = (RING_WIDTH - CONTACT) // 2
    out.paint(diffusion, box)
    out.paint("li", Rect(box.x0 + inset, box.y0 + inset, box.x1 - inset, box.y1 - inset))
    strip = Rect(box.x0 + CONTACT_INSET, box.y0 + inset, box.x1 - CONTACT_INSET, box.y1 - inset)
    if strip.width >= CONTACT:
        vias.paint(contact, strip)
