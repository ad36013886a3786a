"""z3 back end of the placement model: a solve from scratch, and a check of a CP-SAT solution."""

import z3

from gestep.errors import GestepError

RLIMIT = 50_000_000
SOLVE_RLIMIT = 400_000_000
LAYOUT_PREFIXES = ("sites", "a_", "flip_", "gx_", "gxd_", "cl_", "cr_", "al_", "ar_", "share_", "bare_", "used_",
                   "on_", "lo_", "hi_", "m2_", "tie_")

# fixed seeds, so that repeated runs count the same conflicts
z3.set_param("smt.random_seed", 1)
z3.set_param("sat.random_seed", 1)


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
    solver = z3.Solver()
    solver.set("rlimit", rlimit)
    solver.add(compiled.bounds)
    solver.add([formula for _, formula in compiled.constraints])
    best = None
    while True:
        verdict = solver.check()
        if verdict == z3.unsat:
            status = "optimal" if best is not None else "infeasible"
            break
        if verdict == z3.unknown:
            status = "feasible" if best is not None else "not closed"
            break
        found = solver.model()
        best = {name: found.eval(var, model_completion=True).as_long() for name, var in compiled.vars.items()}
        score = model.objective_value(best)
        solver.add(compiled.objective < score)
    result = {"status": status, "values": best, **statistics(solver)}
    result["objective"] = model.objective_value(best) if best else None
    return result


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
        raise GestepError(f"z3 did not decide optimality within rlimit {rlimit}: {solver.reason_unknown()}")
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
        raise GestepError(f"z3 did not decide uniqueness within rlimit {rlimit}: {solver.reason_unknown()}")
    return None
