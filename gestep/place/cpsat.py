"""CP-SAT back end of the placement model."""

from ortools.sat.python import cp_model

from gestep.errors import GestepError

SEED = 1
CONFLICTS = 200000


def solve(model, conflicts=CONFLICTS, seed=SEED):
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

    cp.Minimize(sum(weight * linear(lin) for _, weight, lin in model.objective))

    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    solver.parameters.max_number_of_conflicts = conflicts
    status = solver.Solve(cp)
    names = {cp_model.OPTIMAL: "optimal", cp_model.FEASIBLE: "feasible"}
    if status not in names:
        return {"status": "not closed", "conflicts": solver.NumConflicts(),
                "reason": solver.StatusName(status), "values": None}
    values = {name: int(solver.Value(handle)) for name, handle in handles.items()}
    return {"status": names[status], "conflicts": solver.NumConflicts(),
            "objective": int(round(solver.ObjectiveValue())), "values": values,
            "cpu_seconds": solver.UserTime()}
