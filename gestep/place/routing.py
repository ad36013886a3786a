"""The routing model of one fixed placement: Metal1 trunks, second trunks with Metal2 jumpers, the trunk that
each piece hangs on, and each port's Metal2 track."""

from gestep import template as template_module
from gestep.errors import GestepError
from gestep.place import geometry
from gestep.place.model import Linear, Model, lin
from gestep.pcells.draw import contact_rows
from gestep.place.netlist import BODIES, on_grid

ONE, NONE = Linear({}, 1), Linear({})


def constant(linear, value):
    return not linear.terms and linear.const == value


def at(x):
    """A position as an expression: a number of grid units, or a model variable."""
    return x if isinstance(x, Linear) else Linear({}, x) if isinstance(x, int) else lin(x)


class RoutingModel:
    def __init__(self, cell, placement, t=None, metal2=False, model=None, max_sites=None):
        """Route a placement; with model and max_sites, the placement's positions are expressions of that
        model's variables, and the routing constraints join it."""
        self.cell = cell
        self.placement = placement
        self.metal2 = metal2
        self.t = t or template_module.get()
        self.model = model or Model()
        self.island = geometry.island(cell, self.t) if cell.island else None
        site = self.grid(self.t.site_width)
        if model is None:
            self.max_sites = placement.sites
            self.width = Linear({}, placement.sites * site)
        else:
            self.max_sites = max_sites
            self.width = lin(placement.sites, site)
        self.limit = self.max_sites * site
        self.x_vars = []
        self.pieces_from_placement()
        self.build_routing(self.limit, self.width)
        if model is None:
            self.build_objective()

    def grid(self, value_nm):
        return on_grid(value_nm, self.t.grid)

    def rule(self, name):
        return self.grid(self.t.rule(name))

    def pieces_from_placement(self):
        """Contact columns and gate pads of the placement, each at a fixed x."""
        t, cell, placement = self.t, self.cell, self.placement
        self.columns = []
        self.pads = []
        for kind, row in sorted(placement.rows.items()):
            count = len(row.order)
            for s in range(count):
                finger = cell.fingers[row.order[s]]
                flipped = row.flips[finger.name]
                left_net, right_net = (finger.source, finger.drain) if not flipped else (finger.drain, finger.source)
                sides = [("right", row.right[s], right_net, s < count - 1 and row.bare[s])]
                # the left column after a shared gap is the right column before it
                if s == 0 or not row.share[s - 1]:
                    sides.insert(0, ("left", row.left[s], left_net, False))
                for side, x, net, gone in sides:
                    if gone:
                        continue
                    self.columns.append(self.column(f"{kind}_{s}_{side}", kind, at(x), net, finger.width))
        paired = set()
        for n_name, p_name in placement.pairs:
            paired.update((n_name, p_name))
            finger = cell.fingers[n_name]
            self.pads.append({"name": f"pad_{n_name}", "row": "both", "x": at(self.gate(n_name)),
                              "half": geometry.pad_half(t), "track": template_module.SHARED_GATE_TRACK,
                              "net": finger.gate, "fingers": (n_name, p_name)})
        for name in sorted(cell.fingers):
            if name in paired:
                continue
            finger = cell.fingers[name]
            track = template_module.N_GATE_TRACK if finger.kind == "n" else template_module.P_GATE_TRACK
            self.pads.append({"name": f"pad_{name}", "row": finger.kind, "x": at(self.gate(name)),
                              "half": geometry.pad_half(t), "track": track, "net": finger.gate, "fingers": (name,)})

    def gate(self, name):
        finger = self.cell.fingers[name]
        row = self.placement.rows[finger.kind]
        return row.gx[row.order.index(name)]

    def column(self, name, kind, x, net, width):
        t = self.t
        spans = geometry.blocked(kind, width, t)
        tracks = template_module.band_tracks(kind, t)
        supply = net == BODIES[kind]
        flag = lambda ok: ONE if ok else NONE
        reach = (lambda k: k < min(spans)) if kind == "n" else (lambda k: k > max(spans))
        return {"name": name, "row": kind, "x": x, "half": t.rule("Cnt.a") // 2,
                "member": {net: ONE} if net in self.cell.nets else {}, "gone": None,
                "blocks": {k: flag(k in spans) for k in tracks},
                "below": {k: flag(k < min(spans)) for k in tracks},
                "above": {k: flag(k > max(spans)) for k in tracks},
                "supply": {k: flag(supply and reach(k)) for k in tracks}}

    def build_routing(self, limit, width):
        m, t, cell = self.model, self.t, self.cell
        spacing = self.rule("M1.b")
        wire_half = self.grid(t.rule("M1.a")) // 2
        edge = self.grid(t.metal1_edge)
        site = self.grid(t.site_width)
        offset = self.grid(t.m2_offset)
        landing = -(-(t.rule("V1.a") // 2 + t.rule("V1.c1")) // self.t.grid) - wire_half
        self.fixed = []
        if self.island:
            self.island_pieces()
        all_tracks = range(t.first_track, t.last_track + 1)

        # One trunk per net; with Metal2 a net may take a second trunk, joined to the first by a Metal2 jumper,
        # and every piece of the net picks one of the two.
        bands = {net: set() for net in cell.nets}
        for column in self.columns:
            for net in column["member"]:
                bands[net].add(column["row"])
        for pad in self.pads:
            bands[pad["net"]].add(pad["row"])
        self.trunks = {}
        self.jump = {}
        for net in cell.nets:
            if self.metal2 and net not in cell.internal:
                tracks = sorted(set().union(*(template_module.band_tracks(b, t) for b in bands[net])))
                self.trunks[net] = [self.make_trunk(net, "", tracks, limit, width, edge, wire_half),
                                    self.make_trunk(net, "2", tracks, limit, width, edge, wire_half, second=True)]
            else:
                tracks = set(all_tracks)
                for band in bands[net]:
                    tracks &= set(template_module.band_tracks(band, t))
                self.trunks[net] = [self.make_trunk(net, "", sorted(tracks), limit, width, edge, wire_half)]

        pieces = [c for c in self.columns] + [p for p in self.pads]
        for piece in pieces:
            nets = piece["member"] if "member" in piece else {piece["net"]: Linear({}, 1)}
            piece["nets"] = nets
            if any(len(self.trunks[net]) == 2 for net in nets):
                piece["choice"] = m.bool_var(f"second_{piece['name']}")
            else:
                piece["choice"] = None

        # a choice selects a trunk only where the piece carries a net that has two
        for piece in pieces:
            if piece["choice"] is not None:
                split = [member for net, member in piece["nets"].items() if len(self.trunks[net]) == 2]
                m.add("trunk_choice", lin(piece["choice"]) - sum(split, Linear({})), "<=", 0)

        def options(piece, net):
            """The trunks a piece of this net may take, with the choice that selects each."""
            trunks = self.trunks[net]
            if len(trunks) == 1 or piece["choice"] is None:
                return [(trunks[0], [])]
            return [(trunks[0], [(piece["choice"], False)]), (trunks[1], [(piece["choice"], True)])]


        # whether a piece hangs on a given trunk: it carries the trunk's net and chose that trunk
        attached = {}
        for piece in pieces:
            for net, member in piece["nets"].items():
                for trunk, when in options(piece, net):
                    if not when:
                        attached[piece["name"], trunk["tag"]] = member
                        continue
                    (choice, positive), = when
                    picked = lin(choice) if positive else Linear({}, 1) - lin(choice)
                    var = m.bool_var(f"att_{piece['name']}_{trunk['tag']}")
                    m.add("trunk_choice", lin(var) - member, "<=", 0)
                    m.add("trunk_choice", lin(var) - picked, "<=", 0)
                    m.add("trunk_choice", lin(var) - member - picked, ">=", -1)
                    attached[piece["name"], trunk["tag"]] = lin(var)

        # a trunk with nothing on it would be a stray piece of Metal1
        for net, trunks in self.trunks.items():
            for trunk in trunks:
                on_it = [value for (name, tag), value in attached.items() if tag == trunk["tag"]]
                m.add("tracks", lin(trunk["used"]) - sum(on_it, Linear({})), "<=", 0)

        # every terminal lies on its trunk, and its trunk lies in tracks that its row can reach
        for piece in pieces:
            band = set(template_module.band_tracks(piece["row"], t))
            for net, member in piece["nets"].items():
                on_net = [(next(iter(member.terms)), True)] if member.terms else []
                for trunk, when in options(piece, net):
                    m.add("trunk_span", lin(trunk["lo"]) - piece["x"], "<=", 0, when=on_net + when)
                    m.add("trunk_span", lin(trunk["hi"]) - piece["x"], ">=", 0, when=on_net + when)
                    chosen = member + (sum((lin(v) if p else Linear({}, 1) - lin(v) for v, p in when), Linear({})))
                    m.add("tracks", chosen - lin(trunk["used"]), "<=", len(when))
                    for k, var in trunk["on"].items():
                        if k not in band:
                            m.add("band_tracks", lin(var) + chosen, "<=", len(when) + 1)

        # gate-only nets need trunk length for M1.d
        area = round(t.rules["M1.d"] * 1e6)
        length = -(-area // t.rule("M1.a"))
        span = -(-(length - t.rule("M1.a")) // self.t.grid)
        for net in cell.nets:
            for trunk in self.trunks[net]:
                # a second trunk may hold one gate contact only, so it takes the length too
                if trunk["part"] or not any(net in c["member"] for c in self.columns):
                    m.add("m1_d_area", lin(trunk["hi"]) - lin(trunk["lo"]), ">=", span, when=[(trunk["used"], True)])

        # track coverage of every vertical piece of Metal1
        for column in self.columns:
            cover = {}
            for k in template_module.band_tracks(column["row"], t):
                var = m.bool_var(f"cov_{column['name']}_{k}")
                cover[k] = lin(var)
                if column["blocks"][k].terms or column["blocks"][k].const:
                    m.add("coverage", lin(var) - column["blocks"][k], ">=", 0)
                if column["supply"][k].terms:
                    m.add("coverage", lin(var) - column["supply"][k], ">=", 0)
                for net, member in column["member"].items():
                    for trunk, when in options(column, net):
                        up = [lin(trunk["on"][j]) for j in trunk["on"] if j >= k]
                        down = [lin(trunk["on"][j]) for j in trunk["on"] if j <= k]
                        if up:
                            m.add("coverage", lin(var) - member - sum(up, Linear({})) + column["below"][k], ">=", -1,
                                  when=when)
                        if down:
                            m.add("coverage", lin(var) - member - sum(down, Linear({})) + column["above"][k], ">=", -1,
                                  when=when)
            column["cover"] = cover
        for pad in self.pads:
            cover = {}
            for k in template_module.band_tracks(pad["row"], t):
                if k == pad["track"]:
                    cover[k] = Linear({}, 1)
                    continue
                var = m.bool_var(f"cov_{pad['name']}_{k}")
                cover[k] = lin(var)
                for trunk, when in options(pad, pad["net"]):
                    reach = [lin(trunk["on"][j]) for j in trunk["on"] if (j >= k if k > pad["track"] else j <= k)]
                    if reach:
                        m.add("coverage", lin(var) - sum(reach, Linear({})), ">=", 0, when=when)
            pad["cover"] = cover

        def member_of(piece, net):
            if "member" in piece:
                return piece["member"].get(net, Linear({}))
            return Linear({}, 1 if piece["net"] == net else 0)

        def constant(linear, value):
            return not linear.terms and linear.const == value

        pieces = ([dict(c, kind="column") for c in self.columns] + [dict(p, kind="pad") for p in self.pads]
                  + [dict(f, kind="fixed") for f in self.fixed])

        # vertical against vertical, where the two rows can meet; pieces of one row keep their spacing by the
        # row's own rules, and the pad of a shared gate lies between both rows
        count = 0
        for i, a in enumerate(pieces):
            for b in pieces[i + 1:]:
                if {a["row"], b["row"]} != {"n", "p"}:
                    continue
                tracks = [k for k in a["cover"] if k in b["cover"]
                          and not constant(a["cover"][k], 0) and not constant(b["cover"][k], 0)]
                if not tracks:
                    continue
                apart = -(-(a["half"] + b["half"] + spacing * self.t.grid) // self.t.grid)
                sides = []
                if a["x"].terms or b["x"].terms:
                    count += 1
                    left = m.bool_var(f"left_{count}")
                    right = m.bool_var(f"right_{count}")
                    m.add("m1_b_vertical", b["x"] - a["x"], ">=", apart, when=[(left, True)])
                    m.add("m1_b_vertical", a["x"] - b["x"], ">=", apart, when=[(right, True)])
                    sides = [left, right]
                elif abs(b["x"].const - a["x"].const) >= apart:
                    # both stand at fixed x, so only pieces closer than M1.b allows can meet
                    continue
                else:
                    count += 1
                # one net on both pieces lets them overlap; a piece carries at most one net, so "b has
                # a's net" needs no variable of its own for each net
                common = [net for net in cell.nets
                          if not constant(member_of(a, net), 0) and not constant(member_of(b, net), 0)]
                same = Linear({})
                if common:
                    var = m.bool_var(f"same_{count}")
                    same = lin(var)
                    m.add("m1_b_vertical", same - sum((member_of(a, net) for net in common), Linear({})), "<=", 0)
                    for net in cell.nets:
                        if not constant(member_of(a, net), 0):
                            m.add("m1_b_vertical", same + member_of(a, net) - member_of(b, net), "<=", 1)
                    choices = [piece.get("choice") for piece in (a, b)]
                    if choices[0] is not None and choices[1] is not None:
                        m.add("m1_b_vertical", same + lin(choices[0]) - lin(choices[1]), "<=", 1)
                        m.add("m1_b_vertical", same - lin(choices[0]) + lin(choices[1]), "<=", 1)
                    elif choices[0] is not None or choices[1] is not None:
                        chosen = choices[0] if choices[0] is not None else choices[1]
                        m.add("m1_b_vertical", same + lin(chosen), "<=", 1)
                for k in tracks:
                    m.add("m1_b_vertical", a["cover"][k] + b["cover"][k] - same
                          - sum((lin(side) for side in sides), Linear({})), "<=", 1)

        # trunks against vertical pieces of other nets
        trunks = [trunk for net in cell.nets for trunk in self.trunks[net]]

        def hangs(piece, trunk):
            return attached.get((piece["name"], trunk["tag"]), Linear({}))

        for trunk in trunks:
            net = trunk["net"]
            for piece in pieces:
                if constant(hangs(piece, trunk), 1):
                    continue
                tracks = [k for k in trunk["on"] if k in piece["cover"] and not constant(piece["cover"][k], 0)]
                if not tracks:
                    continue
                count += 1
                clear = -(-(piece["half"] + spacing * self.t.grid + wire_half * self.t.grid) // self.t.grid)
                left = m.bool_var(f"left_{count}")
                right = m.bool_var(f"right_{count}")
                m.add("m1_b_trunk", piece["x"] - lin(trunk["lo"]), "<=", -clear, when=[(left, True)])
                m.add("m1_b_trunk", piece["x"] - lin(trunk["hi"]), ">=", clear, when=[(right, True)])
                for k in tracks:
                    m.add("m1_b_trunk", lin(trunk["on"][k]) + piece["cover"][k] - lin(left) - lin(right)
                          - hangs(piece, trunk), "<=", 1)

        # the island's VDDL trunk, tie and source column, left of a fixed x
        if self.island:
            clear = -(-self.island["clear"] // self.t.grid)
            for trunk in trunks:
                for k in self.island["blocked"]:
                    if k in trunk["on"]:
                        m.add("m1_b_island", lin(trunk["lo"]), ">=", clear, when=[(trunk["on"][k], True)])

        # trunks against trunks on one track
        for i, a in enumerate(trunks):
            for b in trunks[i + 1:]:
                if a["net"] == b["net"]:
                    continue
                tracks = [k for k in a["on"] if k in b["on"]]
                if not tracks:
                    continue
                count += 1
                gap = 2 * wire_half + spacing
                before = m.bool_var(f"before_{count}")
                after = m.bool_var(f"after_{count}")
                m.add("m1_b_trunk", lin(b["lo"]) - lin(a["hi"]), ">=", gap, when=[(before, True)])
                m.add("m1_b_trunk", lin(a["lo"]) - lin(b["hi"]), ">=", gap, when=[(after, True)])
                for k in tracks:
                    m.add("m1_b_trunk", lin(a["on"][k]) + lin(b["on"][k]) - lin(before) - lin(after), "<=", 1)

        # Metal2: the pin landings of the ports, and a jumper to each second trunk
        first = template_module.VDDL_M2_TRACK + 1 if self.island else 0
        self.landing = {}
        uses = []
        for net in [net for net in cell.nets if net in cell.ports]:
            trunk = self.trunks[net][0]
            index = m.int_var(f"m2_{net}", first, self.max_sites - 1)
            self.landing[net] = index
            m.add("pin_access", lin(trunk["lo"]) - lin(index, site), "<=", offset - landing)
            m.add("pin_access", lin(trunk["hi"]) - lin(index, site), ">=", offset + landing)
            uses.append((index, None))
        for net, pair in self.trunks.items():
            if len(pair) != 2:
                continue
            jump = pair[1]["used"]
            index = m.int_var(f"m2j_{net}", first, self.max_sites - 1)
            self.jump[net] = (jump, index)
            for trunk in pair:
                m.add("via1_landing", lin(trunk["lo"]) - lin(index, site), "<=", offset - landing, when=[(jump, True)])
                m.add("via1_landing", lin(trunk["hi"]) - lin(index, site), ">=", offset + landing, when=[(jump, True)])
            # the first trunk is the left one, so the two never swap names
            m.add("trunk_order", lin(pair[1]["lo"]) - lin(pair[0]["lo"]), ">=", 1, when=[(jump, True)])
            uses.append((index, jump))
        for i, (a, on_a) in enumerate(uses):
            for b, on_b in uses[i + 1:]:
                count += 1
                below = m.bool_var(f"below_{count}")
                when = [(v, True) for v in (on_a, on_b) if v is not None]
                m.add("mn_b_metal2", lin(b) - lin(a), ">=", 1, when=when + [(below, True)])
                m.add("mn_b_metal2", lin(a) - lin(b), ">=", 1, when=when + [(below, False)])

    def make_trunk(self, net, part, tracks, limit, width, edge, wire_half, second=False):
        m, cell = self.model, self.cell
        tag = f"{net}:{part}" if part else net
        used = m.bool_var(f"used_{tag}")
        on = {k: m.bool_var(f"on_{tag}_{k}") for k in tracks}
        if not on:
            raise GestepError(f"{cell.name}: net {net} has pieces in rows that share no Metal1 track")
        m.add("tracks", sum((lin(v) for v in on.values()), Linear({})) - lin(used), "==", 0)
        lo = m.int_var(f"lo_{tag}", 0, limit)
        hi = m.int_var(f"hi_{tag}", 0, limit)
        self.x_vars += [lo, hi]
        m.add("tracks", lin(hi) - lin(lo), ">=", 0)
        m.add("edge_metal1", lin(lo), ">=", edge + wire_half, when=[(used, True)])
        m.add("edge_metal1", lin(hi) - width, "<=", -(edge + wire_half), when=[(used, True)])
        m.add("tracks", lin(lo), "==", 0, when=[(used, False)])
        m.add("tracks", lin(hi), "==", 0, when=[(used, False)])
        if net not in cell.internal and not second:
            m.add("tracks", lin(used), "==", 1)
        return {"net": net, "part": part, "tag": tag, "used": used, "on": on, "lo": lo, "hi": hi}

    def island_pieces(self):
        """Fixed pieces of Metal1 that the island and the VDD tie put into the routing."""
        t, g, finger = self.t, self.island, self.cell.island
        tracks = template_module.band_tracks("n", t)
        spans = geometry.blocked("n", finger.width, t)
        one, none = Linear({}, 1), Linear({})
        column = {"name": "island_drain", "row": "n", "x": Linear({}, self.grid(g["drain"])),
                  "half": t.rule("Cnt.a") // 2, "member": {finger.drain: one}, "gone": None,
                  "blocks": {k: one if k in spans else none for k in tracks},
                  "below": {k: one if k < min(spans) else none for k in tracks},
                  "above": {k: one if k > max(spans) else none for k in tracks},
                  "supply": {k: none for k in tracks}}
        self.columns.append(column)
        self.pads.append({"name": f"pad_{finger.name}", "row": "n", "x": Linear({}, self.grid(g["gate"])),
                          "half": geometry.pad_half(t), "track": template_module.N_GATE_TRACK, "net": finger.gate,
                          "fingers": (finger.name,), "island": True})

        # the VDD tie's Metal1 runs up to the rail
        x0, y0, x1, y1 = g["vdd_tie"]
        rows = contact_rows(y0, y1, t)
        bottom = rows[0] - t.rule("Cnt.a") // 2 - t.rule("M1.c1")
        half = t.rule("V1.a") // 2 + t.rule("V1.c")
        lowest = next(k for k in range(1, template_module.TRACKS + 1)
                      if t.track_y(k) + half + t.rule("M1.b") > bottom)
        tracks = template_module.band_tracks("p", t)
        self.fixed = [{"name": "vdd_tie", "row": "p", "x": Linear({}, self.grid((x0 + x1) // 2)),
                       "half": (x1 - x0) // 2 - t.rule("Cnt.c") + t.rule("M1.c1"), "member": {},
                       "cover": {k: one if k >= lowest else none for k in tracks}}]

    def build_objective(self):
        m, cell = self.model, self.cell
        pitch = self.grid(self.t.track_pitch)
        homes = {}
        fingers = list(cell.fingers.values()) + ([cell.island] if cell.island else [])
        for finger in fingers:
            kind = "n" if finger is cell.island else finger.kind
            home = template_module.N_GATE_TRACK if kind == "n" else template_module.P_GATE_TRACK
            for net in (finger.drain, finger.source):
                homes.setdefault(net, []).append(home)
        for pad in self.pads:
            homes.setdefault(pad["net"], []).append(pad["track"])

        track_sum = Linear({})
        wire = Linear({})
        worst_track = 0
        worst_wire = 0
        limit = self.limit
        for net in cell.nets:
            for trunk in self.trunks[net]:
                wire = wire + lin(trunk["hi"]) - lin(trunk["lo"])
                cost_max = 0
                for track, var in trunk["on"].items():
                    cost = sum(abs(track - home) for home in homes.get(net, [])) * pitch
                    wire = wire + lin(var, cost)
                    track_sum = track_sum + lin(var, track)
                    cost_max = max(cost_max, cost)
                worst_track += max(trunk["on"])
                worst_wire += limit + cost_max
        indices = list(self.landing.values()) + [index for _, index in self.jump.values()]
        x_sum = sum((lin(v) for v in self.x_vars), Linear({}))
        x_sum = x_sum + sum((lin(v) for v in indices), Linear({}))
        worst_x = (len(self.x_vars) + len(indices)) * max(limit, self.max_sites)

        order_sum = Linear({})
        worst_order = 0
        ports = [net for net in cell.ports if net in self.landing]
        for rank, net in enumerate(ports, start=1):
            order_sum = order_sum + lin(self.landing[net], rank)
            worst_order += rank * (self.max_sites - 1)

        metal2 = sum((lin(jump) for jump, _ in self.jump.values()), Linear({}))
        order_weight = 1
        track_weight = order_weight * (worst_order + 1)
        x_weight = track_weight * (worst_track + 1)
        wire_weight = x_weight * (worst_x + 1)
        metal2_weight = wire_weight * (worst_wire + 1)
        self.weights = {"metal2": metal2_weight, "wire": wire_weight, "x": x_weight, "tracks": track_weight,
                        "order": order_weight}
        if self.jump:
            m.minimize(metal2_weight, metal2, "Metal2 segments")
        m.minimize(wire_weight, wire, "wire length")
        m.minimize(x_weight, x_sum, "trunk x sum")
        m.minimize(track_weight, track_sum, "track sum")
        if order_sum.terms:
            m.minimize(order_weight, order_sum, "pin tracks")
        self.terms = {"metal2": metal2, "wire": wire, "x": x_sum, "tracks": track_sum, "order": order_sum}

    def decode(self, values):
        """Builder calls, in um, for this routing of the placement."""
        return geometry.builder_calls(self, values)
