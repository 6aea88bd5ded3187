#!/usr/bin/env python3
# Pin table from a GDS
import struct
import sys
from pathlib import Path

METALS = {67: "li", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}
PIN = 16
LABEL = 5
BOUNDARY_LAYER = (235, 4)
SIDES = ("left", "right", "top", "bottom")
TOLERANCE = 0.0005

# GDSII record types
BGNSTR, STRNAME, ENDSTR = 0x05, 0x06, 0x07
ELEMENTS = {0x08: "boundary", 0x09: "path", 0x0A: "sref", 0x0B: "aref", 0x0C: "text", 0x15: "node", 0x2D: "box"}
UNITS, ENDLIB = 0x03, 0x04
LAYER, DATATYPE, XY, ENDEL, SNAME, TEXTTYPE, STRING = 0x0D, 0x0E, 0x10, 0x11, 0x12, 0x16, 0x19


class PinError(Exception):
    pass


def real8(data):
    # GDSII eight-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa
    sign = -1.0 if data[0] & 0x80 else 1.0
    exponent = (data[0] & 0x7F) - 64
    mantissa = int.from_bytes(data[1:8], "big") / 2 ** 56
    return sign * mantissa * 16.0 ** exponent


def records(blob):
    position = 0
    while position < len(blob):
        if position + 4 > len(blob):
            raise PinError(f"truncated record header at byte {position}")
        length, kind = struct.unpack(">HB", blob[position:position + 3])
        if length < 4 or position + length > len(blob):
            raise PinError(f"bad record length {length} at byte {position}")
        yield kind, blob[position + 4:position + length]
        position += length
        if kind == ENDLIB:
            return
    raise PinError("no ENDLIB record, so the file is cut short")


def read_gds(path):
    # Structures with their elements, coordinates in um
    blob = Path(path).read_bytes()
    if len(blob) < 4 or blob[2] != 0x00:
        raise PinError(f"{path} is not a GDSII file")
    scale = None
    structures = {}
    current = None
    element = None
    for kind, data in records(blob):
        if kind == UNITS:
            scale = real8(data[8:16]) * 1e6
        elif kind == BGNSTR:
            current = {"elements": [], "references": []}
        elif kind == STRNAME:
            structures[data.rstrip(b"\0").decode()] = current
        elif kind == ENDSTR:
            current = None
        elif kind in ELEMENTS:
            if current is None:
                raise PinError("an element lies outside any structure")
            element = {"kind": ELEMENTS[kind]}
        elif kind == ENDEL:
            if element["kind"] == "sref" or element["kind"] == "aref":
                current["references"].append(element["name"])
            else:
                current["elements"].append(element)
            element = None
        elif element is not None:
            if kind == LAYER:
                element["layer"] = struct.unpack(">h", data)[0]
            elif kind in (DATATYPE, TEXTTYPE):
                element["datatype"] = struct.unpack(">h", data)[0]
            elif kind == XY:
                if scale is None:
                    raise PinError("coordinates come before the UNITS record")
                values = struct.unpack(f">{len(data) // 4}i", data)
                element["points"] = [(values[index] * scale, values[index + 1] * scale)
                                     for index in range(0, len(values), 2)]
            elif kind == SNAME:
                element["name"] = data.rstrip(b"\0").decode()
            elif kind == STRING:
                element["text"] = data.rstrip(b"\0").decode()
    if not structures:
        raise PinError(f"{path} holds no structure")
    return structures


def top_cell(structures, stem):
    # The structure that nothing references, or the one named after the file
    referenced = {name for structure in structures.values() for name in structure["references"]}
    tops = [name for name in structures if name not in referenced]
    if len(tops) == 1:
        return tops[0]
    if stem in tops:
        return stem
    raise PinError(f"top cells {' '.join(tops) or 'none'}, and none is named {stem}")


def bounding_box(points):
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return min(xs), min(ys), max(xs), max(ys)


def side_of(pin, boundary):
    # The side the pin lies along, among those it touches
    x1, y1, x2, y2 = pin
    touched = {"left": abs(x1 - boundary[0]) <= TOLERANCE, "right": abs(x2 - boundary[2]) <= TOLERANCE,
               "bottom": abs(y1 - boundary[1]) <= TOLERANCE, "top": abs(y2 - boundary[3]) <= TOLERANCE}
    along = ("bottom", "top", "left", "right") if x2 - x1 >= y2 - y1 else ("left", "right", "bottom", "top")
    for side in along:
        if touched[side]:
            return side
    return None


def pin_rows(path):
    structures = read_gds(path)
    name = top_cell(structures, Path(path).stem)
    elements = structures[name]["elements"]

    # Find the boundary
    boundaries = [bounding_box(element["points"]) for element in elements
                  if element["kind"] == "boundary"
                  and (element.get("layer"), element.get("datatype")) == BOUNDARY_LAYER]
    if len(boundaries) != 1:
        raise PinError(f"top cell {name} has {len(boundaries)} boundary shapes on "
                       f"{BOUNDARY_LAYER[0]}/{BOUNDARY_LAYER[1]}, not one")
    boundary = boundaries[0]

    # Match each label to the pin shape under it
    pins = [(element["layer"], bounding_box(element["points"])) for element in elements
            if element["kind"] == "boundary" and element.get("layer") in METALS and element.get("datatype") == PIN]
    labels = [element for element in elements
              if element["kind"] == "text" and element.get("layer") in METALS and element.get("datatype") == LABEL]
    if not labels:
        raise PinError(f"top cell {name} has no labels on a metal")
    used = set()
    rows = []
    for label in labels:
        x, y = label["points"][0]
        under = [index for index, (layer, box) in enumerate(pins)
                 if layer == label["layer"] and box[0] <= x <= box[2] and box[1] <= y <= box[3]]
        if not under:
            raise PinError(f"label {label['text']} at ({x:.3f}, {y:.3f}) has no pin shape on "
                           f"{METALS[label['layer']]}")
        used.update(under)
        layer, box = pins[under[0]]
        side = side_of(box, boundary)
        if side is None:
            raise PinError(f"port {label['text']} at ({x:.3f}, {y:.3f}) does not reach the boundary")
        if side in ("left", "right"):
            offset = (box[1] + box[3]) / 2 - boundary[1]
            width = box[3] - box[1]
        else:
            offset = (box[0] + box[2]) / 2 - boundary[0]
            width = box[2] - box[0]
        rows.append((label["text"], side, offset, width, METALS[layer]))
    loose = [pins[index] for index in range(len(pins)) if index not in used]
    if loose:
        layer, box = loose[0]
        raise PinError(f"pin shape on {METALS[layer]} at ({box[0]:.3f}, {box[1]:.3f}) has no label")
    rows.sort(key=lambda row: (SIDES.index(row[1]), row[2]))
    return name, boundary, rows


def table(path, name, boundary, rows):
    width = boundary[2] - boundary[0]
    height = boundary[3] - boundary[1]
    lines = [f"Generated by scripts/pin_table.py from {path} (top cell {name}, {width:.2f} by {height:.2f} um). "
             "Each offset runs along its side from the lower-left corner to the middle of the pin, "
             "and width is the pin's extent along that side.",
             "",
             "| port | side | offset (um) | width (um) | layer |",
             "|---|---|---|---|---|"]
    for port, side, offset, extent, layer in rows:
        lines.append(f"| {port} | {side} | {offset:.2f} | {extent:.2f} | {layer} |")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) not in (2, 3):
        print("usage: pin_table.py LAYOUT.gds [TABLE.md]", file=sys.stderr)
        return 2
    path = sys.argv[1]
    print(f"reading {path}", file=sys.stderr)
    try:
        name, boundary, rows = pin_rows(path)
    except (OSError, PinError, struct.error, UnicodeDecodeError, KeyError, IndexError) as error:
        print(f"pin_table: {error}", file=sys.stderr)
        return 1
    print(f"top cell {name}, {len(rows)} pins", file=sys.stderr)
    text = table(path, name, boundary, rows)
    if len(sys.argv) == 3:
        Path(sys.argv[2]).write_text(text)
        print(f"wrote {sys.argv[2]}", file=sys.stderr)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
