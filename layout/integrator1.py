# First integrator layout

import math
import re
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "integrator1.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
    "met3_label": (70, 5), "met3_pin": (70, 16),
}

# Routing pitches
SLOT = 0.6
COLUMN = 0.28
TRACK = 0.8
TRACK_WIDTH = 0.34

# Transistor geometry
SD = 0.29
FINGER_MAX = 12.0
DEVICE_GAP = 1.2

# MIM array
UNIT = 15.7
MARGIN = 0.14
CAP_GAP = 10.2
ROW_GAP = 2.0
FRAME = 1.5

# Unit map, top row first: a to h are the 1 pF pairs, P and N the 2.5 pF caps, D a dummy.
# Every pair is point-symmetric about the centre, and N is the point image of P, so every
# group has its centroid on the centre.
PAIRS = {
    "a": "cin_pk1", "b": "cin_tr1", "c": "cfb_pk1", "d": "cfb_tr1",
    "e": "cin_pk2", "f": "cin_tr2", "g": "cfb_pk2", "h": "cfb_tr2", "P": "cint_p", "N": "cint_n",
}
ARRAY = [
    "PaNcPdNbg",
    "NehfDfheP",
    "gbPdNcPaN",
]


# Nets that hold charge between sampling and transfer, whose columns get vss shields
SENSITIVE = re.compile(r"xnetwork_t(in|fb)_|sum_[ab]$|ota_in[pn]$")
# Bottom plates, which float while held, get shields where their columns run side by side
# down the MIM array's gaps
HELD_BOTTOM = re.compile(r"xnetwork_b(in|fb)_")


def grid(value):
    return round(value / 0.005) * 0.005


def slot_x(index):
    return index * SLOT + SLOT / 2


# Read the schematic

def read_subcircuits(paths):
    parts = {}
    for path in paths:
        lines = []
        for raw in path.read_text().splitlines():
            text = raw.split("$")[0].rstrip()
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            elif text and not text.startswith("*"):
                lines.append(text)
        current = None
        for line in lines:
            words = re.sub(r"\s*=\s*", "=", line).split()
            if words[0].lower() == ".subckt":
                current = parts[words[1]] = {"ports": words[2:], "elements": []}
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "xX":
                nodes = [w for w in words[1:] if "=" not in w]
                values = dict(w.split("=") for w in words[1:] if "=" in w)
                current["elements"].append((words[0], nodes[:-1], nodes[-1], values))
    return parts


def flatten(parts, name, nets=None, prefix=""):
    part = parts[name]
    nets = nets or {port: port for port in part["ports"]}
    found = []
    for element, nodes, model, values in part["elements"]:
        mapped = [nets.get(node, prefix + node) for node in nodes]
        if model.startswith("sky130_fd_pr__"):
            found.append((prefix + element, model.replace("sky130_fd_pr__", ""), mapped, values))
        else:
            inner = dict(zip(parts[model]["ports"], mapped))
            found += flatten(parts, model, inner, prefix + element + "_")
    return found


def fingers(values):
    width, count = float(values["w"]), int(values.get("nf", 0))
    if not count:
        count = math.ceil(width / FINGER_MAX - 1e-9)
        while abs(width / count - grid(width / count)) > 1e-6:
            count += 1
    return count, grid(width / count)


# Drawing

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("integrator1")
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(
            db.DBox(grid(min(x0, x1)), grid(min(y0, y1)), grid(max(x0, x1)), grid(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, name, x, y):
        self.top.shapes(self.index["met3_label"]).insert(db.DText(name, db.DTrans(db.DVector(grid(x), grid(y)))))


class Transistor:
    def __init__(self, name, model, nets, values):
        self.name, self.model = name, model
        self.drain, self.gate, self.source, self.body = nets
        self.length = float(values["l"])
        self.count, self.finger = fingers(values)
        self.width = self.count * (self.length + SD) + SD
        self.x0 = None

    @property
    def span(self):
        guarded = sum(bool(SENSITIVE.search(net)) for net in (self.drain, self.gate, self.source))
        return self.x0 - 0.75, max(self.x0 + self.width + 0.1, self.x0 + 2.0 + 1.2 * guarded)

    def straps(self, y0):
        top = y0 + self.finger
        return {"d": y0 - 0.55, "g": top + 0.35, "s": top + 1.05}

    def draw(self, draw, y0):
        x0, l, pitch = self.x0, self.length, self.length + SD
        x1, top = x0 + self.width, y0 + self.finger
        straps = self.straps(y0)
        draw.box("diff", x0, y0, x1, top)

        # gates joined by a bar above the diffusion, contacted at the left
        for finger in range(self.count):
            left = x0 + SD + finger * pitch
            draw.box("poly", left, y0 - 0.13, left + l, top + 0.5)
        draw.box("poly", x0 - 0.715, top + 0.2, x1 - SD, top + 0.5)
        draw.square("licon", x0 - 0.55, straps["g"], 0.17)
        draw.box("npc", x0 - 0.735, straps["g"] - 0.185, x0 - 0.365, straps["g"] + 0.185)
        draw.box("li", x0 - 0.635, straps["g"] - 0.18, x0 - 0.465, straps["g"] + 0.18)
        draw.square("mcon", x0 - 0.55, straps["g"], 0.17)
        left, right = self.span
        for y in straps.values():
            draw.box("met1", left, y - 0.2, right, y + 0.2)

        # sources up to their strap, drains down to theirs
        count = max(1, int((self.finger - 0.12 + 0.17) / 0.34))
        first = y0 + (self.finger - (count * 0.34 - 0.17)) / 2
        for region in range(self.count + 1):
            xc = x0 + SD / 2 + region * pitch
            for row in range(count):
                draw.box("licon", xc - 0.085, first + row * 0.34, xc + 0.085, first + row * 0.34 + 0.17)
            strap = straps["s" if region % 2 == 0 else "d"]
            low, high = first - 0.08, first + (count - 1) * 0.34 + 0.25
            draw.box("li", xc - 0.085, min(low, strap - 0.2), xc + 0.085, max(high, strap + 0.2))
            draw.square("mcon", xc, strap, 0.17)


def main():
    parts = read_subcircuits(sorted((ROOT / "design").glob("*.spice")))
    elements = flatten(parts, "integrator1")
    ports = parts["integrator1"]["ports"]
    draw = Drawing()
    used, guard_slots = set(), set()
    pins = []
    guarded = []

    def free(x0, x1):
        first, last = math.ceil((x0 - SLOT / 2) / SLOT), math.floor((x1 - SLOT / 2) / SLOT)
        return [index for index in range(first, last + 1) if index not in used]

    def shielded(net, array):
        return bool(SENSITIVE.search(net) or array and HELD_BOTTOM.search(net))

    def choose(x0, x1, nets, array=False):
        """Columns for the nets in the range, a sensitive one with a shield on each side, or None."""
        taken, guards, found = set(), set(), []
        for net in nets:
            for index in free(x0, x1):
                if index in taken or index in guards:
                    continue
                if shielded(net, array):
                    if any(side in used and side not in guard_slots or side in taken for side in (index - 1, index + 1)):
                        continue
                    guards |= {index - 1, index + 1}
                found.append(index)
                taken.add(index)
                break
            else:
                return None
        return found

    def take(index, net, y, above, array=False):
        assert index not in used
        used.add(index)
        pins.append((net, index, y, above))
        if shielded(net, array):
            for side in (index - 1, index + 1):
                assert side not in used or side in guard_slots, net
                used.add(side)
                guard_slots.add(side)
                guarded.append((side, net, y, above))

    mims = [e for e in elements if e[1] == "cap_mim_m3_1"]
    fets = [Transistor(*e) for e in elements if e[1] != "cap_mim_m3_1"]
    print(f"read {len(fets)} transistors and {len(mims)} MIM capacitors")

    # Sort transistors into rows: regular nfets, lvt nfets, pfets in one n-well
    rows = [
        [t for t in fets if t.model == "nfet_01v8"],
        [t for t in fets if t.model == "nfet_01v8_lvt"],
        [t for t in fets if t.model == "pfet_01v8"],
    ]
    assert sum(map(len, rows)) == len(fets), "unknown device model"
    for row in rows:
        for t in row:
            assert t.body == ("vdd" if t.model.startswith("pfet") else "vss"), t.name
    bases, y = [], 2.0
    for row in rows:
        bases.append(y)
        y += max(t.finger for t in row) + 1.25 + 4.0
    channel_y0 = y

    # Count the channel's nets
    nets = sorted({n for t in fets for n in (t.drain, t.gate, t.source)} | {n for m in mims for n in m[2]} | {"vss", "vdd"})
    track_of = {net: index for index, net in enumerate(nets)}
    # Every track lies between two vss shields, because a held top plate next to a moving
    # bottom plate or switch line over 300 um picks up 10 to 17 fF.
    channel_y1 = channel_y0 + (2 * len(nets) + 2) * TRACK
    track_y = {net: channel_y0 + (2 * index + 2) * TRACK for net, index in track_of.items()}
    shields = [channel_y0 + (2 * index + 1) * TRACK for index in range(len(nets) + 1)]
    print(f"channel of {len(nets)} nets from y = {channel_y0:.1f} to {channel_y1:.1f} um")

    # Place the MIM array above the channel
    plate = UNIT + 2 * MARGIN
    pitch_x, pitch_y = plate + CAP_GAP, plate + ROW_GAP
    array_x0, array_y0 = FRAME + 2.0, channel_y1 + FRAME + 4.0
    groups = {key: [m for m in mims if re.search(rf"x{stem}_\d$", m[0])] for key, stem in PAIRS.items()}
    for key, found in groups.items():
        assert len(found) == sum(line.count(key) for line in ARRAY), key

    def draw_unit(px, py, size, top_slot, bottom_slot, pad_y, tab_y):
        outer = size + 2 * MARGIN
        draw.box("met3", px, py, px + outer, py + outer)
        draw.box("capm", px + MARGIN, py + MARGIN, px + MARGIN + size, py + MARGIN + size)
        draw.box("met4", px + 0.3, py + 0.3, px + outer - 0.3, py + outer - 0.3)
        count = int((size - 0.6) / 0.8)
        start = (size - (count - 1) * 0.8) / 2
        for i in range(count):
            for j in range(count):
                draw.square("via3", px + MARGIN + start + i * 0.8, py + MARGIN + start + j * 0.8, 0.2)
        if top_slot is not None:
            x = slot_x(top_slot)
            draw.box("met4", x - 0.25, py + pad_y - 0.25, px + 0.5, py + pad_y + 0.25)
            draw.square("via3", x, py + pad_y, 0.2)
            draw.square("met3", x, py + pad_y, 0.5)
            draw.square("via2", x, py + pad_y, 0.2)
        if bottom_slot is not None:
            x = slot_x(bottom_slot)
            draw.box("met3", x - 0.25, py + tab_y - 0.25, px + 0.1, py + tab_y + 0.25)
            draw.square("via2", x, py + tab_y, 0.2)

    # inner units, two columns each in the gap on their left
    columns, lines = len(ARRAY[0]) + 2, len(ARRAY) + 2
    for column in range(1, columns - 1):
        px = array_x0 + column * pitch_x
        plates = []
        for line in range(1, lines - 1):
            key = ARRAY[len(ARRAY) - line][column - 1]
            plates.append(("vss", "vss") if key == "D" else tuple(groups[key].pop(0)[2][:2]))
        wanted = [top for top, _ in plates] + [bottom for _, bottom in plates]
        chosen = choose(px - CAP_GAP + 1.45, px - 1.45, wanted, array=True)
        assert chosen, f"gap left of column {column} is too narrow"
        for line, (top, bottom) in enumerate(plates, start=1):
            py = array_y0 + line * pitch_y
            top_slot, bottom_slot = chosen[line - 1], chosen[line - 1 + len(plates)]
            take(top_slot, top, py + 4.0, True, array=True)
            take(bottom_slot, bottom, py + 10.0, True, array=True)
            draw_unit(px, py, UNIT, top_slot, bottom_slot, 4.0, 10.0)

    # dummy ring, both plates tied to a met3 frame on vss
    fx0, fy0 = array_x0 - FRAME - 1.0, array_y0 - FRAME - 1.0
    fx1 = array_x0 + columns * pitch_x - CAP_GAP + FRAME + 1.0
    fy1 = array_y0 + lines * pitch_y - ROW_GAP + FRAME + 1.0
    for x0, y0, x1, y1 in ((fx0, fy0, fx1, fy0 + 1.0), (fx0, fy1 - 1.0, fx1, fy1),
                           (fx0, fy0, fx0 + 1.0, fy1), (fx1 - 1.0, fy0, fx1, fy1)):
        draw.box("met3", x0, y0, x1, y1)
    for column in range(columns):
        for line in range(lines):
            if 0 < column < columns - 1 and 0 < line < lines - 1:
                continue
            px, py = array_x0 + column * pitch_x, array_y0 + line * pitch_y
            draw_unit(px, py, UNIT, None, None, 0, 0)
            cx, cy = px + plate / 2, py + plate / 2
            if line == 0:
                edge = (cx - 1.0, fy0 + 0.2, cx + 1.0, py + 0.5)
                via = (cx, fy0 + 0.5)
            elif line == lines - 1:
                edge = (cx - 1.0, py + plate - 0.5, cx + 1.0, fy1 - 0.2)
                via = (cx, fy1 - 0.5)
            elif column == 0:
                edge = (fx0 + 0.2, cy - 1.0, px + 0.5, cy + 1.0)
                via = (fx0 + 0.5, cy)
            else:
                edge = (px + plate - 0.5, cy - 1.0, fx1 - 0.2, cy + 1.0)
                via = (fx1 - 0.5, cy)
            draw.box("met3", *edge)
            draw.box("met4", *edge)
            draw.square("via3", *via, 0.2)
    frame_slot = free(fx1 - CAP_GAP - 8.0, fx1 - 2.0)[0]
    draw.square("via2", slot_x(frame_slot), fy0 + 0.5, 0.2)
    take(frame_slot, "vss", fy0 + 0.5, True)

    # OTA capacitors in a column right of the frame
    ota_caps = [m for m in mims if not re.search(r"xnetwork_", m[0])]
    px = fx1 + 2.0 + CAP_GAP + 1.0
    py = array_y0
    for name, model, (top, bottom), values in ota_caps:
        size = float(values["w"])
        assert float(values["l"]) == size, name
        window = free(px - CAP_GAP - 1.0 + 1.45, px - 1.45)
        top_slot, bottom_slot = window[0], window[1]
        take(top_slot, top, py + 2.0, True)
        take(bottom_slot, bottom, py + 5.0, True)
        draw_unit(px, py, size, top_slot, bottom_slot, 2.0, 5.0)
        py += size + 2 * MARGIN + 3.0

    # Place each transistor row, nearest the channel first, where its three columns are free
    order = [2, 1, 0]
    for index in order:
        x = 2.0
        for t in rows[index]:
            wanted = [t.gate, t.source, t.drain]
            while True:
                t.x0 = x + 0.75
                window = choose(t.span[0] + 0.2, t.span[1] - 0.2, wanted)
                if window:
                    break
                x += SLOT
            straps = t.straps(bases[index])
            for key, slot, net in zip("gsd", window, wanted):
                take(slot, net, straps[key], False)
                draw.square("via1", slot_x(slot), straps[key], 0.15)
            x = t.span[1] + DEVICE_GAP - 0.85

    # Draw rows with their taps, implants and wells
    for index, row in enumerate(rows):
        y0 = bases[index]
        tall = max(t.finger for t in row)
        left, right = min(t.span[0] for t in row), max(t.span[1] for t in row)
        pfet = row[0].model.startswith("pfet")
        for t in row:
            t.draw(draw, y0)
        draw.box("tap", left, y0 - 1.6, right, y0 - 1.25)
        draw.box("li", left, y0 - 1.6, right, y0 - 1.25)
        draw.box("met1", left, y0 - 1.65, right, y0 - 1.2)
        x = left + 0.3
        while x < right - 0.3:
            draw.square("licon", x, y0 - 1.425, 0.17)
            draw.square("mcon", x, y0 - 1.425, 0.17)
            x += 0.6
        draw.box("nsdm" if pfet else "psdm", left - 0.2, y0 - 1.8, right + 0.2, y0 - 1.05)
        draw.box("psdm" if pfet else "nsdm", left, y0 - 0.2, right, y0 + tall + 0.2)
        if pfet:
            draw.box("nwell", left - 1.0, y0 - 2.1, right + 1.0, y0 + tall + 0.7)
        if row[0].model.endswith("lvt"):
            draw.box("lvtn", left, y0 - 0.4, right, y0 + tall + 0.4)
        rail = free(left + 0.2, right - 0.2)[-1]
        take(rail, "vdd" if pfet else "vss", y0 - 1.425, False)
        draw.square("via1", slot_x(rail), y0 - 1.425, 0.15)

    # Shields, tied to the vss track by a met2 spine left of every column
    spine = slot_x(-3)
    right = slot_x(max(used)) + 0.2
    for y in shields + [track_y["vss"]]:
        draw.box("met3", spine - 0.2, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
        draw.square("via2", spine, y, 0.2)
    draw.box("met2", spine - COLUMN / 2, shields[0] - 0.2, spine + COLUMN / 2, shields[-1] + 0.2)

    # Column shields, each tied to the shield track next to its net's track
    for side, net, y, above in guarded:
        x = slot_x(side)
        end = track_y[net] + (TRACK if above else -TRACK)
        draw.box("met2", x - COLUMN / 2, min(y, end) - 0.3, x + COLUMN / 2, max(y, end) + 0.3)
        draw.square("via2", x, end, 0.2)

    # Channel: a met3 track per net, a met2 column per pin
    for net in nets:
        mine = [p for p in pins if p[0] == net]
        if len(mine) < 2 and net not in ports:
            raise SystemExit(f"net {net} has a single pin")
        xs = [slot_x(p[1]) for p in mine]
        yt = track_y[net]
        draw.box("met3", min(xs) - 0.2, yt - TRACK_WIDTH / 2, max(xs) + 0.2, yt + TRACK_WIDTH / 2)
        for _, slot, yp, above in mine:
            x = slot_x(slot)
            if above:
                draw.box("met2", x - COLUMN / 2, yt - 0.2, x + COLUMN / 2, yp + 0.2)
            else:
                draw.box("met2", x - COLUMN / 2, yp - 0.2, x + COLUMN / 2, yt + 0.2)
            draw.square("via2", x, yt, 0.2)
        if net in ports:
            draw.box("met3_pin", min(xs) - 0.2, yt - TRACK_WIDTH / 2, max(xs) + 0.2, yt + TRACK_WIDTH / 2)
            draw.label(net, min(xs), yt)
    missing = set(ports) - set(nets)
    assert not missing, missing

    OUT.parent.mkdir(parents=True, exist_ok=True)
    draw.layout.write(str(OUT))
    box = draw.top.dbbox()
    print(f"wrote {OUT.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um, {len(pins)} pins")


if __name__ == "__main__":
    main()
