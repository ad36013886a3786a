"""Fixed geometry of the placer: the shifter's well island, blocked tracks, and the builder calls of a layout."""

from gestep import template as template_module
from gestep.errors import GestepError
from gestep.pcells.draw import contact_rows, metal1_extent, row_span


def island(cell, t):
    """The VDDL island at the left end and the VDD tie past it, fixed from the rules, in nm."""
    finger = cell.island
    r = t.rule
    tie = r("Cnt.a") + 2 * r("Cnt.c")
    enclosure = r("Cnt.a") // 2 + r("Cnt.c")
    offset = r("Cnt.f") + r("Cnt.a") // 2
    y0, y1 = row_span("p", finger.width, t, low=True)
    spread = max(r("NW.c1"), r("NW.e1"))
    g = {"y0": y0, "y1": y1}
    g["tie"] = (t.island_left + r("NW.e1"), y0, t.island_left + r("NW.e1") + tie, y1)
    g["activ_left"] = g["tie"][2] + r("pSD.d1") + r("pSD.c")
    g["source"] = g["activ_left"] + enclosure
    g["gate"] = g["source"] + offset + finger.length // 2
    g["drain"] = g["gate"] + finger.length // 2 + offset
    g["activ_right"] = g["drain"] + enclosure
    g["well"] = (t.island_left, y0 - spread, g["activ_right"] + r("NW.c1"), y1 + spread)
    # the island's pSD runs up into the row's own, as a gap between them would break pSD.b
    g["psd"] = (g["activ_left"] - r("pSD.c"), y0 - r("pSD.i1"), g["activ_right"] + r("pSD.c"), t.psd_bottom)
    g["n_left"] = g["well"][2] + r("NW.d1")
    g["well_left"] = g["well"][2] + r("NW.b1")
    tie_left = g["well_left"] + r("NW.e1")
    g["vdd_tie"] = (tie_left, t.ntie_bottom, tie_left + tie, t.ntie_top)
    g["psd_gap"] = (g["vdd_tie"][0] - r("pSD.d1"), g["vdd_tie"][1] - r("pSD.d1"),
                    g["vdd_tie"][2] + r("pSD.d1"), g["vdd_tie"][3] + r("pSD.d1"))
    g["p_left"] = max(g["psd_gap"][2] + r("pSD.c"), g["vdd_tie"][2] + r("Act.b"))
    # the edge strip joins the VDD well over the island, so it is no floating well of its own
    g["bridge"] = g["well"][3] + r("NW.b1")

    # A P+ tie to VSS in the PWell left of the island, low enough to pass under the VDDL wire, so
    # that two shifters side by side keep every N+ Activ within LU.b of a substrate tie.
    # long enough for Act.d and pSD.k, and NW.f1 from the island
    rim = 2 * r("pSD.c1")
    length = max(-(-t.rules["Act.d"] * 1e6 // tie), -(-t.rules["pSD.k"] * 1e6 // (tie + rim)) - rim)
    length = -(-round(length) // t.grid) * t.grid
    right = t.island_left - r("NW.f1")
    g["vss_tie"] = (right - length, t.tie_end, right, t.tie_end + tie)
    tie_metal = contact_rows(g["vss_tie"][1], g["vss_tie"][3], t)[-1] + r("Cnt.a") // 2 + r("M1.c1")
    via_half = r("V1.a") // 2 + r("V1.c")

    # the VDDL trunk runs on the lowest track through the island's contacts, to a Via1 under the pin
    bottom, top = metal1_extent(y0, y1, t)
    g["track"] = next(k for k in range(template_module.TRACKS) if bottom <= t.track_y(k) <= top)
    g["pin_x"] = t.m2_track_x(template_module.VDDL_M2_TRACK)
    g["blocked"] = sorted(set(blocked("n", finger.width, t)) | {g["track"]})
    g["clear"] = g["source"] + r("Cnt.a") // 2 + r("M1.b") + r("M1.a") // 2

    checks = [
        ("island keeps NW.d1 to the n row of the flipped row below", g["well"][1] >= r("NW.d1") - t.n_activ_bottom),
        ("island keeps NW.b1 to the NWell of the flipped row above", g["well"][3] <= t.island_top),
        ("island keeps NW.b1 below the VDD well", t.nwell_bottom - g["well"][3] >= 0),
        ("island pSD keeps pSD.i1 above its gate", g["psd"][3] - y1 >= r("pSD.i1")),
        ("the bridge over the island is a legal NWell", t.nwell_top - g["bridge"] >= r("NW.a")),
        ("the island keeps NW.b to the island of a shifter mirrored below", 2 * g["well"][1] >= r("NW.b")),
        ("the VSS tie keeps NW.f1 to the island", g["well"][0] - g["vss_tie"][2] >= r("NW.f1")),
        ("the VSS tie keeps Act.b to a neighbour at the left edge", g["vss_tie"][0] >= t.activ_edge + r("Act.b")),
        ("the VSS tie keeps M1.b below a trunk on track 2",
         t.track_y(t.first_track) - via_half - tie_metal >= r("M1.b")),
        ("pSD keeps pSD.a below and above the VDD tie", min(g["psd_gap"][1] - t.psd_bottom,
                                                           t.nwell_top - g["psd_gap"][3]) >= r("pSD.a")),
        ("island pSD keeps pSD.d to the n row", g["n_left"] - g["psd"][2] >= r("pSD.d")),
        ("island device keeps Act.c past its gate", g["activ_right"] - g["gate"] - finger.length // 2 >= r("Act.c")),
        ("VDD tie lies in the VDD well", g["vdd_tie"][1] - t.nwell_bottom >= r("NW.e1")),
    ]
    failed = [name for name, ok in checks if not ok]
    if failed:
        raise GestepError(f"{cell.name}: the well island breaks: {'; '.join(failed)}")
    return g


def blocked(kind, width, t, low=False):
    """Tracks where a via-wide trunk would come within M1.b of a contact column's Metal1."""
    bottom, top = metal1_extent(*row_span(kind, width, t, low), t)
    half = t.rule("V1.a") // 2 + t.rule("V1.c")
    space = t.rule("M1.b")
    return [k for k in range(1, template_module.TRACKS)
            if t.track_y(k) - half - space < top and t.track_y(k) + half + space > bottom]


def pad_half(t):
    """Half the length of a gate contact's Metal1 pad, endcaps included."""
    return t.rule("Cnt.a") // 2 + t.rule("M1.c1")


def builder_calls(routing, values):
    """Builder calls, in um, for a routed placement."""
    t, cell, placement = routing.t, routing.cell, routing.placement
    um = lambda grid_units: round(grid_units * routing.t.grid / 1000, 3)
    nm_um = lambda value: round(value / 1000, 3)
    wire = t.rule("M1.a") // 2
    g = routing.island
    if g:
        calls = [("frame", {"psd": not cell.ties, "well_left": nm_um(g["well_left"]),
                            "bridge": nm_um(g["bridge"]), "psd_gap": [nm_um(x) for x in g["psd_gap"]]})]
    else:
        calls = [("frame", {"psd": not cell.ties})]
    if cell.ties:
        x0, x1 = um(placement.ties[0]), um(placement.ties[1])
        calls.append(("tap_strip", {"kind": "p", "x0": x0, "y0": nm_um(t.tie_end), "x1": x1,
                                    "y1": nm_um(t.ptie_top)}))
        calls.append(("tap_strip", {"kind": "n", "x0": x0, "y0": nm_um(t.ntie_bottom), "x1": x1,
                                    "y1": nm_um(t.ntie_top)}))
    wires = []
    pins = []
    column_nets = {}

    def trunk_y(trunk):
        return t.track_y(next(k for k, var in trunk["on"].items() if values[var.name]))

    def track_y(net, piece=None):
        trunks = routing.trunks[net]
        second = (len(trunks) == 2 and piece is not None and piece["choice"] is not None
                  and values[piece["choice"].name])
        return trunk_y(trunks[1 if second else 0])

    # columns by row and x, for the trunk that each one took
    placed = {(column["row"], column["x"].const): column for column in routing.columns}

    via_x = t.rule("V1.a") // 2 + t.rule("V1.c1")
    via_y = t.rule("V1.a") // 2 + t.rule("V1.c")
    via = t.rule("V1.a") // 2
    if g:
        finger = cell.island
        calls.append(("well", {"x0": nm_um(g["well"][0]), "y0": nm_um(g["well"][1]), "x1": nm_um(g["well"][2]),
                               "y1": nm_um(g["well"][3])}))
        calls.append(("implant", {"x0": nm_um(g["psd"][0]), "y0": nm_um(g["psd"][1]), "x1": nm_um(g["psd"][2]),
                                  "y1": nm_um(g["psd"][3])}))
        calls.append(("tap_strip", {"kind": "n", "x0": nm_um(g["tie"][0]), "y0": nm_um(g["tie"][1]),
                                    "x1": nm_um(g["tie"][2]), "y1": nm_um(g["tie"][3]), "rail": False}))
        calls.append(("stack", {"kind": "p", "w": nm_um(finger.width), "l": nm_um(finger.length),
                                "gates": [nm_um(g["gate"])], "contacts": [nm_um(g["source"]), nm_um(g["drain"])],
                                "left": nm_um(g["activ_left"]), "right": nm_um(g["activ_right"]), "low": True}))
        x0, y0, x1, y1 = g["vdd_tie"]
        calls.append(("tap_strip", {"kind": "n", "x0": nm_um(x0), "y0": nm_um(y0), "x1": nm_um(x1),
                                    "y1": nm_um(y1)}))
        x0, y0, x1, y1 = g["vss_tie"]
        calls.append(("tap_strip", {"kind": "p", "x0": nm_um(x0), "y0": nm_um(y0), "x1": nm_um(x1),
                                    "y1": nm_um(y1)}))
        column_nets[("n", routing.grid(g["drain"]))] = (finger.drain, finger.width)
        y = t.track_y(g["track"])
        body = cell.island_body
        wires.append((body, g["pin_x"] - via_x, y - via_y, g["source"] + wire, y + via_y))
        half = t.rule("Mn.a") // 2
        metal2 = [(g["pin_x"] - half, 0, g["pin_x"] + half, t.row_height)]
        vias = [(g["pin_x"] - via, y - via, g["pin_x"] + via, y + via)]
        pins.append((body, g["pin_x"] - half, 0, g["pin_x"] + half, t.row_height, "Metal2"))
    else:
        metal2, vias = [], []

    for kind, row in sorted(placement.rows.items()):
        count = len(row.order)
        start = 0
        for s in range(count):
            if s < count - 1 and row.share[s]:
                continue
            group = range(start, s + 1)
            contacts = [row.left[start]] + [row.right[k] for k in group if k == s or not row.bare[k]]
            finger = cell.fingers[row.order[start]]
            calls.append(("stack", {"kind": kind, "w": nm_um(finger.width), "l": nm_um(finger.length),
                                    "gates": [um(row.gx[k]) for k in group], "contacts": [um(x) for x in contacts],
                                    "left": um(row.activ_left[start]), "right": um(row.activ_right[s])}))
            for k in group:
                f = cell.fingers[row.order[k]]
                left_net, right_net = (f.source, f.drain) if not row.flips[f.name] else (f.drain, f.source)
                if k == start or not row.bare[k - 1]:
                    column_nets.setdefault((kind, row.left[k]), (left_net, f.width))
                if k == s or not row.bare[k]:
                    column_nets.setdefault((kind, row.right[k]), (right_net, f.width))
            start = s + 1

    for pad in routing.pads:
        x = pad["x"].const
        finger = cell.island if pad.get("island") else cell.fingers[pad["fingers"][0]]
        y = t.track_y(pad["track"])
        half = finger.length // 2
        if pad["row"] == "both":
            poly = (x * routing.t.grid - half, t.n_activ_top, x * routing.t.grid + half, t.p_activ_bottom)
        elif pad["row"] == "n":
            poly = (x * routing.t.grid - half, t.n_activ_top, x * routing.t.grid + half, y)
        else:
            poly = (x * routing.t.grid - half, y, x * routing.t.grid + half, t.p_activ_bottom)
        calls.append(("poly", {"x0": nm_um(poly[0]), "y0": nm_um(poly[1]), "x1": nm_um(poly[2]),
                               "y1": nm_um(poly[3])}))
        calls.append(("gate_contact", {"x": um(x), "y": nm_um(y), "l": nm_um(finger.length)}))
        net = pad["net"]
        target = track_y(net, pad)
        if target != y:
            low, high = sorted((y, target))
            wires.append((net, x * routing.t.grid - wire, low - wire, x * routing.t.grid + wire, high + wire))

    for (kind, x), (net, width) in sorted(column_nets.items()):
        low = g is not None and kind == "n" and x == routing.grid(g["drain"]) and net == cell.island.drain
        bottom, top = metal1_extent(*row_span("p" if low else kind, width, t, low), t)
        xc = x * routing.t.grid
        if net == "VSS":
            wires.append((net, xc - wire, 0, xc + wire, bottom))
        elif net == "VDD":
            wires.append((net, xc - wire, top, xc + wire, t.row_height))
        else:
            y = track_y(net, placed.get((kind, x)))
            if y + wire > top:
                wires.append((net, xc - wire, top, xc + wire, y + wire))
            elif y - wire < bottom:
                wires.append((net, xc - wire, y - wire, xc + wire, bottom))

    # trunks that carry a Via1 take its height along their length, so no notch forms at the pad
    fat = set()
    for net in routing.landing:
        fat.add(routing.trunks[net][0]["tag"])
    for net, (jump, index) in routing.jump.items():
        if values[jump.name]:
            fat.update(trunk["tag"] for trunk in routing.trunks[net])
    for net in cell.nets:
        for trunk in routing.trunks[net]:
            if not values[trunk["used"].name]:
                continue
            y = trunk_y(trunk)
            lo, hi = values[trunk["lo"].name] * routing.t.grid, values[trunk["hi"].name] * routing.t.grid
            half = via_y if trunk["tag"] in fat else wire
            wires.append((net, lo - wire, y - half, hi + wire, y + half))
        if net in routing.landing:
            y = track_y(net)
            x = t.m2_track_x(values[routing.landing[net].name])
            pins.append((net, x - via_x, y - via_y, x + via_x, y + via_y, "Metal1"))

    # Metal2 jumpers: Via1 on both trunks, long enough for Mn.d
    half = t.rule("Mn.a") // 2
    enclose = t.rule("M2.c1")
    least = -(-round(t.rules["Mn.d"] * 1e6) // t.rule("Mn.a"))
    for net, (jump, index) in routing.jump.items():
        if not values[jump.name]:
            continue
        x = t.m2_track_x(values[index.name])
        ys = sorted(trunk_y(trunk) for trunk in routing.trunks[net])
        for y in ys:
            vias.append((x - via, y - via, x + via, y + via))
        y0, y1 = ys[0] - via - enclose, ys[1] + via + enclose
        grow = max(0, least - (y1 - y0))
        grow += grow % (2 * routing.t.grid)
        metal2.append((x - half, y0 - grow // 2, x + half, y1 + grow // 2))

    for net, x0, y0, x1, y1 in wires:
        calls.append(("metal1", {"net": net, "x0": nm_um(x0), "y0": nm_um(y0), "x1": nm_um(x1), "y1": nm_um(y1)}))
    for x0, y0, x1, y1 in metal2:
        calls.append(("metal2", {"net": "", "x0": nm_um(x0), "y0": nm_um(y0), "x1": nm_um(x1), "y1": nm_um(y1)}))
    for x0, y0, x1, y1 in vias:
        calls.append(("via1", {"x0": nm_um(x0), "y0": nm_um(y0), "x1": nm_um(x1), "y1": nm_um(y1)}))
    for net, x0, y0, x1, y1, layer in pins:
        arguments = {"net": net, "x0": nm_um(x0), "y0": nm_um(y0), "x1": nm_um(x1), "y1": nm_um(y1)}
        if layer != "Metal1":
            arguments["layer"] = layer
        calls.append(("pin", arguments))
    return calls
