"""The placement loop: place to the optimum, route, and cut the orders that do not route."""

import time
from dataclasses import dataclass, field

from gestep.place import cpsat
from gestep.place.model import lin
from gestep.place.placement import PROVEN, PlacementModel
from gestep.place.routing import RoutingModel

# placements tried before a cell counts as not closed
LIMIT = 40


@dataclass
class Result:
    cell: object
    status: str
    placement_model: object = None
    routing_model: object = None
    placement_values: dict = None
    routing_values: dict = None
    cuts: list = field(default_factory=list)
    count: int = 0
    chosen: int = 0
    conflicts: int = 0
    cpu: float = 0.0
    reason: str = ""
    limit_reached: bool = False
    mode: str = ""

    @property
    def values(self):
        return {**self.placement_values, **self.routing_values}


def route(cell, placement, metal2, t=None):
    """The routing model of one placement and CP-SAT's result on it."""
    model = RoutingModel(cell, placement, t, metal2=metal2)
    return model, cpsat.solve(model.model)


def key(model, values):
    """Width, then Activ length: the terms that a jumper layout may not give up."""
    return (values["sites"], model.terms["activ"].value(values))


def proven(model, values):
    """The part of the placement score whose optimum each solve proves: width, Activ length, spacers."""
    return sum(model.weights[name] * model.terms[name].value(values) for name in PROVEN)


def base(values, model):
    """The values of the placement model itself, without the crossing bound's or the cuts' variables."""
    return {name: values[name] for name in sorted(model.base_names)}


def repair(cell, record, metal2, t=None):
    """The best spacers for one order that let it route, or None when no spacers do.

    The placement model with the order, flips, sharing and pairs held, and the routing model on its
    positions, solved as one.
    """
    model = PlacementModel(cell, t)
    model.fix(record)
    RoutingModel(cell, model.symbolic(record), t, metal2=metal2, model=model.model, max_sites=model.max_sites)
    return model, cpsat.solve(model.model, tie_breaks=model.tie_breaks)


def place(cell, t=None, limit=LIMIT, log=print):
    """Branch and bound over orders: a Metal1 layout, then a narrower or shorter one with jumpers.

    Each placement is the optimum of the placement model outside the cuts. When it does not route, its
    order is repaired by the best spacers that route and then cut, so no order is tried twice. The
    search ends when the next placement cannot beat the best routed one.
    """
    started = time.process_time()
    anyway = PlacementModel(cell, t)
    anyway.add_crossing(metal1=False)
    metal1 = PlacementModel(cell, t)
    metal1.add_crossing(metal1=True)
    out = Result(cell, "not closed", placement_model=anyway)
    state = {"status": "optimal", "count": 0}

    def solve(model):
        found = cpsat.solve(model.model, tie_breaks=model.tie_breaks)
        out.conflicts += found["conflicts"]
        if found["values"] is not None and found["status"] != "optimal":
            state["status"] = "feasible"
        return found

    def search(model, metal2, below=None):
        """The best layout of this mode, or None; below bounds the width and Activ length from above."""
        best = None
        mode = "jumpers" if metal2 else "Metal1"
        while True:
            trial = copy(model)
            if below is not None:
                narrower = trial.model.bool_var("narrower")
                trial.model.add("narrower", lin(trial.sites), "<=", below[0] - 1, when=[(narrower, True)])
                trial.model.add("narrower", lin(trial.sites), "==", below[0], when=[(narrower, False)])
                trial.model.add("narrower", trial.terms["activ"], "<=", below[1] - 1, when=[(narrower, False)])
            placed = solve(trial)
            if placed["values"] is None:
                if placed["reason"] != "INFEASIBLE":
                    out.reason = (f"placement {state['count'] + 1}: CP-SAT {placed['reason']} after "
                                  f"{placed['conflicts']} conflicts")
                    out.limit_reached = True
                return best
            values = base(placed["values"], anyway)
            score = proven(anyway, values)
            if best is not None and score >= best["score"]:
                return best
            if state["count"] == limit:
                out.limit_reached = True
                out.reason = f"the loop stopped at its limit of {limit} placements"
                return best
            state["count"] += 1
            count = state["count"]
            placement = anyway.placement(values)
            routing, routed = route(cell, placement, metal2, t)
            out.conflicts += routed["conflicts"]
            if routed["values"] is not None:
                log(f"{cell.name}: placement {count}, {placement.sites} sites, routes ({mode})")
                return candidate(values, routing, routed, count, score)
            record = anyway.record(values)
            _, repaired = repair(cell, record, metal2, t)
            out.conflicts += repaired["conflicts"]
            # an order is dead only where the repair proves it; a repair stopped at its limit leaves it open
            if (repaired["values"] is None and repaired["reason"] != "INFEASIBLE") or \
                    (repaired["values"] is not None and repaired["status"] != "optimal"):
                state["status"] = "feasible"
            found = None
            if repaired["values"] is not None:
                better = base(repaired["values"], anyway)
                routing, routed = route(cell, anyway.placement(better), metal2, t)
                out.conflicts += routed["conflicts"]
                if routed["values"] is not None:
                    found = candidate(better, routing, routed, count, proven(anyway, better))
                    if best is None or found["score"] < best["score"]:
                        best = found
            jumpers = None
            if not metal2:
                # kept in case the loop stops at its limit before any order routes in Metal1
                jumper_model, jumped = route(cell, placement, True, t)
                out.conflicts += jumped["conflicts"]
                if jumped["values"] is not None:
                    jumpers = jumper_model.terms["metal2"].value(jumped["values"])
                    spare = candidate(values, jumper_model, jumped, count, score)
                    spare["jumpers"] = jumpers
                    known = state.get("spare")
                    if known is None or (spare["jumpers"], score) < (known["jumpers"], known["score"]):
                        state["spare"] = spare
            out.cuts.append({"decisions": record, "mode": mode, "key": key(anyway, values), "jumpers": jumpers,
                             "repaired": None if found is None else key(anyway, found["placement_values"])})
            for each in (anyway, metal1):
                each.cut(record, len(out.cuts), spacers=False)
            log(f"{cell.name}: placement {count}, {placement.sites} sites, does not route ({mode}); "
                + (("no spacers route its order" if repaired.get("reason") == "INFEASIBLE" else
                    f"its repair gave no routing ({repaired.get('reason', repaired['status'])})") if found is None else
                   f"its order routes at {found['placement_values']['sites']} sites with other spacers"))

    best = search(metal1, metal2=False)
    if not out.limit_reached:
        jumped = search(anyway, metal2=True, below=None if best is None else key(anyway, best["placement_values"]))
        if jumped is not None:
            best = jumped
    # a placement of the Metal1 search that routed only with jumpers wins where it saves width or Activ
    spare = state.get("spare")
    if spare is not None and (best is None or key(anyway, spare["placement_values"])
                              < key(anyway, best["placement_values"])):
        best = spare
    if best is not None:
        out.placement_values = best["placement_values"]
        out.routing_model = best["routing_model"]
        out.routing_values = best["routing_values"]
        out.chosen = best["count"]
        out.mode = "jumpers" if best["routing_model"].metal2 else "Metal1"
        status = state["status"]
        if best["routing_status"] != "optimal" or out.limit_reached:
            status = "feasible"
        out.status = status
    elif not out.reason:
        out.reason = f"{cell.name}: no placement routes, after {state['count']} placements"
    out.count = state["count"]
    out.cpu = time.process_time() - started
    return out


def candidate(values, routing, routed, count, score):
    return {"placement_values": values, "routing_model": routing, "routing_values": routed["values"],
            "routing_status": routed["status"], "count": count, "score": score}


def copy(model):
    """A copy of the model's constraint list, so that a trial constraint does not stay."""
    result = PlacementModel.__new__(PlacementModel)
    result.__dict__.update(model.__dict__)
    result.model = model.model.copy()
    return result


def objectives(out):
    return [out.placement_model.model.objective_value(out.placement_values),
            out.routing_model.model.objective_value(out.routing_values)]
