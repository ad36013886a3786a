"""CP-SAT back end of the placement and routing models."""

import threading

from ortools.sat.python import cp_model

from gestep.errors import GestepError

SEED = 1
# Results differ between 1, 2 and 4 workers, so the count is fixed here and never follows the machine.
WORKERS = 2
CONFLICTS = 200000
# deterministic time of each objective stage, a count of work that CP-SAT keeps the same on any machine
WORK = 10.0
# Stages after the proven terms only choose among equal layouts, so each gets less work and may stop short.
TIE_WORK = 0.2


class Interrupted(GestepError):
    """Ctrl-C during a solve."""


def run(solver, cp):
    """Solve in a worker thread, so that Ctrl-C reaches Python at once and stops the search."""
    solver.parameters.catch_sigint_signal = False
    outcome = {}
    done = threading.Event()

    def work():
        try:
            outcome["status"] = solver.Solve(cp)
        except BaseException as error:  # noqa: BLE001 - handed to the main thread
            outcome["error"] = error
        finally:
            done.set()

    # An interrupted Thread.join can leave the thread marked as ended while it still runs, and the process
    # then aborts at exit, so the main thread waits on an event instead.
    thread = threading.Thread(target=work, daemon=True)
    thread.start()
    try:
        while not done.wait(0.05):
            pass
    except KeyboardInterrupt:
        solver.StopSearch()
        done.wait()
        thread.join()
        raise Interrupted("interrupted") from None
    thread.join()
    if "error" in outcome:
        raise outcome["error"]
    return outcome["status"]


def compile_model(model):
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
    return cp, handles, linear


def solve(model, conflicts=CONFLICTS, seed=SEED, work=WORK, workers=WORKERS, tie_breaks=(), interleave=True):
    """Minimise the objective's terms one after another, heaviest first.

    The weighted sum that z3 checks is lexicographic by construction, so solving it term by term
    gives the same optimum with small coefficients. Each stage has its own conflict limit; a stage
    that stops at its limit keeps its best value as a bound, and the result is then only feasible.
    Stages named in tie_breaks run with TIE_WORK and leave the status as it is.
    """
    cp, handles, linear = compile_model(model)
    terms = sorted(model.objective, key=lambda term: -term[1])
    # a first solution with no objective is found far sooner, and hints every stage after it
    if terms:
        terms = [("feasible", 0, None)] + terms
    used = 0
    status_names = {cp_model.OPTIMAL: "optimal", cp_model.FEASIBLE: "feasible"}
    status = "optimal"
    seconds = 0.0
    values = None
    stages = []
    for name, _, lin in terms or [("none", 1, None)]:
        if lin is not None:
            cp.Minimize(linear(lin) + lin.const)
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = workers
        solver.parameters.interleave_search = interleave
        solver.parameters.random_seed = seed
        solver.parameters.max_number_of_conflicts = conflicts
        tie = name in tie_breaks
        if lin is not None:
            solver.parameters.max_deterministic_time = TIE_WORK if tie else work
        if values is not None:
            for var_name, handle in handles.items():
                cp.AddHint(handle, values[var_name])
        result = run(solver, cp)
        used += solver.NumConflicts()
        seconds += solver.UserTime()
        stages.append((name, solver.StatusName(result), round(solver.WallTime(), 2)))
        if result not in status_names:
            if values is None:
                return {"status": "not closed", "conflicts": used, "reason": solver.StatusName(result),
                        "values": None, "cpu_seconds": seconds, "stages": stages}
            # the hint of the last stage still holds, so this stage keeps that value
            if not tie:
                status = "feasible"
        else:
            values = {var_name: int(solver.Value(handle)) for var_name, handle in handles.items()}
            if result != cp_model.OPTIMAL and not tie:
                status = "feasible"
        cp.ClearHints()
        if lin is not None and lin.terms:
            best = lin.value(values) - lin.const
            if result == cp_model.OPTIMAL:
                cp.Add(linear(lin) == best)
            else:
                cp.Add(linear(lin) <= best)
    return {"status": status, "conflicts": used, "objective": model.objective_value(values), "values": values,
            "cpu_seconds": seconds, "stages": stages}
