from pathlib import Path

import gdstk

from thorn_timer.layout.layers import LABEL_LAYERS, LAYERS, LEF_NAMES, PIN_LAYERS

DBU = 1e-9


def write_gds(name, shapes, path):
    library = gdstk.Library("thorn_timer", unit=1e-6, precision=DBU)
    _gds_cell(library, name, shapes, {})
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def _um(value):
    return f"{value / 1000:.3f}"


def _rect(box):
    return "RECT " + " ".join(_um(v) for v in box) + " ;"


def lef(cell, drawn):
    """A LEF abstract: every port's pin on its own metal with the shapes of that metal that overlap it, and every
    other metal shape under OBS."""
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', f"MACRO {cell.name}", "  CLASS BLOCK ;",
             f"  FOREIGN {cell.name} 0 0 ;", "  ORIGIN 0 0 ;", f"  SIZE {_um(drawn.width)} BY {_um(drawn.height)} ;"]
    pinned = {}
    for port in cell.ports:
        layer, box = ("met1", drawn.rails[port.name]) if port.name in drawn.rails else ("met2", drawn.tracks[port.name])
        boxes = [box] + [other for other in drawn.shapes.rects.get(layer, []) if other != box and _overlap(box, other)]
        pinned.setdefault(layer, []).extend(boxes)
        direction = {"power": "INOUT", "ground": "INOUT"}.get(port.direction, port.direction.upper())
        use = {"power": "POWER", "ground": "GROUND"}.get(port.direction, "SIGNAL")
        lines += [f"  PIN {port.name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", f"      LAYER {LEF_NAMES[layer]} ;", *(f"        {_rect(each)}" for each in boxes), "    END",
                  f"  END {port.name}"]
    lines.append("  OBS")
    for layer in ("li", "met1", "met2", "met3", "met4"):
        boxes = [box for box in drawn.shapes.rects.get(layer, []) if box not in pinned.get(layer, [])]
        if boxes:
            lines.append(f"    LAYER {LEF_NAMES[layer]} ;")
            lines += [f"      {_rect(box)}" for box in boxes]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def _overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def _gds_cell(library, name, shapes, made):
    cell = library.new_cell(name)
    for layer, boxes in shapes.rects.items():
        number, datatype = PIN_LAYERS[layer[:-4]] if layer.endswith(".pin") else LAYERS[layer]
        for x0, y0, x1, y1 in boxes:
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))
    for layer, text, x, y in shapes.labels:
        number, datatype = PIN_LAYERS[layer]
        cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=datatype))
    for layer, text, x, y in shapes.names:
        number, datatype = LABEL_LAYERS[layer]
        cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=datatype))
    made[name] = cell
    return cell


def _gds_block(library, name, block, made):
    cell = _gds_cell(library, name, block.shapes, made)
    for item in block.placed:
        child = item.cell.cell.name
        if child not in made:
            if hasattr(item.drawn, "placed"):
                _gds_block(library, child, item.drawn, made)
            else:
                _gds_cell(library, child, item.drawn.shapes, made)
        width, height = item.drawn.width / 1000, item.drawn.height / 1000
        x, y = item.x / 1000, item.y / 1000
        origin, rotation, reflect = {"": ((x, y), 0, False), "x": ((x, y + height), 0, True),
                                     "y": ((x + width, y), 3.141592653589793, True),
                                     "xy": ((x + width, y + height), 3.141592653589793, False)}[item.mirror]
        cell.add(gdstk.Reference(made[child], origin, rotation, x_reflection=reflect))
    return cell


def write_block_gds(name, block, path):
    """A GDS of a block: its own routes and pins, and a reference to each child's cell."""
    library = gdstk.Library("thorn_timer", unit=1e-6, precision=DBU)
    _gds_block(library, name, block, {})
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def block_lef(cell, block):
    """A LEF abstract of a block: each port's met3 pin at its edge, the routes on met3 and met4 under OBS, and
    one OBS box over the whole block on each metal below, which the children fill."""
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', f"MACRO {cell.name}", "  CLASS BLOCK ;",
             f"  FOREIGN {cell.name} 0 0 ;", "  ORIGIN 0 0 ;", f"  SIZE {_um(block.width)} BY {_um(block.height)} ;"]
    pins = set()
    for port in cell.ports:
        layer, box = block.pins[port.name]
        pins.add((layer, box))
        direction = {"power": "INOUT", "ground": "INOUT"}.get(port.direction, port.direction.upper())
        use = {"power": "POWER", "ground": "GROUND"}.get(port.direction, "SIGNAL")
        lines += [f"  PIN {port.name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  f"      LAYER {LEF_NAMES[layer]} ;", f"        {_rect(box)}", "    END", f"  END {port.name}"]
    lines.append("  OBS")
    whole = (0, 0, block.width, block.height)
    for layer in ("li", "met1", "met2"):
        lines += [f"    LAYER {LEF_NAMES[layer]} ;", f"      {_rect(whole)}"]
    for layer in ("met3", "met4"):
        boxes = [box for box in block.shapes.rects.get(layer, []) if (layer, box) not in pins]
        for item in block.placed:
            boxes += [item.place(box) for box in item.drawn.shapes.rects.get(layer, [])]
        if boxes:
            lines.append(f"    LAYER {LEF_NAMES[layer]} ;")
            lines += [f"      {_rect(box)}" for box in boxes]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
