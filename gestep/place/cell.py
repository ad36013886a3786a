"""The placement and routing model of one cell: device order, flips, diffusion sharing, columns and tracks."""

import math
from dataclasses import dataclass, field
from pathlib import Path

from gestep import template as template_module
from gestep.errors import GestepError
from gestep.place.model import Linear, Model, lin
from gestep.views.cdl import read_cdl

MODELS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
BODIES = {"n": "VSS", "p": "VDD"}
KNOWN_PARAMS = {"w", "l", "m", "ng"}
SUPPLIES = ("VDD", "VSS")
GAP = tuple(range(template_module.N_GATE_TRACK, template_module.P_GATE_TRACK + 1))


@dataclass
class Finger:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: int
    length: int
    parent: str = ""


@dataclass
class Cell:
    name: str
    ports: list
    fingers: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    pairs: list = field(default_factory=list)
    nets: list = field(default_factory=list)
    internal: set = field(default_factory=set)
    ties: tuple = ()


def on_grid(value_nm, step):
    if value_nm % step:
        raise GestepError(f"{value_nm} nm is off the {step} nm grid")
    return value_nm // step


def cdl_path(cells_dir, short):
    return Path(cells_dir) / f"gestep_{short}.cdl"


def read_cell(cells_dir, short, t=None):
    t = t or template_module.get()
    path = cdl_path(cells_dir, short)
    if not path.exists():
        raise GestepError(f"unknown cell {short}: no {path}")
    subckt = read_cdl(path)
    if subckt.name != f"gestep_{short}":
        raise GestepError(f"{path} defines {subckt.name}, not gestep_{short}")
    cell = Cell(subckt.name, list(subckt.ports))
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].upper() == "*.TIES":
            cell.ties = tuple(words[1:])
            if cell.ties != SUPPLIES:
                raise GestepError(f"{path}: *.TIES must name VDD VSS, not {' '.join(cell.ties)}")
    for supply in SUPPLIES:
        if supply not in subckt.ports:
            raise GestepError(f"{subckt.name} has no {supply} port")
    for device in subckt.devices:
        model = device.type.lower()
        if model not in MODELS:
            raise GestepError(f"{subckt.name}: device {device.name} is a {device.type}; "
                              f"the template places only {', '.join(MODELS)}")
        kind = MODELS[model]
        if device.bulk != BODIES[kind]:
            raise GestepError(f"{subckt.name}: device {device.name} has its body on {device.bulk}; "
                              f"the template puts {kind} bodies on {BODIES[kind]}")
        for key in ("w", "l"):
            if key not in device.params:
                raise GestepError(f"{subckt.name}: device {device.name} has no {key}")
        unknown = sorted(set(device.params) - KNOWN_PARAMS)
        if unknown:
            raise GestepError(f"{subckt.name}: device {device.name} has parameter {unknown[0]}, "
                              f"which the placer does not know")
        if device.params.get("ng", 1) != 1:
            raise GestepError(f"{subckt.name}: device {device.name} has ng = {device.params['ng']}; "
                              f"give fingers as separate devices or a wider w, which the placer folds")
        multiplier = device.params.get("m", 1)
        if multiplier != int(multiplier) or multiplier < 1:
            raise GestepError(f"{subckt.name}: device {device.name} has m = {multiplier}, not a whole number")
        width = template_module.nm(round(device.params["w"], 4))
        length = template_module.nm(round(device.params["l"], 4))
        least = t.rule("Gat.a3" if kind == "n" else "Gat.a4")
        if length < least:
            raise GestepError(f"{subckt.name}: device {device.name} has l below {least / 1000} um")
        multiplier = int(multiplier)
        folds = math.ceil(width / t.max_width)
        if width % (folds * t.grid):
            raise GestepError(f"{subckt.name}: device {device.name} of w = {width / 1000} um "
                              f"does not fold into {folds} fingers on the {t.grid} nm grid")
        finger_width = width // folds
        if finger_width < t.rule("Cnt.a") + 2 * t.rule("Cnt.c"):
            raise GestepError(f"{subckt.name}: device {device.name} is too narrow for a contact")
        count = folds * multiplier
        for index in range(count):
            name = device.name if count == 1 else f"{device.name}_{index}"
            finger = Finger(name, kind, device.drain, device.gate, device.source, finger_width, length, device.name)
            cell.fingers[name] = finger
            cell.rows.setdefault(kind, []).append(name)
    cell.rows.setdefault("n", [])
    cell.rows.setdefault("p", [])

    for supply in SUPPLIES:
        for finger in cell.fingers.values():
            if supply in (finger.drain, finger.source) and supply != BODIES[finger.kind]:
                raise GestepError(f"{subckt.name}: device {finger.name} connects diffusion to {supply}, "
                                  f"which the {finger.kind} row cannot reach")
            if finger.gate in SUPPLIES:
                raise GestepError(f"{subckt.name}: device {finger.name} has its gate on {finger.gate}")

    nets = []
    for finger in cell.fingers.values():
        for net in (finger.drain, finger.gate, finger.source):
            if net not in SUPPLIES and net not in nets:
                nets.append(net)
    for port in cell.ports:
        if port not in SUPPLIES and port not in nets:
            raise GestepError(f"{subckt.name}: port {port} reaches no device")
    cell.nets = nets

    # a net between exactly two diffusions and nothing else needs no contact where they share
    for net in nets:
        terminals = [f for f in cell.fingers.values() for n in (f.drain, f.source) if n == net]
        gates = [f for f in cell.fingers.values() if f.gate == net]
        if net not in cell.ports and not gates and len(terminals) == 2:
            cell.internal.add(net)

    # gates of one net and one length in both rows share a poly line
    free_p = list(cell.rows["p"])
    for n_name in cell.rows["n"]:
        n_finger = cell.fingers[n_name]
        for p_name in free_p:
            p_finger = cell.fingers[p_name]
            if p_finger.gate == n_finger.gate and p_finger.length == n_finger.length:
                cell.pairs.append((n_name, p_name))
                free_p.remove(p_name)
                break
    return cell


class CellModel:
    """Builds the solver-neutral model of a cell and decodes a solution into geometry."""

    def __init__(self, cell, t=None):
        self.cell = cell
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

        widest = 0
        for kind in ("n", "p"):
            span = sum(cell.fingers[f].length + 2 * (t.rule("Cnt.f") + t.rule("Cnt.a") + t.rule("Cnt.c"))
                       + t.rule("Act.b") for f in cell.rows[kind])
            widest = max(widest, span)
        if cell.ties:
            widest = max(widest, 2 * t.tie_side + t.rule("Cnt.a") + 2 * t.rule("Cnt.c"))
        self.max_sites = max(1, math.ceil(widest / t.site_width) + 1)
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
            assign = {(d, s): m.bool_var(f"a_{kind}_{d}_{s}") for d in names for s in range(count)}
            flip = {d: m.bool_var(f"flip_{d}") for d in names}
            for d in names:
                m.add("order", sum((lin(assign[d, s]) for s in range(count)), Linear({})), "==", 1)
            for first, second in zip(names, names[1:]):
                if cell.fingers[first].parent == cell.fingers[second].parent:
                    m.add("finger_order", sum((lin(assign[second, s], s) - lin(assign[first, s], s)
                                               for s in range(count)), Linear({})), ">=", 1)
            for s in range(count):
                m.add("order", sum((lin(assign[d, s]) for d in names), Linear({})), "==", 1)
            z = {}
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

            def side_net(d, phase, side):
                finger = cell.fingers[d]
                left, right = (finger.source, finger.drain) if not phase else (finger.drain, finger.source)
                return left if side == "left" else right

            def is_net(s, side, net):
                return sum((lin(z[d, s, phase]) for d in names for phase in (0, 1)
                            if side_net(d, phase, side) == net), Linear({}))

            def slot_sum(s, value):
                return sum((lin(assign[d, s], value(cell.fingers[d])) for d in names), Linear({}))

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
                for net in set(side_net(d, p, side) for d in names for p in (0, 1) for side in ("left", "right")):
                    m.add("diffusion_share", is_net(s, "right", net) - is_net(s + 1, "left", net), "==", 0,
                          when=[(share[s], True)])
                for value in (lambda f: self.grid(f.width), lambda f: self.grid(f.length)):
                    m.add("diffusion_share", slot_sum(s, value) - slot_sum(s + 1, value), "==", 0,
                          when=[(share[s], True)])
                internal = sum((is_net(s, "right", net) for net in cell.internal), Linear({}))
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
                m.add("cnt_b_contact_space", lin(left_col[s + 1]) - lin(right_col[s]), ">=",
                      self.rule("Cnt.a") + self.rule("Cnt.b"), when=[(share[s], False)])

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
            m.add("cell_edge", lin(activ_left[0]), ">=", self.grid(t.activ_edge))
            m.add("cell_edge", lin(activ_right[-1]) - width, "<=", -self.grid(t.activ_edge))
            for s in range(count):
                m.add("order", lin(activ_left[s]) - lin(left_col[s]), "<=", 0)
                m.add("order", lin(right_col[s]) - lin(activ_right[s]), "<=", 0)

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
                    self.columns.append({"name": f"{kind}_{s}_{side}", "row": kind, "x": lin(column),
                                         "half": self.t.rule("Cnt.a") // 2, "member": member, "gone": gone})

            self.slots[kind] = {"names": names, "assign": assign, "flip": flip, "gx": gx, "left": left_col,
                                "right": right_col, "activ_left": activ_left, "activ_right": activ_right,
                                "share": share, "bare": bare}

        # shared poly lines
        paired = set()
        for n_name, p_name in cell.pairs:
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

    def build_routing(self, limit, width):
        m, t, cell = self.model, self.t, self.cell
        spacing = self.rule("M1.b")
        wire_half = self.grid(t.rule("M1.a")) // 2
        edge = self.grid(t.metal1_edge)

        self.on = {}
        self.lo = {}
        self.hi = {}
        self.used = {}
        for net in cell.nets:
            used = m.bool_var(f"used_{net}")
            self.used[net] = used
            on = {track: m.bool_var(f"on_{net}_{track}") for track in GAP}
            self.on[net] = on
            m.add("tracks", sum((lin(v) for v in on.values()), Linear({})) - lin(used), "==", 0)
            lo = m.int_var(f"lo_{net}", 0, limit)
            hi = m.int_var(f"hi_{net}", 0, limit)
            self.x_vars += [lo, hi]
            self.lo[net], self.hi[net] = lo, hi
            m.add("tracks", lin(hi) - lin(lo), ">=", 0)
            m.add("edge_metal1", lin(lo), ">=", edge + wire_half, when=[(used, True)])
            m.add("edge_metal1", lin(hi) - width, "<=", -(edge + wire_half), when=[(used, True)])
            m.add("tracks", lin(lo), "==", 0, when=[(used, False)])
            m.add("tracks", lin(hi), "==", 0, when=[(used, False)])
            if net not in cell.internal:
                m.add("tracks", lin(used), "==", 1)

        # every terminal lies on its trunk
        for column in self.columns:
            for net, member in column["member"].items():
                var = next(iter(member.terms))
                m.add("trunk_span", lin(self.lo[net]) - column["x"], "<=", 0, when=[(var, True)])
                m.add("trunk_span", lin(self.hi[net]) - column["x"], ">=", 0, when=[(var, True)])
                m.add("tracks", lin(var) - lin(self.used[net]), "<=", 0)
        for pad in self.pads:
            m.add("trunk_span", lin(self.lo[pad["net"]]) - pad["x"], "<=", 0)
            m.add("trunk_span", lin(self.hi[pad["net"]]) - pad["x"], ">=", 0)

        # gate-only nets need trunk length for M1.d
        area = round(t.rules["M1.d"] * 1e6)
        length = -(-area // t.rule("M1.a"))
        span = -(-(length - t.rule("M1.a")) // self.t.grid)
        for net in cell.nets:
            if not any(net in c["member"] for c in self.columns):
                m.add("m1_d_area", lin(self.hi[net]) - lin(self.lo[net]), ">=", span)

        # gap coverage of every vertical piece of Metal1
        self.cover = {}
        for column in self.columns:
            cover = {}
            for track in GAP:
                var = m.bool_var(f"cov_{column['name']}_{track}")
                cover[track] = var
                for net, member in column["member"].items():
                    if column["row"] == "n":
                        reach = [self.on[net][k] for k in GAP if k >= track]
                    else:
                        reach = [self.on[net][k] for k in GAP if k <= track]
                    m.add("coverage", lin(var) - member - sum((lin(v) for v in reach), Linear({})), ">=", -1)
            self.cover[column["name"]] = cover
        for pad in self.pads:
            cover = {}
            for track in GAP:
                if track == pad["track"]:
                    cover[track] = Linear({}, 1)
                    continue
                var = m.bool_var(f"cov_{pad['name']}_{track}")
                cover[track] = lin(var)
                if track > pad["track"]:
                    reach = [self.on[pad["net"]][k] for k in GAP if k >= track]
                else:
                    reach = [self.on[pad["net"]][k] for k in GAP if k <= track]
                m.add("coverage", lin(var) - sum((lin(v) for v in reach), Linear({})), ">=", 0)
            self.cover[pad["name"]] = cover

        def cover_of(piece, track):
            value = self.cover[piece["name"]][track]
            return value if isinstance(value, Linear) else lin(value)

        def member_of(piece, net):
            if "member" in piece:
                return piece["member"].get(net, Linear({}))
            return Linear({}, 1 if piece["net"] == net else 0)

        # vertical against vertical, where rows or pads can meet
        pieces = [dict(c, kind="column") for c in self.columns] + [dict(p, kind="pad") for p in self.pads]

        def may_meet(a, b):
            rows = {a["row"], b["row"]}
            if a["kind"] == "column" and b["kind"] == "column":
                return rows == {"n", "p"}
            if a["kind"] == "pad" and b["kind"] == "pad":
                return rows == {"n", "p"}
            column, pad = (a, b) if a["kind"] == "column" else (b, a)
            return pad["row"] in ("n", "p") and pad["row"] != column["row"]

        count = 0
        for i, a in enumerate(pieces):
            for b in pieces[i + 1:]:
                if not may_meet(a, b):
                    continue
                count += 1
                apart = a["half"] + b["half"] + spacing * self.t.grid
                apart = -(-apart // self.t.grid)
                left = m.bool_var(f"left_{count}")
                right = m.bool_var(f"right_{count}")
                m.add("m1_b_vertical", b["x"] - a["x"], ">=", apart, when=[(left, True)])
                m.add("m1_b_vertical", a["x"] - b["x"], ">=", apart, when=[(right, True)])
                same = m.bool_var(f"same_{count}")
                both = Linear({})
                for net in cell.nets:
                    ma, mb = member_of(a, net), member_of(b, net)
                    if not ma.terms and not ma.const or not mb.terms and not mb.const:
                        continue
                    var = m.bool_var(f"both_{count}_{net}")
                    m.add("m1_b_vertical", lin(var) - ma, "<=", 0)
                    m.add("m1_b_vertical", lin(var) - mb, "<=", 0)
                    both = both + lin(var)
                m.add("m1_b_vertical", lin(same) - both, "<=", 0)
                for track in GAP:
                    m.add("m1_b_vertical", cover_of(a, track) + cover_of(b, track) - lin(left) - lin(right) - lin(same),
                          "<=", 1)

        # trunks against vertical pieces of other nets
        for net in cell.nets:
            for piece in pieces:
                count += 1
                clear = -(-(piece["half"] + spacing * self.t.grid + wire_half * self.t.grid) // self.t.grid)
                left = m.bool_var(f"left_{count}")
                right = m.bool_var(f"right_{count}")
                m.add("m1_b_trunk", piece["x"] - lin(self.lo[net]), "<=", -clear, when=[(left, True)])
                m.add("m1_b_trunk", piece["x"] - lin(self.hi[net]), ">=", clear, when=[(right, True)])
                for track in GAP:
                    m.add("m1_b_trunk", lin(self.on[net][track]) + cover_of(piece, track) - lin(left) - lin(right)
                          - member_of(piece, net), "<=", 1)

        # trunks against trunks on one track
        nets = cell.nets
        for i, a in enumerate(nets):
            for b in nets[i + 1:]:
                count += 1
                gap = 2 * wire_half + spacing
                before = m.bool_var(f"before_{count}")
                after = m.bool_var(f"after_{count}")
                m.add("m1_b_trunk", lin(self.lo[b]) - lin(self.hi[a]), ">=", gap, when=[(before, True)])
                m.add("m1_b_trunk", lin(self.lo[a]) - lin(self.hi[b]), ">=", gap, when=[(after, True)])
                for track in GAP:
                    m.add("m1_b_trunk", lin(self.on[a][track]) + lin(self.on[b][track]) - lin(before) - lin(after),
                          "<=", 1)

        # pins: each port trunk covers its own Metal2 track with a Via1 landing
        site = self.grid(t.site_width)
        offset = self.grid(t.m2_offset)
        landing = -(-(t.rule("V1.a") // 2 + t.rule("V1.c1")) // self.t.grid) - wire_half
        self.landing = {}
        ports = [net for net in cell.nets if net in cell.ports]
        for net in ports:
            index = m.int_var(f"m2_{net}", 0, self.max_sites - 1)
            self.landing[net] = index
            m.add("pin_access", lin(self.lo[net]) - lin(index, site), "<=", offset - landing)
            m.add("pin_access", lin(self.hi[net]) - lin(index, site), ">=", offset + landing)
        for i, a in enumerate(ports):
            for b in ports[i + 1:]:
                count += 1
                below = m.bool_var(f"below_{count}")
                m.add("pin_access", lin(self.landing[b]) - lin(self.landing[a]), ">=", 1, when=[(below, True)])
                m.add("pin_access", lin(self.landing[a]) - lin(self.landing[b]), ">=", 1, when=[(below, False)])

    def build_objective(self):
        m, cell = self.model, self.cell
        pitch = self.grid(self.t.track_pitch)
        homes = {}
        for finger in cell.fingers.values():
            home = template_module.N_GATE_TRACK if finger.kind == "n" else template_module.P_GATE_TRACK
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
            wire = wire + lin(self.hi[net]) - lin(self.lo[net])
            cost_max = 0
            for track, var in self.on[net].items():
                cost = sum(abs(track - home) for home in homes.get(net, [])) * pitch
                wire = wire + lin(var, cost)
                track_sum = track_sum + lin(var, track)
                cost_max = max(cost_max, cost)
            worst_track += max(GAP)
            worst_wire += limit + cost_max
        x_sum = sum((lin(v) for v in self.x_vars), Linear({}))
        x_sum = x_sum + sum((lin(v) for v in self.landing.values()), Linear({}))
        worst_x = (len(self.x_vars) + len(self.landing)) * limit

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
        wire_weight = x_weight * (worst_x + 1)
        activ_weight = wire_weight * (worst_wire + 1)
        width_weight = activ_weight * (worst_activ + 1)
        self.weights = {"sites": width_weight, "activ": activ_weight, "wire": wire_weight, "x": x_weight, "tracks": track_weight,
                        "order": order_weight}
        m.minimize(width_weight, lin(self.sites), "sites")
        m.minimize(activ_weight, activ, "Activ length")
        m.minimize(wire_weight, wire, "wire length")
        m.minimize(x_weight, x_sum, "column x sum")
        m.minimize(track_weight, track_sum, "track sum")
        m.minimize(order_weight, order_sum, "flips and pin tracks")
        self.terms = {"sites": lin(self.sites), "activ": activ, "wire": wire, "x": x_sum, "tracks": track_sum, "order": order_sum}

    def decode(self, values):
        """Builder calls, in um, for a solution."""
        t, cell = self.t, self.cell
        um = lambda grid_units: round(grid_units * self.t.grid / 1000, 3)
        nm_um = lambda value: round(value / 1000, 3)
        wire = t.rule("M1.a") // 2
        calls = [("frame", {"psd": not cell.ties})]
        if cell.ties:
            x0, x1 = um(values[self.tie_left.name]), um(values[self.tie_right.name])
            calls.append(("tap_strip", {"kind": "p", "x0": x0, "y0": nm_um(t.tie_end), "x1": x1,
                                        "y1": nm_um(t.ptie_top)}))
            calls.append(("tap_strip", {"kind": "n", "x0": x0, "y0": nm_um(t.ntie_bottom), "x1": x1,
                                        "y1": nm_um(t.ntie_top)}))
        wires = []
        pins = []
        column_nets = {}

        for kind, slots in self.slots.items():
            names = slots["names"]
            count = len(names)
            order = [next(d for d in names if values[slots["assign"][d, s].name]) for s in range(count)]
            gx = [values[v.name] for v in slots["gx"]]
            left = [values[v.name] for v in slots["left"]]
            right = [values[v.name] for v in slots["right"]]
            activ_left = [values[v.name] for v in slots["activ_left"]]
            activ_right = [values[v.name] for v in slots["activ_right"]]
            share = [values[v.name] for v in slots["share"]]
            bare = [values[v.name] for v in slots["bare"]]
            start = 0
            for s in range(count):
                if s < count - 1 and share[s]:
                    continue
                group = range(start, s + 1)
                contacts = [left[start]] + [right[k] for k in group if k == s or not bare[k]]
                finger = cell.fingers[order[start]]
                calls.append(("stack", {"kind": kind, "w": nm_um(finger.width), "l": nm_um(finger.length),
                                        "gates": [um(gx[k]) for k in group], "contacts": [um(x) for x in contacts],
                                        "left": um(activ_left[start]), "right": um(activ_right[s])}))
                for k in group:
                    f = cell.fingers[order[k]]
                    flipped = values[slots["flip"][order[k]].name]
                    left_net, right_net = (f.source, f.drain) if not flipped else (f.drain, f.source)
                    if k == start or not bare[k - 1]:
                        column_nets.setdefault((kind, left[k]), (left_net, f.width))
                    if k == s or not bare[k]:
                        column_nets.setdefault((kind, right[k]), (right_net, f.width))
                start = s + 1

        for pad in self.pads:
            x = values[next(iter(pad["x"].terms)).name]
            finger = cell.fingers[pad["fingers"][0]]
            y = t.track_y(pad["track"])
            half = finger.length // 2
            if pad["row"] == "both":
                poly = (x * self.t.grid - half, t.n_activ_top, x * self.t.grid + half, t.p_activ_bottom)
            elif pad["row"] == "n":
                poly = (x * self.t.grid - half, t.n_activ_top, x * self.t.grid + half, y)
            else:
                poly = (x * self.t.grid - half, y, x * self.t.grid + half, t.p_activ_bottom)
            calls.append(("poly", {"x0": nm_um(poly[0]), "y0": nm_um(poly[1]), "x1": nm_um(poly[2]),
                                   "y1": nm_um(poly[3])}))
            calls.append(("gate_contact", {"x": um(x), "y": nm_um(y), "l": nm_um(finger.length)}))
            net = pad["net"]
            track = self.track_of(values, net)
            if track != pad["track"]:
                low, high = sorted((y, t.track_y(track)))
                wires.append((net, x * self.t.grid - wire, low - wire, x * self.t.grid + wire, high + wire))

        from gestep.pcells.draw import metal1_extent, row_span
        for (kind, x), (net, width) in sorted(column_nets.items()):
            bottom, top = metal1_extent(*row_span(kind, width, t), t)
            xc = x * self.t.grid
            if net == "VSS":
                wires.append((net, xc - wire, 0, xc + wire, bottom))
            elif net == "VDD":
                wires.append((net, xc - wire, top, xc + wire, t.row_height))
            else:
                y = t.track_y(self.track_of(values, net))
                if kind == "n":
                    wires.append((net, xc - wire, top, xc + wire, y + wire))
                else:
                    wires.append((net, xc - wire, y - wire, xc + wire, bottom))

        # port trunks take the height of a Via1 landing along their length, so no notch forms at the pad
        via_x = t.rule("V1.a") // 2 + t.rule("V1.c1")
        via_y = t.rule("V1.a") // 2 + t.rule("V1.c")
        for net in cell.nets:
            if not values[self.used[net].name]:
                continue
            y = t.track_y(self.track_of(values, net))
            lo, hi = values[self.lo[net].name] * self.t.grid, values[self.hi[net].name] * self.t.grid
            half = via_y if net in self.landing else wire
            wires.append((net, lo - wire, y - half, hi + wire, y + half))
            if net in self.landing:
                x = t.m2_track_x(values[self.landing[net].name])
                pins.append((net, x - via_x, y - via_y, x + via_x, y + via_y))

        for net, x0, y0, x1, y1 in wires:
            calls.append(("metal1", {"net": net, "x0": nm_um(x0), "y0": nm_um(y0), "x1": nm_um(x1), "y1": nm_um(y1)}))
        for net, x0, y0, x1, y1 in pins:
            calls.append(("pin", {"net": net, "x0": nm_um(x0), "y0": nm_um(y0), "x1": nm_um(x1), "y1": nm_um(y1)}))
        return calls

    def pad_half(self):
        """Half the length of a gate contact's Metal1 pad, endcaps included."""
        return self.t.rule("Cnt.a") // 2 + self.t.rule("M1.c1")

    def track_of(self, values, net):
        return next(track for track, var in self.on[net].items() if values[var.name])
