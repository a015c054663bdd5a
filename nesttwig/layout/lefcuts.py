"""mcon cuts for the LEF abstract. Magic's lef write leaves the cuts out, and a router that does
not see them drops its own mcon next to a cell's, under mcon.2, wherever a pin has met1 over li1
(S of ne_mux2_1). Each cut of the .mag goes into the PORT of the pin whose li1 or met1 holds it,
and every other cut into OBS.
"""

import re

MAG_UNIT = 5  # nm, for magscale 1 2
RECT = re.compile(r"RECT( -?[0-9]+(\.[0-9]+)?){4} ;")


class LefCutError(Exception):
    pass


def mag_cuts(text, path="the .mag"):
    """The viali (mcon) boxes of a .mag file, in nm."""
    if not re.search(r"^magscale 1 2$", text, re.MULTILINE):
        raise LefCutError(f"{path}: not at magscale 1 2")
    cuts, layer = [], None
    for line in text.splitlines():
        heading = re.match(r"<< (\S+) >>", line)
        if heading:
            layer = heading.group(1)
        elif layer == "viali" and line.startswith("rect "):
            values = line.split()[1:]
            if len(values) != 4:
                raise LefCutError(f"{path}: unreadable viali line '{line}'")
            cuts.append(tuple(int(value) * MAG_UNIT for value in values))
    return cuts


def _nm(text):
    return round(float(text) * 1000)


def pin_shapes(lef):
    """{pin: [(layer, box in nm)]} of every PORT in a LEF abstract."""
    shapes, pin, layer = {}, None, None
    for line in lef.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            pin, layer = words[1], None
            shapes[pin] = []
        elif pin and words[:2] == ["END", pin]:
            pin = None
        elif pin and words[:1] == ["LAYER"]:
            layer = words[1]
        elif pin and words[:1] == ["RECT"]:
            if layer is None or not RECT.fullmatch(" ".join(words)):
                raise LefCutError(f"unreadable RECT in PIN {pin}: '{line.strip()}'")
            shapes[pin].append((layer, tuple(_nm(value) for value in words[1:5])))
    return shapes


def covered(box, boxes):
    """Whether the boxes together cover box. Magic splits a pin's metal into many RECTs, so a cut
    can sit on two of them and inside neither; each 5 nm square of the cut is tried."""
    x1, y1, x2, y2 = box
    return all(any(bx1 <= x < bx2 and by1 <= y < by2 for bx1, by1, bx2, by2 in boxes)
               for x in range(x1, x2, MAG_UNIT) for y in range(y1, y2, MAG_UNIT))


def owner(cut, shapes):
    pins = sorted(pin for pin, boxes in shapes.items()
                  if any(covered(cut, [box for shape_layer, box in boxes if shape_layer == layer])
                         for layer in ("li1", "met1")))
    if len(pins) > 1:
        raise LefCutError(f"mcon {cut} lies in the pins {', '.join(pins)}")
    return pins[0] if pins else None


def rects(cuts, indent):
    return [f"{indent}RECT {x1 / 1000:.3f} {y1 / 1000:.3f} {x2 / 1000:.3f} {y2 / 1000:.3f} ;"
            for x1, y1, x2, y2 in sorted(cuts)]


def add_cuts(lef, cuts):
    """The LEF text with each cut in its pin's PORT or in OBS."""
    shapes = pin_shapes(lef)
    owned, loose = {}, []
    for cut in cuts:
        pin = owner(cut, shapes)
        (owned.setdefault(pin, []) if pin else loose).append(cut)

    lines, out = lef.splitlines(), []
    pin, in_port, obs_done, macro = None, False, False, None
    for line in lines:
        words = line.split()
        if words[:1] == ["MACRO"]:
            macro = words[1]
        elif words[:1] == ["PIN"]:
            pin = words[1]
        elif words[:1] == ["PORT"]:
            in_port = True
        elif in_port and words == ["END"]:
            if pin in owned:
                out += ["      LAYER mcon ;", *rects(owned.pop(pin), "        ")]
            in_port = False
        elif words[:1] == ["OBS"] and loose:
            out += [line, "      LAYER mcon ;", *rects(loose, "        ")]
            obs_done = True
            continue
        elif macro and words == ["END", macro]:
            if loose and not obs_done:
                out += ["  OBS", "      LAYER mcon ;", *rects(loose, "        "), "  END"]
            macro = None
        out.append(line)
    if owned:
        raise LefCutError(f"no PORT to hold the cuts of {', '.join(sorted(owned))}")
    return "\n".join(out) + "\n"
