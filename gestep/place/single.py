"""The first release's single model, which places and routes a cell at once; only cells whose hint file asks
for it use it."""

import math
import time
from types import SimpleNamespace

import z3

from gestep import template as template_module
from gestep.errors import GestepError
from gestep.pcells.draw import contact_rows
from gestep.place import cpsat, geometry, solution, writer
from gestep.place.model import Linear, Model, lin
from gestep.place.netlist import BODIES, on_grid
from gestep.place.placement import Placement, Row, Slots
from gestep.place.z3solve import RLIMIT, Compiled, Undecided, holds, statistics

LAYOUT_PREFIXES = ("sites", "a_", "flip_", "gx_", "gxd_", "cl_", "cr_", "al_", "ar_", "share_", "bare_", "used_",
                   "on_", "lo_", "hi_", "m2_", "tie_")

def greedy_pairs(cell):
    """The first release's pairs: each n gate takes the first free p gate of its net and length."""
    pairs, taken = [], set()
    for n_name, p_name in cell.pairs:
        if n_name not in {n for n, _ in pairs} and p_name not in taken:
            pairs.append((n_name, p_name))
            taken.add(p_name)
    return pairs


class CellModel:
    """Builds the solver-neutral model of a cell and decodes a solution into geometry."""

    def __init__(self, cell, t=None, metal2=False, sites=None):
        self.cell = cell
        self.metal2 = metal2
        self.hinted_sites = sites
        self.t = t or template_module.get()
        self.model = Model()
        self.x_vars = []
        self.build()

    def grid(self, value_nm):
        return on_grid(value_nm, self.t.grid)

    def rule(self, name):
        return self.grid(self.t.rule(name))

    def build(self):
        m, t, cell = self.model, self.t, self.cell
        site = self.grid(t.site_width)
        enclosure = self.rule("Cnt.a") // 2 + self.rule("Cnt.c")
        f_offset = self.rule("Cnt.f") + self.rule("Cnt.a") // 2
        extension = self.rule("Act.c")

        self.island = self.island_geometry() if cell.island else None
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
        if self.hinted_sites:
            self.max_sites = self.hinted_sites
        limit = self.max_sites * site
        self.sites = m.int_var("sites", 1, self.max_sites)
        width = lin(self.sites, site)

        def xvar(name):
            var = m.int_var(name, 0, limit)
            self.x_vars.append(var)
            return var

        self.slots = {}
        self.gate_x = {}
        self.columns = []
        self.pads = []
        for kind in ("n", "p"):
            names = cell.rows[kind]
            count = len(names)
            if not count:
                continue
            slots = Slots(m, cell, kind, names)
            assign, flip, z = slots.assign, slots.flip, slots.z
            side_net, is_net, slot_sum = slots.side_net, slots.is_net, slots.slot_sum

            gx = [xvar(f"gx_{kind}_{s}") for s in range(count)]
            left_col = [xvar(f"cl_{kind}_{s}") for s in range(count)]
            right_col = [xvar(f"cr_{kind}_{s}") for s in range(count)]
            activ_left = [xvar(f"al_{kind}_{s}") for s in range(count)]
            activ_right = [xvar(f"ar_{kind}_{s}") for s in range(count)]
            half = [slot_sum(s, lambda f: self.grid(f.length) // 2) for s in range(count)]
            share = [m.bool_var(f"share_{kind}_{s}") for s in range(count - 1)]
            bare = [m.bool_var(f"bare_{kind}_{s}") for s in range(count - 1)]

            for d in names:
                gate = xvar(f"gxd_{d}")
                self.gate_x[d] = gate
                for s in range(count):
                    m.add("order", lin(gate) - lin(gx[s]), "==", 0, when=[(assign[d, s], True)])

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

                m.add("diffusion_share", lin(right_col[s]) - lin(left_col[s + 1]), "==", 0, when=[(share[s], True)])
                m.add("diffusion_share", lin(activ_right[s]) - lin(right_col[s]), "==", 0, when=[(share[s], True)])
                m.add("diffusion_share", lin(activ_left[s + 1]) - lin(left_col[s + 1]), "==", 0, when=[(share[s], True)])
                m.add("gat_b1_gate_space", lin(gx[s + 1]) - lin(gx[s]) - half[s] - half[s + 1], ">=",
                      self.rule("Gat.b1"), when=[(bare[s], True)])
                m.add("contacts", lin(right_col[s]) - lin(gx[s]), "==", 0, when=[(bare[s], True)])

                m.add("cnt_c_activ_enclosure", lin(activ_right[s]) - lin(right_col[s]), ">=", enclosure,
                      when=[(share[s], False)])
                m.add("cnt_c_activ_enclosure", lin(left_col[s + 1]) - lin(activ_left[s + 1]), ">=", enclosure,
                      when=[(share[s], False)])
                m.add("act_c_gate_extension", lin(activ_right[s]) - lin(gx[s]) - half[s], ">=", extension,
                      when=[(share[s], False)])
                m.add("act_c_gate_extension", lin(gx[s + 1]) - lin(activ_left[s + 1]) - half[s + 1], ">=", extension,
                      when=[(share[s], False)])
                m.add("act_b_activ_space", lin(activ_left[s + 1]) - lin(activ_right[s]), ">=", self.rule("Act.b"),
                      when=[(share[s], False)])

            for s in range(count):
                left_when = [(bare[s - 1], False)] if s > 0 else []
                right_when = [(bare[s], False)] if s < count - 1 else []
                m.add("cnt_f_contact_to_gate", lin(gx[s]) - lin(left_col[s]) - half[s], ">=", f_offset,
                      when=left_when)
                m.add("cnt_f_contact_to_gate", lin(right_col[s]) - lin(gx[s]) - half[s], ">=", f_offset,
                      when=right_when)

            for s in range(count):
                off_gate = self.rule("Cnt.a") // 2
                m.add("cnt_j_contact_off_gate", lin(gx[s]) - lin(left_col[s]) - half[s], ">=", off_gate,
                      when=[(bare[s - 1], False)] if s > 0 else [])
                m.add("cnt_j_contact_off_gate", lin(right_col[s]) - lin(gx[s]) - half[s], ">=", off_gate,
                      when=[(bare[s], False)] if s < count - 1 else [])

            m.add("cnt_c_activ_enclosure", lin(left_col[0]) - lin(activ_left[0]), ">=", enclosure)
            m.add("cnt_c_activ_enclosure", lin(activ_right[-1]) - lin(right_col[-1]), ">=", enclosure)
            m.add("act_c_gate_extension", lin(gx[0]) - lin(activ_left[0]) - half[0], ">=", extension)
            m.add("act_c_gate_extension", lin(activ_right[-1]) - lin(gx[-1]) - half[-1], ">=", extension)
            m.add("cell_edge", lin(activ_left[0]), ">=", self.grid(starts[kind]))
            m.add("cell_edge", lin(activ_right[-1]) - width, "<=", -self.grid(t.activ_edge))
            for s in range(count):
                m.add("order", lin(activ_left[s]) - lin(left_col[s]), "<=", 0)
                m.add("order", lin(right_col[s]) - lin(activ_right[s]), "<=", 0)

            spans = {d: self.blocked(kind, cell.fingers[d].width) for d in names}
            for s in range(count):
                for side, column in (("left", left_col[s]), ("right", right_col[s])):
                    gone = None
                    if side == "left" and s > 0:
                        gone = bare[s - 1]
                    if side == "right" and s < count - 1:
                        gone = bare[s]
                    member = {}
                    for net in cell.nets:
                        expression = is_net(s, side, net)
                        if not expression.terms:
                            continue
                        var = m.bool_var(f"m_{kind}_{s}_{side}_{net}")
                        m.add("columns", lin(var) - expression, "<=", 0)
                        lower = expression - lin(gone) if gone is not None else expression
                        m.add("columns", lin(var) - lower, ">=", 0)
                        member[net] = lin(var)

                    # tracks under the contacts' own Metal1, and those it passes on the way to a rail or trunk
                    blocks, below, above, supply = {}, {}, {}, {}
                    for k in template_module.band_tracks(kind, t):
                        blocks[k] = sum((lin(assign[d, s]) for d in names if k in spans[d]), Linear({}))
                        if gone is not None:
                            blocks[k] = blocks[k] - lin(gone)
                        below[k] = sum((lin(assign[d, s]) for d in names if k < min(spans[d])), Linear({}))
                        above[k] = sum((lin(assign[d, s]) for d in names if k > max(spans[d])), Linear({}))
                        supply[k] = sum((lin(z[d, s, phase]) for d in names for phase in (0, 1)
                                         if side_net(d, phase, side) == BODIES[kind]
                                         and (k < min(spans[d]) if kind == "n" else k > max(spans[d]))),
                                        Linear({}))
                    self.columns.append({"name": f"{kind}_{s}_{side}", "row": kind, "x": lin(column),
                                         "half": self.t.rule("Cnt.a") // 2, "member": member, "gone": gone,
                                         "blocks": blocks, "below": below, "above": above, "supply": supply})

            self.slots[kind] = {"names": names, "assign": assign, "flip": flip, "gx": gx, "left": left_col,
                                "right": right_col, "activ_left": activ_left, "activ_right": activ_right,
                                "share": share, "bare": bare}

        # shared poly lines
        paired = set()
        for n_name, p_name in greedy_pairs(cell):
            m.add("gate_columns", lin(self.gate_x[n_name]) - lin(self.gate_x[p_name]), "==", 0)
            paired.update((n_name, p_name))
            self.pads.append({"name": f"pad_{n_name}", "row": "both", "x": lin(self.gate_x[n_name]),
                              "half": self.pad_half(), "track": template_module.SHARED_GATE_TRACK, "net": cell.fingers[n_name].gate,
                              "fingers": (n_name, p_name)})
        for name, finger in cell.fingers.items():
            if name not in paired:
                track = template_module.N_GATE_TRACK if finger.kind == "n" else template_module.P_GATE_TRACK
                self.pads.append({"name": f"pad_{name}", "row": finger.kind, "x": lin(self.gate_x[name]),
                                  "half": self.pad_half(), "track": track, "net": finger.gate, "fingers": (name,)})

        if cell.ties:
            self.build_ties(width, limit)
        self.build_routing(limit, width)
        self.build_objective()

    def build_ties(self, width, limit):
        m, t = self.model, self.t
        self.tie_left = m.int_var("tie_left", 0, limit)
        self.tie_right = m.int_var("tie_right", 0, limit)
        self.x_vars += [self.tie_left, self.tie_right]
        m.add("nw_e1_tie_inset", lin(self.tie_left), "==", self.grid(t.tie_side))
        m.add("nw_e1_tie_inset", lin(self.tie_right) - width, "==", -self.grid(t.tie_side))
        m.add("tie_width", lin(self.tie_right) - lin(self.tie_left), ">=",
              self.rule("Cnt.a") + 2 * self.rule("Cnt.c"))

    def island_geometry(self):
        return geometry.island(self.cell, self.t)

    def blocked(self, kind, width, low=False):
        return geometry.blocked(kind, width, self.t, low)

    def island_pieces(self):
        """Fixed pieces of Metal1 that the island and the VDD tie put into the routing."""
        t, g, finger = self.t, self.island, self.cell.island
        tracks = template_module.band_tracks("n", t)
        spans = self.blocked("n", finger.width)
        one, none = Linear({}, 1), Linear({})
        column = {"name": "island_drain", "row": "n", "x": Linear({}, self.grid(g["drain"])),
                  "half": t.rule("Cnt.a") // 2, "member": {finger.drain: one}, "gone": None,
                  "blocks": {k: one if k in spans else none for k in tracks},
                  "below": {k: one if k < min(spans) else none for k in tracks},
                  "above": {k: one if k > max(spans) else none for k in tracks},
                  "supply": {k: none for k in tracks}}
        self.columns.append(column)
        self.pads.append({"name": f"pad_{finger.name}", "row": "n", "x": Linear({}, self.grid(g["gate"])),
                          "half": self.pad_half(), "track": template_module.N_GATE_TRACK, "net": finger.gate,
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

        # the two columns at a shared diffusion are one, so they take one trunk
        for kind, slots in self.slots.items():
            for s, share in enumerate(slots["share"]):
                a = next(c for c in self.columns if c["name"] == f"{kind}_{s}_right")
                b = next(c for c in self.columns if c["name"] == f"{kind}_{s + 1}_left")
                if a["choice"] is not None and b["choice"] is not None:
                    m.add("trunk_choice", lin(a["choice"]) - lin(b["choice"]), "==", 0, when=[(share, True)])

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
                count += 1
                apart = -(-(a["half"] + b["half"] + spacing * self.t.grid) // self.t.grid)
                left = m.bool_var(f"left_{count}")
                right = m.bool_var(f"right_{count}")
                m.add("m1_b_vertical", b["x"] - a["x"], ">=", apart, when=[(left, True)])
                m.add("m1_b_vertical", a["x"] - b["x"], ">=", apart, when=[(right, True)])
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
                    m.add("m1_b_vertical", a["cover"][k] + b["cover"][k] - lin(left) - lin(right) - same, "<=", 1)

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
        limit = self.max_sites * self.grid(self.t.site_width)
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
        worst_x = (len(self.x_vars) + len(indices)) * limit

        order_sum = Linear({})
        worst_order = 0
        for kind, slots in self.slots.items():
            for var in slots["flip"].values():
                order_sum = order_sum + lin(var)
                worst_order += 1
        ports = [net for net in cell.ports if net in self.landing]
        for rank, net in enumerate(ports, start=1):
            order_sum = order_sum + lin(self.landing[net], rank)
            worst_order += rank * (self.max_sites - 1)

        order_weight = 1
        track_weight = order_weight * (worst_order + 1)
        x_weight = track_weight * (worst_track + 1)
        # diffusion before wire: every extra um of drain is junction leakage in standby
        activ = Linear({})
        worst_activ = 0
        for slots in self.slots.values():
            for left, right in zip(slots["activ_left"], slots["activ_right"]):
                activ = activ + lin(right) - lin(left)
                worst_activ += limit
        metal2 = sum((lin(jump) for jump, _ in self.jump.values()), Linear({}))
        wire_weight = x_weight * (worst_x + 1)
        activ_weight = wire_weight * (worst_wire + 1)
        metal2_weight = activ_weight * (worst_activ + 1)
        width_weight = metal2_weight * (len(self.jump) + 1)
        self.weights = {"sites": width_weight, "metal2": metal2_weight, "activ": activ_weight, "wire": wire_weight,
                        "x": x_weight, "tracks": track_weight, "order": order_weight}
        m.minimize(width_weight, lin(self.sites), "sites")
        if self.jump:
            m.minimize(metal2_weight, metal2, "Metal2 segments")
        m.minimize(activ_weight, activ, "Activ length")
        m.minimize(wire_weight, wire, "wire length")
        m.minimize(x_weight, x_sum, "column x sum")
        m.minimize(track_weight, track_sum, "track sum")
        m.minimize(order_weight, order_sum, "flips and pin tracks")
        self.terms = {"sites": lin(self.sites), "metal2": metal2, "activ": activ, "wire": wire, "x": x_sum,
                      "tracks": track_sum, "order": order_sum}

    def decode(self, values):
        """Builder calls, in um, for a solution: the placement and the pieces at their solved x."""
        placement = Placement(values["sites"])
        for kind, slots in self.slots.items():
            names = slots["names"]
            get = lambda key: [values[v.name] for v in slots[key]]
            order = [next(d for d in names if values[slots["assign"][d, s].name]) for s in range(len(names))]
            placement.rows[kind] = Row(kind, order, {d: values[slots["flip"][d].name] for d in names}, get("gx"),
                                       get("left"), get("right"), get("activ_left"), get("activ_right"),
                                       get("share"), get("bare"))
        if self.cell.ties:
            placement.ties = (values[self.tie_left.name], values[self.tie_right.name])
        solved = SimpleNamespace(t=self.t, cell=self.cell, island=self.island, trunks=self.trunks,
                                 landing=self.landing, jump=self.jump, grid=self.grid, placement=placement)
        solved.columns = [dict(c, x=Linear({}, c["x"].value(values))) for c in self.columns
                          if c["gone"] is None or not values[c["gone"].name]]
        solved.pads = [dict(p, x=Linear({}, p["x"].value(values))) for p in self.pads]
        return geometry.builder_calls(solved, values)

    def pad_half(self):
        return geometry.pad_half(self.t)


def place(cell, short, solver, sites=None):
    """The first release's solve: the single model, then the same model with jumpers if they save a site.
    sites, from the hint file, replaces the model's own bound on the width."""
    started = time.process_time()
    print(f"{cell.name}: the single model, as its hint file asks", flush=True)
    model = CellModel(cell, sites=sites)
    result = solve(model.model)
    conflicts = result["conflicts"]
    metal2 = result["values"] is None
    if not metal2:
        # a Metal2 jumper costs more than any wire, so it can only win by saving a site
        wider = CellModel(cell, metal2=True, sites=sites)
        wider.model.add("fewer_sites", wider.sites, "<=", result["values"]["sites"] - 1)
        wider.model.objective = []
        proof = solve(wider.model)
        conflicts += proof["conflicts"]
        metal2 = proof["values"] is not None
        if not metal2 and proof["reason"] != "INFEASIBLE":
            result["status"] = "feasible"
    if metal2:
        print(f"{cell.name}: the single model with Metal2 jumpers", flush=True)
        model = CellModel(cell, metal2=True, sites=sites)
        result = solve(model.model)
        conflicts += result["conflicts"]
    result["cpu"] = time.process_time() - started
    row = {"cell": short, "status": result["status"], "loops": 1, "conflicts": conflicts, "cpu": result["cpu"],
           "sites": None, "metal2": 0, "wire_um": None, "z3": "-",
           "size": f"{len(model.model.variables)}/{len(model.model.constraints)}"}
    if result["values"] is None:
        row["reason"] = f"CP-SAT: {result['reason']} after {conflicts} conflicts, with Metal2 jumpers offered"
        return row
    values = result["values"]
    row["sites"] = values["sites"]
    row["metal2"] = model.terms["metal2"].value(values)
    row["wire_um"] = model.terms["wire"].value(values) * model.t.grid / 1000
    row["text"] = script(model, result, solver, short) if result["values"] is not None else None
    return row


def solve(model):
    # one worker and no interleaving, as the first release ran, so its layouts stay as they were
    return cpsat.solve(model, workers=1, interleave=False)


def script(cell_model, result, solver, short):
    name = cell_model.cell.name
    values = result["values"]
    lines = [writer.HEADER.format(short=short, solver=solver, name=name)]
    lines.append("# solution")
    lines.append(f"STATUS = {result['status']!r}")
    lines.append(f"OBJECTIVE = {result['objective']}")
    lines.append("SOLUTION = {")
    for key in sorted(values):
        lines.append(f"    {key!r}: {values[key]},")
    lines.append("}")
    lines.append("")
    lines.append("")
    lines.append("def build(path):")
    lines.append(f"    cell = CellBuilder({name!r}, sites=SOLUTION['sites'])")
    for method, arguments in cell_model.decode(values):
        text = ", ".join(f"{key}={writer.format_value(value)}" for key, value in arguments.items())
        lines.append(f"    cell.{method}({text})")
    lines.append("    return cell.write(path)")
    lines.append("")
    lines.append("")
    lines.append('if __name__ == "__main__":')
    lines.append(f"    build(sys.argv[1] if len(sys.argv) > 1 else 'build/gds/{name}.gds')")
    return "\n".join(lines) + "\n"



def check(model, values, objective_claimed=None, rlimit=RLIMIT, stats=None, claimed="optimal"):
    """Fail naming a violated constraint group, or when z3 finds a lower score; None when proven.

    A solution that claims only feasibility must still have no lower score; only its uniqueness is not asked.
    """
    missing = sorted(set(model.variables) - set(values))
    if missing:
        raise GestepError(f"the solution block lacks {len(missing)} variables, first {missing[0]}")
    unknown = sorted(set(values) - set(model.variables))
    if unknown:
        raise GestepError(f"the solution block names {unknown[0]}, which is not in the model")

    reason = holds(model, values)
    if reason:
        return reason
    compiled = Compiled(model)

    score = model.objective_value(values)
    if objective_claimed is not None and score != objective_claimed:
        return f"the solution scores {score}, not the {objective_claimed} that its header claims"
    solver = z3.Solver()
    solver.set("rlimit", rlimit)
    solver.add(compiled.bounds)
    solver.add([formula for _, formula in compiled.constraints])
    solver.add(compiled.objective < score)
    verdict = solver.check()
    if stats is not None:
        stats.update(statistics(solver))
    if verdict == z3.sat:
        better = solver.model()
        lower = model.objective_value({name: better.eval(var, model_completion=True).as_long()
                                       for name, var in compiled.vars.items()})
        return f"z3 finds a solution that scores {lower}, below the {score} of this one"
    if verdict == z3.unknown:
        if "interrupted" in solver.reason_unknown():
            raise cpsat.Interrupted("interrupted")
        raise Undecided(f"z3 did not decide optimality within rlimit {rlimit}: {solver.reason_unknown()}")
    if claimed == "feasible":
        # no lower score exists, so the solution is optimal after all; only an optimum must be unique
        return None

    # the optimum must be unique, so a legal layout with other choices at the same score is caught too
    layout = [name for name in compiled.vars if name.startswith(LAYOUT_PREFIXES)]
    solver = z3.Solver()
    solver.set("rlimit", rlimit)
    solver.add(compiled.bounds)
    solver.add([formula for _, formula in compiled.constraints])
    solver.add(compiled.objective <= score)
    solver.add(z3.Or([compiled.vars[name] != values[name] for name in layout] or [z3.BoolVal(False)]))
    verdict = solver.check()
    if stats is not None:
        found = statistics(solver)
        stats["conflicts"] = stats.get("conflicts", 0) + found["conflicts"]
        stats["rlimit"] = stats.get("rlimit", 0) + found["rlimit"]
    if verdict == z3.sat:
        other = solver.model()
        differ = next(name for name in layout
                      if other.eval(compiled.vars[name], model_completion=True).as_long() != values[name])
        return f"z3 finds another layout with the same score {score} ({differ} differs)"
    if verdict == z3.unknown:
        if "interrupted" in solver.reason_unknown():
            raise cpsat.Interrupted("interrupted")
        raise Undecided(f"z3 did not decide uniqueness within rlimit {rlimit}: {solver.reason_unknown()}")
    return None


def read(path):
    """The first release's solution block: values, objective and status."""
    found = solution.assignments(path, ("STATUS", "OBJECTIVE", "SOLUTION"))
    values = solution.values_of(path, found)
    if not solution.whole(found["OBJECTIVE"]):
        raise GestepError(f"{path}: OBJECTIVE is garbled")
    if found["STATUS"] not in ("optimal", "feasible"):
        raise GestepError(f"{path}: STATUS {found['STATUS']!r} is neither optimal nor feasible")
    return values, found["OBJECTIVE"], found["STATUS"]


def check_script(cell, path, stats=None, sites=None):
    """The first release's z3 check of a layout script: feasibility and a lower score."""
    values, objective, claimed = read(path)
    metal2 = any(name.startswith("m2j_") for name in values)
    return check(CellModel(cell, metal2=metal2, sites=sites).model, values, objective, stats=stats, claimed=claimed)
