"""mcon cuts for the LEF abstract. Magic's lef write leaves the cuts out, and a router that does
not see them drops its own mcon next to a cell's, under mcon.2, wherever a pin has met1 over li1
(S of ne_mux2_1). Each cut of the .mag goes into the PORT of the pin whose li1 or met1 holds it,
and every other cut into OBS.
"""

import re

MAG_UNIT = 5  # nm, for magscale 1 2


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
            if len(words) < 5 or layer is None:
                raise LefCutError(f"unreadable RECT in PIN {pin}: '{line.strip()}'")
            shapes[pin].append((layer, tuple(_nm(value) for value in words[1:5])))
    return shapes


def inside(box, outer):
    return outer[0] <= box[0] and outer[1] <= box[1] and box[2] <= outer[2] and box[3] <= outer[3]


def owner(cut, shapes):
    pins = sorted(pin for pin, boxes in shapes.items()
                  if any(layer in ("li1", "met1") and inside(cut, box) for layer, box in boxes))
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
