"""onp_rca8: 8-bit ripple-carry adder, onp_fa28 tiled at the bit pitch between two end-caps.

The array's pins lie over the slices' own wires, each drawn in the top cell too, where
sign-off reads a port's label. The rail pins lie over the end-caps only, so the rails between
them are the slices' own and a gap that they leave stays a gap."""

from onpitch import spec
from onpitch.pcells.draw import nm
from onpitch.pcells.slice import slice_tracks

BITS = 8
PIECE = "onp_fa28"

FULL_SWING_INPUTS = ()


def draw(cell):
    origins = cell.tile(PIECE, BITS)
    paint = cell.paint
    tracks = slice_tracks(spec.current().template["slice"]["bit_pitch_sites"])

    # Each slice's buses carry their bit's pins
    for bit, x in enumerate(origins):
        for name, wire in tracks.buses.items():
            paint.pin(wire.layer, f"{name}[{bit}]", x + wire.x1, wire.y1, x + wire.x2, wire.y2)

    # CI and CO on the end-caps' carry at the array's outer edges
    carry = spec.current().template["carry"]
    half = nm(carry["width_um"]) // 2
    length = nm(carry["pin_length_um"])
    y = tracks.carry_y
    paint.pin(carry["layer"], carry["in_pin"], 0, y - half, length, y + half)
    paint.pin(carry["layer"], carry["out_pin"], cell.width - length, y - half, cell.width, y + half)

    # Rail pins over both end-caps
    endcap = origins[0]
    for wire in tracks.rails:
        paint.pin(wire.layer, wire.name, 0, wire.y1, endcap, wire.y2)
        paint.pin(wire.layer, wire.name, cell.width - endcap, wire.y1, cell.width, wire.y2)
