"""The placement model of a cell: device order, flips, diffusion sharing, paired gates and the x of every column."""

import math
from dataclasses import dataclass, field

from gestep import template as template_module
from gestep.place import geometry
from gestep.place.model import Linear, Model, lin
from gestep.place.netlist import on_grid

# gap kinds of a row, each with one offset variable
KINDS = ("contact", "end", "enclosure", "bare", "break")
# objective terms whose optimum is proven; the rest only choose among placements that tie on these
PROVEN = ("sites", "activ", "spacers")


@dataclass
class Row:
    """One row of a placement, in grid units."""
    kind: str
    order: list
    flips: dict
    gx: list
    left: list
    right: list
    activ_left: list
    activ_right: list
    share: list
    bare: list


@dataclass
class Placement:
    """A placement with every position fixed, which the routing model and the geometry writer take."""
    sites: int
    rows: dict = field(default_factory=dict)
    pairs: list = field(default_factory=list)
    ties: tuple = ()


class Slots:
    """One row's slots: which finger sits in each, its flip, and the net on each side of a slot."""

    def __init__(self, m, cell, kind, names):
        self.cell = cell
        self.names = names
        count = len(names)
        self.assign = assign = {(d, s): m.bool_var(f"a_{kind}_{d}_{s}") for d in names for s in range(count)}
        self.flip = flip = {d: m.bool_var(f"flip_{d}") for d in names}
        for d in names:
            m.add("order", sum((lin(assign[d, s]) for s in range(count)), Linear({})), "==", 1)
        for first, second in zip(names, names[1:]):
            if cell.fingers[first].parent == cell.fingers[second].parent:
                m.add("finger_order", sum((lin(assign[second, s], s) - lin(assign[first, s], s)
                                           for s in range(count)), Linear({})), ">=", 1)
        for s in range(count):
            m.add("order", sum((lin(assign[d, s]) for d in names), Linear({})), "==", 1)
        self.z = z = {}
        for d in names:
            for s in range(count):
                for phase in (0, 1):
                    var = m.bool_var(f"z_{kind}_{d}_{s}_{phase}")
                    z[d, s, phase] = var
                    m.add("order", lin(var) - lin(assign[d, s]), "<=", 0)
                    if phase:
                        m.add("order", lin(var) - lin(flip[d]), "<=", 0)
                        m.add("order", lin(var) - lin(assign[d, s]) - lin(flip[d]), ">=", -1)
                    else:
                        m.add("order", lin(var) + lin(flip[d]), "<=", 1)
                        m.add("order", lin(var) - lin(assign[d, s]) + lin(flip[d]), ">=", 0)

    def side_net(self, d, phase, side):
        finger = self.cell.fingers[d]
        left, right = (finger.source, finger.drain) if not phase else (finger.drain, finger.source)
        return left if side == "left" else right

    def is_net(self, s, side, net):
        return sum((lin(self.z[d, s, phase]) for d in self.names for phase in (0, 1)
                    if self.side_net(d, phase, side) == net), Linear({}))

    def slot_sum(self, s, value):
        return sum((lin(self.assign[d, s], value(self.cell.fingers[d])) for d in self.names), Linear({}))


class PlacementModel:
    def __init__(self, cell, t=None):
        self.cell = cell
        self.t = t or template_module.get()
        self.model = Model()
        self.rows = {}
        self.gate_x = {}
        self.columns = []
        self.pair_vars = {}
        self.island = geometry.island(cell, self.t) if cell.island else None
        self.build()

    def grid(self, value_nm):
        return on_grid(value_nm, self.t.grid)

    def rule(self, name):
        return self.grid(self.t.rule(name))

    def build(self):
        m, t, cell = self.model, self.t, self.cell
        site = self.grid(t.site_width)
        starts = {"n": t.activ_edge, "p": t.activ_edge}
        if self.island:
            starts = {"n": self.island["n_left"], "p": self.island["p_left"]}
        widest = 0
        for kind in ("n", "p"):
            span = sum(cell.fingers[f].length + 2 * (t.rule("Cnt.f") + t.rule("Cnt.a") + t.rule("Cnt.c"))
                       + t.rule("Act.b") for f in cell.rows[kind])
            widest = max(widest, span + starts[kind])
        if cell.ties:
            widest = max(widest, 2 * t.tie_side + t.rule("Cnt.a") + 2 * t.rule("Cnt.c"))
        # room past the rows for trunk ends and jogs, about half a site for each net
        self.max_sites = max(1, math.ceil(widest / t.site_width) + 1 + math.ceil(len(cell.nets) / 2))
        self.limit = limit = self.max_sites * site
        self.sites = m.int_var("sites", 1, self.max_sites)
        width = lin(self.sites, site)

        for kind in ("n", "p"):
            if cell.rows[kind]:
                self.build_row(kind, self.grid(starts[kind]), width)

        # shared poly lines: an n and a p gate of one net and length, each in one pair at most
        for n_name, p_name in cell.pairs:
            var = m.bool_var(f"pair_{n_name}_{p_name}")
            self.pair_vars[n_name, p_name] = var
            m.add("gate_columns", lin(self.gate_x[n_name]) - lin(self.gate_x[p_name]), "==", 0, when=[(var, True)])
        for name in sorted(cell.fingers):
            mine = [var for pair, var in self.pair_vars.items() if name in pair]
            if len(mine) > 1:
                m.add("gate_columns", sum((lin(v) for v in mine), Linear({})), "<=", 1)

        if cell.ties:
            self.tie_left = m.int_var("tie_left", 0, limit)
            self.tie_right = m.int_var("tie_right", 0, limit)
            m.add("nw_e1_tie_inset", lin(self.tie_left), "==", self.grid(t.tie_side))
            m.add("nw_e1_tie_inset", lin(self.tie_right) - width, "==", -self.grid(t.tie_side))
            m.add("tie_width", lin(self.tie_right) - lin(self.tie_left), ">=",
                  self.rule("Cnt.a") + 2 * self.rule("Cnt.c"))

        self.build_spans()
        self.build_objective()
        self.base_names = frozenset(m.variables)

    def build_row(self, kind, start_x, width):
        m, t, cell = self.model, self.t, self.cell
        limit = self.limit
        names = cell.rows[kind]
        count = len(names)
        slots = Slots(m, cell, kind, names)
        assign, flip, z = slots.assign, slots.flip, slots.z
        side_net, is_net, slot_sum = slots.side_net, slots.is_net, slots.slot_sum

        def xvar(name):
            return m.int_var(name, 0, limit)

        gx = [xvar(f"gx_{kind}_{s}") for s in range(count)]
        left = [xvar(f"cl_{kind}_{s}") for s in range(count)]
        right = [xvar(f"cr_{kind}_{s}") for s in range(count)]
        activ_left = [xvar(f"al_{kind}_{s}") for s in range(count)]
        activ_right = [xvar(f"ar_{kind}_{s}") for s in range(count)]
        half = [slot_sum(s, lambda f: self.grid(f.length) // 2) for s in range(count)]
        share = [m.bool_var(f"share_{kind}_{s}") for s in range(count - 1)]
        bare = [m.bool_var(f"bare_{kind}_{s}") for s in range(count - 1)]
        spacer = [xvar(f"sp_{kind}_{s}") for s in range(count - 1)]
        start = xvar(f"start_{kind}")
        offset = {name: xvar(f"off_{kind}_{name}") for name in KINDS}

        # one offset per gap kind, bounded below by the rules
        f_offset = self.rule("Cnt.f") + self.rule("Cnt.a") // 2
        off_gate = self.rule("Cnt.a") // 2
        m.add("cnt_f_contact_to_gate", lin(offset["contact"]), ">=", f_offset)
        m.add("cnt_f_contact_to_gate", lin(offset["end"]), ">=", f_offset)
        m.add("cnt_j_contact_off_gate", lin(offset["contact"]), ">=", off_gate)
        m.add("cnt_j_contact_off_gate", lin(offset["end"]), ">=", off_gate)
        m.add("cnt_c_activ_enclosure", lin(offset["enclosure"]), ">=", self.rule("Cnt.a") // 2 + self.rule("Cnt.c"))
        m.add("act_c_gate_extension", lin(offset["end"]) + lin(offset["enclosure"]), ">=", self.rule("Act.c"))
        m.add("gat_b1_gate_space", lin(offset["bare"]), ">=", self.rule("Gat.b1"))
        m.add("act_b_activ_space", lin(offset["break"]), ">=", self.rule("Act.b"))

        for d in names:
            gate = xvar(f"gxd_{d}")
            self.gate_x[d] = gate
            for s in range(count):
                m.add("order", lin(gate) - lin(gx[s]), "==", 0, when=[(assign[d, s], True)])

        # row start and end
        m.add("row_start", lin(activ_left[0]) - lin(start), "==", start_x)
        m.add("row_start", lin(left[0]) - lin(activ_left[0]) - lin(offset["enclosure"]), "==", 0)
        m.add("row_start", lin(gx[0]) - lin(left[0]) - lin(offset["end"]) - half[0], "==", 0)
        m.add("row_end", lin(right[-1]) - lin(gx[-1]) - half[-1] - lin(offset["end"]), "==", 0)
        m.add("row_end", lin(activ_right[-1]) - lin(right[-1]) - lin(offset["enclosure"]), "==", 0)
        m.add("cell_edge", lin(activ_right[-1]) - width, "<=", -self.grid(t.activ_edge))

        for s in range(count - 1):
            for net in sorted(set(side_net(d, p, side) for d in names for p in (0, 1) for side in ("left", "right"))):
                m.add("diffusion_share", is_net(s, "right", net) - is_net(s + 1, "left", net), "==", 0,
                      when=[(share[s], True)])
            for value in (lambda f: self.grid(f.width), lambda f: self.grid(f.length)):
                m.add("diffusion_share", slot_sum(s, value) - slot_sum(s + 1, value), "==", 0,
                      when=[(share[s], True)])
            internal = sum((is_net(s, "right", net) for net in sorted(cell.internal)), Linear({}))
            m.add("contacts", lin(bare[s]) - lin(share[s]), "<=", 0)
            m.add("contacts", lin(bare[s]) - internal, "<=", 0)
            m.add("contacts", lin(bare[s]) - lin(share[s]) - internal, ">=", -1)

            contact = [(share[s], True), (bare[s], False)]
            m.add("gap_contact", lin(right[s]) - lin(gx[s]) - half[s] - lin(offset["contact"]), "==", 0, when=contact)
            m.add("gap_contact", lin(gx[s + 1]) - lin(right[s]) - lin(offset["contact"]) - lin(spacer[s])
                  - half[s + 1], "==", 0, when=contact)

            m.add("gap_bare", lin(right[s]) - lin(gx[s]), "==", 0, when=[(bare[s], True)])
            m.add("gap_bare", lin(gx[s + 1]) - lin(gx[s]) - half[s] - half[s + 1] - lin(offset["bare"])
                  - lin(spacer[s]), "==", 0, when=[(bare[s], True)])

            # a shared diffusion is one column and one Activ
            m.add("diffusion_share", lin(left[s + 1]) - lin(right[s]), "==", 0, when=[(share[s], True)])
            m.add("diffusion_share", lin(activ_right[s]) - lin(right[s]), "==", 0, when=[(share[s], True)])
            m.add("diffusion_share", lin(activ_left[s + 1]) - lin(left[s + 1]), "==", 0, when=[(share[s], True)])

            broken = [(share[s], False)]
            m.add("gap_break", lin(right[s]) - lin(gx[s]) - half[s] - lin(offset["end"]), "==", 0, when=broken)
            m.add("gap_break", lin(activ_right[s]) - lin(right[s]) - lin(offset["enclosure"]), "==", 0, when=broken)
            m.add("gap_break", lin(activ_left[s + 1]) - lin(activ_right[s]) - lin(offset["break"]) - lin(spacer[s]),
                  "==", 0, when=broken)
            m.add("gap_break", lin(left[s + 1]) - lin(activ_left[s + 1]) - lin(offset["enclosure"]), "==", 0,
                  when=broken)
            m.add("gap_break", lin(gx[s + 1]) - lin(left[s + 1]) - lin(offset["end"]) - half[s + 1], "==", 0,
                  when=broken)

        # columns, with the net that each carries, for spans and the crossing bound
        for s in range(count):
            for side, column in (("left", left[s]), ("right", right[s])):
                gone = None
                if side == "left" and s > 0:
                    gone = bare[s - 1]
                if side == "right" and s < count - 1:
                    gone = bare[s]
                # the left column after a shared gap is the right column before it
                if side == "left" and s > 0:
                    twin = share[s - 1]
                else:
                    twin = None
                member = {}
                for net in cell.nets:
                    expression = is_net(s, side, net)
                    if not expression.terms:
                        continue
                    var = m.bool_var(f"m_{kind}_{s}_{side}_{net}")
                    m.add("columns", lin(var) - expression, "<=", 0)
                    lower = expression - lin(gone) if gone is not None else expression
                    m.add("columns", lin(var) - lower, ">=", 0)
                    member[net] = var
                widths = {d: self.grid(cell.fingers[d].width) for d in names}
                self.columns.append({"name": f"{kind}_{s}_{side}", "row": kind, "x": column, "member": member,
                                     "gone": gone, "twin": twin, "assign": [assign[d, s] for d in names],
                                     "fingers": names, "slot": s, "widths": widths})

        self.rows[kind] = {"names": names, "assign": assign, "flip": flip, "z": z, "gx": gx, "left": left,
                           "right": right, "activ_left": activ_left, "activ_right": activ_right, "share": share,
                           "bare": bare, "spacer": spacer, "start": start, "offset": offset}

    def build_spans(self):
        """Each net's extent over its columns and gates, which the objective keeps short."""
        m, cell = self.model, self.cell
        self.spans = {}
        fixed = {}
        if self.island:
            g = self.island
            finger = cell.island
            fixed.setdefault(finger.drain, []).append(self.grid(g["drain"]))
            fixed.setdefault(finger.gate, []).append(self.grid(g["gate"]))
        for net in cell.nets:
            lo = m.int_var(f"span_lo_{net}", 0, self.limit)
            hi = m.int_var(f"span_hi_{net}", 0, self.limit)
            m.add("span", lin(hi) - lin(lo), ">=", 0)
            for column in self.columns:
                if net in column["member"]:
                    on = [(column["member"][net], True)]
                    m.add("span", lin(lo) - lin(column["x"]), "<=", 0, when=on)
                    m.add("span", lin(hi) - lin(column["x"]), ">=", 0, when=on)
            for name in sorted(cell.fingers):
                if cell.fingers[name].gate == net:
                    m.add("span", lin(lo) - lin(self.gate_x[name]), "<=", 0)
                    m.add("span", lin(hi) - lin(self.gate_x[name]), ">=", 0)
            for x in fixed.get(net, []):
                m.add("span", lin(lo), "<=", x)
                m.add("span", lin(hi), ">=", x)
            self.spans[net] = (lo, hi)

    def net_bands(self):
        """The band of tracks that a net's one Metal1 trunk must lie in: gap, n or p."""
        cell = self.cell
        rows = {net: set() for net in cell.nets}
        fingers = [(f, f.kind) for f in cell.fingers.values()] + ([(cell.island, "n")] if cell.island else [])
        for finger, kind in fingers:
            for net in (finger.drain, finger.gate, finger.source):
                if net in rows:
                    rows[net].add(kind)
        return {net: "gap" if len(found) == 2 else next(iter(found)) for net, found in rows.items() if found}

    def add_crossing(self, metal1):
        """Bound the nets that cross each column and gate by the tracks left there.

        With metal1, every net has one trunk in the band that its rows allow; without, a net may take two
        trunks and only keeps to the tracks of its rows.
        """
        m, t, cell = self.model, self.t, self.cell
        bands = self.net_bands()
        tracks = {"gap": set(template_module.band_tracks("both", t)),
                  "n": set(template_module.band_tracks("n", t)), "p": set(template_module.band_tracks("p", t))}
        tracks["all"] = tracks["n"] | tracks["p"]
        if metal1:
            limits = {"gap": ("gap",), "n": ("gap", "n"), "p": ("gap", "p"), "all": ("gap", "n", "p")}
        else:
            limits = {"n": ("n",), "p": ("p",), "all": ("gap", "n", "p")}
        tag = "m1" if metal1 else "any"
        group = f"crossing_{tag}"

        positions = []
        for column in self.columns:
            blocked = {}
            for band in limits:
                blocked[band] = sum((lin(var, len(set(geometry.blocked(column["row"], cell.fingers[d].width, t))
                                                   & tracks[band]))
                                     for var, d in zip(column["assign"], column["fingers"])), Linear({}))
            member = {net: lin(var) for net, var in column["member"].items()}
            # A column of a gap net reaches the gap through track 5 from the n row or 7 from the p row. That
            # track is blocked once more only where the finger's own contact Metal1 does not cover it already.
            reach = template_module.N_GATE_TRACK if column["row"] == "n" else template_module.P_GATE_TRACK
            gap_member = sum((member[net] for net in sorted(member) if bands.get(net) == "gap"), Linear({}))
            open_finger = sum((lin(var) for var, d in zip(column["assign"], column["fingers"])
                               if reach not in geometry.blocked(column["row"], cell.fingers[d].width, t)),
                              Linear({}))
            if metal1 and gap_member.terms and open_finger.terms:
                entry = m.bool_var(f"entry_{tag}_{column['name']}")
                m.add(group, lin(entry) - gap_member - open_finger, ">=", -1)
                for band in limits:
                    if reach in tracks[band]:
                        blocked[band] = blocked[band] + lin(entry)
            positions.append((column["name"], column["x"], member, blocked, column["gone"]))
        for name in sorted(cell.fingers):
            finger = cell.fingers[name]
            # a pad blocks one track of every band, on 5, 6 or 7
            member = {finger.gate: Linear({}, 1)} if finger.gate in cell.nets else {}
            positions.append((f"pad_{name}", self.gate_x[name], member,
                              {band: Linear({}, 1) for band in limits}, None))

        for name, x, member, blocked, gone in positions:
            crossing = {}
            for net in sorted(bands):
                lo, hi = self.spans[net]
                left = m.bool_var(f"xl_{tag}_{name}_{net}")
                right = m.bool_var(f"xr_{tag}_{name}_{net}")
                m.add(group, lin(lo) - lin(x), ">=", 0, when=[(left, False)])
                m.add(group, lin(hi) - lin(x), "<=", 0, when=[(right, False)])
                cross = m.bool_var(f"xc_{tag}_{name}_{net}")
                m.add(group, lin(cross) - lin(left) - lin(right) + member.get(net, Linear({})), ">=", -1)
                crossing[net] = cross
            for band, members in limits.items():
                nets = [net for net in sorted(bands) if bands[net] in members]
                if not nets:
                    continue
                count = sum((lin(crossing[net]) for net in nets), Linear({}))
                room = len(tracks[band])
                if gone is None:
                    m.add(group, count + blocked[band], "<=", room)
                else:
                    m.add(group, count + blocked[band], "<=", room, when=[(gone, False)])
                    m.add(group, count, "<=", room, when=[(gone, True)])

    def build_objective(self):
        m, cell = self.model, self.cell
        limit = self.limit
        activ, spacers, spans, unpaired, packing, ranked, flips = (Linear({}) for _ in range(7))
        worst = {"activ": 0, "spacers": 0, "spans": 0, "unpaired": 0, "packing": 0, "ranked": 0, "flips": 0}
        for kind, row in self.rows.items():
            for left, right in zip(row["activ_left"], row["activ_right"]):
                activ = activ + lin(right) - lin(left)
                worst["activ"] += limit
            for var in row["spacer"] + [row["start"]]:
                spacers = spacers + lin(var)
                worst["spacers"] += limit
            for var in row["gx"] + row["left"] + row["right"] + row["activ_left"] + row["activ_right"]:
                packing = packing + lin(var)
                worst["packing"] += limit
            for name in KINDS:
                packing = packing + lin(row["offset"][name])
                worst["packing"] += limit
            for var in row["flip"].values():
                flips = flips + lin(var)
                worst["flips"] += 1
        for lo, hi in self.spans.values():
            spans = spans + lin(hi) - lin(lo)
            worst["spans"] += limit
            # a net whose diffusions all share has no pieces, and its span would float
            packing = packing + lin(lo) + lin(hi)
            worst["packing"] += 2 * limit
        # prefer shared poly lines; each finger left without its pair costs one
        for name in sorted(cell.fingers):
            mine = [var for pair, var in self.pair_vars.items() if name in pair]
            if mine:
                unpaired = unpaired + Linear({}, 1) - sum((lin(v) for v in mine), Linear({}))
                worst["unpaired"] += 1
        for rank, name in enumerate(sorted(cell.fingers), start=1):
            ranked = ranked + lin(self.gate_x[name], rank)
            worst["ranked"] += rank * limit

        weights = {}
        weight = 1
        for name in ("flips", "ranked", "packing", "spans", "unpaired", "spacers", "activ"):
            weights[name] = weight
            weight *= worst[name] + 1
        weights["sites"] = weight
        self.weights = weights
        self.terms = {"sites": lin(self.sites), "activ": activ, "spacers": spacers, "spans": spans,
                      "unpaired": unpaired, "packing": packing, "ranked": ranked, "flips": flips}
        labels = {"sites": "sites", "activ": "Activ length", "spacers": "spacers", "spans": "net spans",
                  "unpaired": "unpaired gates", "packing": "left packing", "ranked": "ranked gate x",
                  "flips": "flips"}
        for name in ("sites", "activ", "spacers", "unpaired", "spans", "packing", "ranked", "flips"):
            if self.terms[name].terms:
                m.minimize(weights[name], self.terms[name], labels[name])
        self.tie_breaks = tuple(labels[name] for name in labels if name not in PROVEN)

    def decisions(self, values):
        """The choices that name a placement: order, flips, sharing, pairs, spacers and start offsets."""
        chosen = {}
        for kind, row in self.rows.items():
            for (d, s), var in row["assign"].items():
                if values[var.name]:
                    chosen[var.name] = 1
            for var in list(row["flip"].values()) + row["share"] + row["bare"] + row["spacer"] + [row["start"]]:
                chosen[var.name] = values[var.name]
        for var in self.pair_vars.values():
            chosen[var.name] = values[var.name]
        return chosen

    def record(self, values):
        """The choices with the offsets and the width, from which a solve completes every position."""
        chosen = self.decisions(values)
        for row in self.rows.values():
            for var in row["offset"].values():
                chosen[var.name] = values[var.name]
        chosen["sites"] = values["sites"]
        return chosen

    def placement(self, values):
        """The placement of a solution, with every position in grid units."""
        result = Placement(values["sites"])
        for kind, row in self.rows.items():
            names = row["names"]
            count = len(names)
            order = [next(d for d in names if values[row["assign"][d, s].name]) for s in range(count)]
            get = lambda key: [values[v.name] for v in row[key]]
            result.rows[kind] = Row(kind, order, {d: values[row["flip"][d].name] for d in names}, get("gx"),
                                    get("left"), get("right"), get("activ_left"), get("activ_right"),
                                    get("share"), get("bare"))
        result.pairs = [pair for pair, var in self.pair_vars.items() if values[var.name]]
        if self.cell.ties:
            result.ties = (values["tie_left"], values["tie_right"])
        return result

    def symbolic(self, values):
        """The placement of these choices, with every position still a variable of this model."""
        result = Placement(self.sites)
        for kind, row in self.rows.items():
            names = row["names"]
            order = [next(d for d in names if values.get(row["assign"][d, s].name)) for s in range(len(names))]
            result.rows[kind] = Row(kind, order, {d: values[row["flip"][d].name] for d in names}, row["gx"],
                                    row["left"], row["right"], row["activ_left"], row["activ_right"],
                                    [values[v.name] for v in row["share"]], [values[v.name] for v in row["bare"]])
        result.pairs = [pair for pair, var in self.pair_vars.items() if values[var.name]]
        return result

    def fix(self, decisions):
        """Hold the order, flips, sharing and pairs of a placement; spacers and offsets stay free."""
        for name in sorted(decisions):
            var = self.model.variables[name]
            if var.boolean:
                self.model.add("fixed", lin(var), "==", decisions[name])
        # the slots that the record leaves out, as it names only the assignments that hold
        for row in self.rows.values():
            for var in row["assign"].values():
                if var.name not in decisions:
                    self.model.add("fixed", lin(var), "==", 0)

    def cut(self, decisions, tag, spacers=True):
        """Forbid this order, flips, sharing and pairing with these spacers or smaller ones, or with any."""
        m = self.model
        literals = []
        for name in sorted(decisions):
            if name == "sites" or name.startswith("off_"):
                continue
            if not spacers and not m.variables[name].boolean:
                continue
            var = m.variables[name]
            value = decisions[name]
            if var.boolean:
                literals.append((var, not value))
            elif value < var.hi:
                wider = m.bool_var(f"cut_{tag}_{name}")
                m.add("cut", lin(var), ">=", value + 1, when=[(wider, True)])
                literals.append((wider, True))
        m.clause("cut", literals)
