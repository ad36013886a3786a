"""CP-SAT back end of the placement model."""

from ortools.sat.python import cp_model

SEED = 1
CONFLICTS = 200000
# deterministic time of each objective stage, a count of work that CP-SAT keeps the same on any machine
WORK = 10.0


def solve(model, conflicts=CONFLICTS, seed=SEED, work=WORK):
    """Minimise the objective's terms one after another, heaviest first.

    The weighted sum that z3 checks is lexicographic by construction, so solving it term by term
    gives the same optimum with small coefficients. Each stage has its own conflict limit; a stage
    that stops at its limit keeps its best value as a bound, and the result is then only feasible.
    """
    cp = cp_model.CpModel()
    handles = {}
    for name, var in model.variables.items():
        handles[name] = cp.NewBoolVar(name) if var.boolean else cp.NewIntVar(var.lo, var.hi, name)

    def linear(lin):
        return sum(c * handles[v.name] for v, c in lin.terms.items())

    for constraint in model.constraints:
        left = linear(constraint.linear)
        rhs = constraint.rhs - constraint.linear.const
        if constraint.op == "<=":
            added = cp.Add(left <= rhs)
        elif constraint.op == ">=":
            added = cp.Add(left >= rhs)
        else:
            added = cp.Add(left == rhs)
        if constraint.when:
            added.OnlyEnforceIf([handles[v.name] if positive else handles[v.name].Not()
                                 for v, positive in constraint.when])

    terms = sorted(model.objective, key=lambda term: -term[1])
    # a first solution with no objective is found far sooner, and hints every stage after it
    if terms:
        terms = [("feasible", 0, None)] + terms
    used = 0
    status_names = {cp_model.OPTIMAL: "optimal", cp_model.FEASIBLE: "feasible"}
    status = "optimal"
    seconds = 0.0
    values = None
    for name, _, lin in terms or [("none", 1, None)]:
        if lin is not None:
            cp.Minimize(linear(lin) + lin.const)
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = seed
        solver.parameters.max_number_of_conflicts = conflicts
        if lin is not None:
            solver.parameters.max_deterministic_time = work
        if values is not None:
            for var_name, handle in handles.items():
                cp.AddHint(handle, values[var_name])
        result = solver.Solve(cp)
        used += solver.NumConflicts()
        seconds += solver.UserTime()
        if result not in status_names:
            if values is None:
                return {"status": "not closed", "conflicts": used, "reason": solver.StatusName(result),
                        "values": None, "cpu_seconds": seconds}
            # the hint of the last stage still holds, so this stage keeps that value
            status = "feasible"
        else:
            values = {var_name: int(solver.Value(handle)) for var_name, handle in handles.items()}
            if result != cp_model.OPTIMAL:
                status = "feasible"
        cp.ClearHints()
        if lin is not None and lin.terms:
            best = lin.value(values) - lin.const
            if result == cp_model.OPTIMAL:
                cp.Add(linear(lin) == best)
            else:
                cp.Add(linear(lin) <= best)
    return {"status": status, "conflicts": used, "objective": model.objective_value(values), "values": values,
            "cpu_seconds": seconds}
