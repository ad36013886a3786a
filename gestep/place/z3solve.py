"""z3 back end: a solve from scratch, and the four proofs that check a layout script."""

import signal

import z3

from gestep.errors import GestepError
from gestep.place import cpsat
from gestep.place.placement import PROVEN, PlacementModel
from gestep.place.routing import RoutingModel

RLIMIT = 50_000_000
SOLVE_RLIMIT = 400_000_000
PROOFS = ("constraints", "cuts", "placement", "routing")
# variables that name a layout; the rest follow from them or only serve the constraints
ROUTING_PREFIXES = ("used_", "on_", "lo_", "hi_", "m2_", "m2j_", "second_")

# fixed seeds, so that repeated runs count the same conflicts
z3.set_param("smt.random_seed", 1)
z3.set_param("sat.random_seed", 1)


class Undecided(GestepError):
    """z3 answered unknown within its rlimit: the proof is open, not failed."""


def optimum_open(reason):
    """A check that failed only because z3 found a layout that scores as well or better: the script still holds."""
    return reason.startswith("z3 finds ")


class guarded:
    """Ctrl-C during z3 work raises Interrupted once the z3 call in hand returns.

    Inside a query z3 takes the signal itself and answers unknown, which decide() turns into Interrupted.
    Between queries a KeyboardInterrupt raised inside z3's Python layer can be dropped in a destructor or
    come back as a ctypes error, so there the signal only sets a flag.
    """

    def __enter__(self):
        self.hit = False
        self.previous = signal.getsignal(signal.SIGINT)

        def handler(number, frame):
            self.hit = True

        signal.signal(signal.SIGINT, handler)
        return self

    def __exit__(self, kind, error, trace):
        signal.signal(signal.SIGINT, self.previous)
        if self.hit:
            raise cpsat.Interrupted("interrupted") from None
        return False


class Compiled:
    def __init__(self, model):
        self.model = model
        self.vars = {name: z3.Int(name) for name in model.variables}
        self.bounds = []
        for name, var in model.variables.items():
            self.bounds.append(z3.And(self.vars[name] >= var.lo, self.vars[name] <= var.hi))
        self.constraints = [(c, self.formula(c)) for c in model.constraints]
        self.objective = z3.Sum([weight * self.linear(linear) for _, weight, linear in model.objective] or [0])

    def linear(self, linear):
        terms = [coefficient * self.vars[var.name] for var, coefficient in linear.terms.items()]
        return z3.Sum(terms) + linear.const if terms else z3.IntVal(linear.const)

    def formula(self, constraint):
        left = self.linear(constraint.linear)
        body = {"<=": left <= constraint.rhs, ">=": left >= constraint.rhs, "==": left == constraint.rhs}[constraint.op]
        if not constraint.when:
            return body
        guard = z3.And([self.vars[var.name] == (1 if positive else 0) for var, positive in constraint.when])
        return z3.Implies(guard, body)

    def solver(self, rlimit):
        solver = z3.Solver()
        solver.set("rlimit", rlimit)
        solver.add(self.bounds)
        solver.add([formula for _, formula in self.constraints])
        return solver

    def differs(self, values, prefixes):
        names = [name for name in sorted(self.vars) if name.startswith(prefixes)]
        return z3.Or([self.vars[name] != values[name] for name in names] or [z3.BoolVal(False)])

    def value_of(self, found):
        return {name: found.eval(var, model_completion=True).as_long() for name, var in self.vars.items()}


_spent = {"rlimit": 0}


def statistics(solver):
    """Conflicts of this solver, and the resource count spent since the last call (z3 counts it per process)."""
    stats = solver.statistics()
    found = {key: stats.get_key_value(key) for key in stats.keys()}
    conflicts = sum(int(value) for key, value in found.items() if key.endswith("conflicts"))
    total = int(found.get("rlimit count", 0))
    spent = max(0, total - _spent["rlimit"])
    _spent["rlimit"] = max(total, _spent["rlimit"])
    return {"conflicts": conflicts, "rlimit": spent}


def solve(model, rlimit=SOLVE_RLIMIT):
    """Minimise from scratch by descending on the objective."""
    compiled = Compiled(model)
    solver = compiled.solver(rlimit)
    best = None
    while True:
        verdict = solver.check()
        if verdict == z3.unsat:
            status = "optimal" if best is not None else "infeasible"
            break
        if verdict == z3.unknown:
            status = "feasible" if best is not None else "not closed"
            break
        best = compiled.value_of(solver.model())
        solver.add(compiled.objective < model.objective_value(best))
    result = {"status": status, "values": best, **statistics(solver)}
    result["objective"] = model.objective_value(best) if best else None
    return result


def holds(model, values):
    """The first violated constraint group of a model at these values, or None; z3 evaluates each one."""
    compiled = Compiled(model)
    for name, var in model.variables.items():
        if not var.lo <= values[name] <= var.hi:
            return f"variable {name} = {values[name]} lies outside {var.lo}..{var.hi}"
    for constraint, formula in compiled.constraints:
        names = {var.name for var in constraint.linear.terms} | {var.name for var, _ in constraint.when}
        pairs = [(compiled.vars[name], z3.IntVal(values[name])) for name in sorted(names)]
        verdict = z3.simplify(z3.substitute(formula, *pairs)) if pairs else z3.simplify(formula)
        if z3.is_false(verdict):
            return f"constraint group {constraint.group} is violated"
        if not z3.is_true(verdict):
            raise GestepError(f"z3 could not decide a constraint of group {constraint.group}")
    return None


def decide(solver, what, rlimit, stats, proof):
    verdict = solver.check()
    found = statistics(solver)
    entry = stats.setdefault(proof, {"conflicts": 0, "rlimit": 0, "most": 0})
    entry["conflicts"] += found["conflicts"]
    entry["rlimit"] += found["rlimit"]
    entry["most"] = max(entry["most"], found["rlimit"])
    if verdict == z3.unknown:
        if "interrupted" in solver.reason_unknown():
            raise cpsat.Interrupted("interrupted")
        raise Undecided(f"z3 did not decide {what} within rlimit {rlimit}: {solver.reason_unknown()}")
    return verdict


def complete(pm, record, rlimit, stats):
    """Every position of a cut placement, from its choices, offsets and width."""
    compiled = Compiled(pm.model)
    solver = compiled.solver(rlimit)
    for name, value in sorted(record.items()):
        if name not in compiled.vars:
            raise GestepError(f"a cut names {name}, which is not in the placement model")
        solver.add(compiled.vars[name] == value)
    if decide(solver, "a cut placement", rlimit, stats, "cuts") != z3.sat:
        raise GestepError("a cut placement breaks the placement model")
    return compiled.value_of(solver.model())


def check(cell, layout, rlimit=RLIMIT, stats=None):
    """Fail naming the first proof that does not hold; None when all four hold.

    layout is what solution.read returns: the values, the claimed objectives, the status, the cuts.
    """
    stats = {} if stats is None else stats
    values, objective, claimed, cuts = layout["values"], layout["objective"], layout["status"], layout["cuts"]
    pm = PlacementModel(cell)
    placement_names = set(pm.model.variables)
    placement_values = {name: value for name, value in values.items() if name in placement_names}
    missing = sorted(placement_names - set(values))
    if missing:
        raise GestepError(f"the solution block lacks {len(missing)} variables, first {missing[0]}")
    metal2 = any(name.startswith("m2j_") for name in values)
    # 1: every constraint group of both models holds, the placement's first, since its slots build the routing
    reason = holds(pm.model, placement_values)
    if reason:
        return reason
    placement = pm.placement(placement_values)
    rm = RoutingModel(cell, placement, metal2=metal2)
    routing_values = {name: value for name, value in values.items() if name not in placement_names}
    missing = sorted(set(rm.model.variables) - set(routing_values))
    if missing:
        raise GestepError(f"the solution block lacks {len(missing)} variables, first {missing[0]}")
    unknown = sorted(set(routing_values) - set(rm.model.variables))
    if unknown:
        raise GestepError(f"the solution block names {unknown[0]}, which is not in either model")

    reason = holds(rm.model, routing_values)
    stats.setdefault("constraints", {"conflicts": 0, "rlimit": 0, "most": 0})
    if reason:
        return reason
    scores = [pm.model.objective_value(placement_values), rm.model.objective_value(routing_values)]
    if objective is not None and list(objective) != scores:
        return f"the solution scores {scores}, not the {list(objective)} that its header claims"
    jumpers = bool(rm.jump)
    weights = pm.weights
    chosen_key = (placement_values["sites"], pm.terms["activ"].value(placement_values))
    chosen = sum(weights[name] * pm.terms[name].value(placement_values) for name in PROVEN)

    def proven(model, compiled):
        return z3.Sum([weights[name] * compiled.linear(model.terms[name]) for name in PROVEN])

    def outside(compiled):
        """No cut order: each cut holds the order, flips, sharing and pairs of one placement."""
        return [z3.Or([compiled.vars[name] != value for name, value in sorted(record.items())
                       if pm.model.variables[name].boolean] or [z3.BoolVal(False)])
                for record, _ in cuts]

    # 2: no spacers let a cut order route, in its mode, at a lower score than the chosen layout
    stats.setdefault("cuts", {"conflicts": 0, "rlimit": 0, "most": 0})
    for index, (record, mode) in enumerate(cuts, start=1):
        unknown = sorted(set(record) - placement_names)
        if unknown:
            raise GestepError(f"cut {index} names {unknown[0]}, which is not in the placement model")
        for kind, row in sorted(pm.rows.items()):
            taken = [(d, s) for (d, s), var in sorted(row["assign"].items()) if record.get(var.name)]
            if sorted(s for _, s in taken) != list(range(len(row["names"]))) or \
                    sorted(d for d, _ in taken) != sorted(row["names"]):
                raise GestepError(f"cut {index} does not put every finger of the {kind} row in a slot of its own")
        full = complete(pm, record, rlimit, stats)
        placed = Compiled(RoutingModel(cell, pm.placement(full), metal2=mode == "jumpers").model)
        if decide(placed.solver(rlimit), f"cut {index}", rlimit, stats, "cuts") == z3.sat:
            return f"cut {index} routes ({mode}) as placed, so the loop should not have cut it"
        model = PlacementModel(cell)
        model.fix(record)
        RoutingModel(cell, model.symbolic(record), metal2=mode == "jumpers", model=model.model,
                     max_sites=model.max_sites)
        compiled = Compiled(model.model)
        solver = compiled.solver(rlimit)
        solver.add(proven(model, compiled) < chosen)
        if decide(solver, f"cut {index}", rlimit, stats, "cuts") == z3.sat:
            return f"cut {index} routes ({mode}) with spacers that score below the chosen layout"

    # 3: no order outside the cuts scores lower; for a Metal1 layout, none with jumpers is narrower or shorter
    queries = [(False, "lower"), (True, "metal1")] if jumpers else [(True, "lower"), (False, "narrower")]
    for bound_metal1, what in queries:
        model = PlacementModel(cell)
        model.add_crossing(metal1=bound_metal1)
        compiled = Compiled(model.model)
        solver = compiled.solver(rlimit)
        solver.add(outside(compiled))
        if what == "lower":
            solver.add(proven(model, compiled) < chosen)
        else:
            sites = compiled.vars["sites"]
            activ = compiled.linear(model.terms["activ"])
            shorter = activ < chosen_key[1] if what == "narrower" else activ <= chosen_key[1]
            solver.add(z3.Or(sites < chosen_key[0], z3.And(sites == chosen_key[0], shorter)))
        if decide(solver, "the placement optimum", rlimit, stats, "placement") == z3.sat:
            if what == "metal1":
                return ("z3 finds a placement outside the cuts that the Metal1 crossing bound admits, "
                        "no wider and no longer in Activ than this one")
            return f"z3 finds a placement outside the cuts that is {what} than this one"

    # 4: with this placement, no routing scores lower or the same
    compiled = Compiled(rm.model)
    solver = compiled.solver(rlimit)
    solver.add(compiled.objective <= scores[1])
    solver.add(compiled.differs(routing_values, ROUTING_PREFIXES))
    if decide(solver, "the routing optimum", rlimit, stats, "routing") == z3.sat:
        found = compiled.value_of(solver.model())
        return (f"z3 finds a routing of this placement that scores {rm.model.objective_value(found)}, "
                f"against {scores[1]} for this one")
    if claimed not in ("optimal", "feasible"):
        raise GestepError(f"STATUS {claimed!r} is neither optimal nor feasible")
    return None
