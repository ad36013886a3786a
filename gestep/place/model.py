"""Solver-neutral constraint model: integer and Boolean variables, linear constraints, implications."""

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Var:
    name: str
    lo: int
    hi: int
    boolean: bool = False


def expr(*terms, const=0):
    """A linear expression from (coefficient, var) pairs."""
    out = {}
    for coefficient, var in terms:
        if coefficient:
            out[var] = out.get(var, 0) + coefficient
    return Linear({v: c for v, c in out.items() if c}, const)


@dataclass
class Linear:
    terms: dict
    const: int = 0

    def __add__(self, other):
        if isinstance(other, int):
            return Linear(dict(self.terms), self.const + other)
        terms = dict(self.terms)
        for var, coefficient in other.terms.items():
            terms[var] = terms.get(var, 0) + coefficient
        return Linear({v: c for v, c in terms.items() if c}, self.const + other.const)

    def __sub__(self, other):
        return self + (other * -1 if not isinstance(other, int) else -other)

    def __mul__(self, factor):
        return Linear({v: c * factor for v, c in self.terms.items()}, self.const * factor)

    def value(self, values):
        return self.const + sum(c * values[v.name] for v, c in self.terms.items())


def lin(var, coefficient=1):
    return Linear({var: coefficient})


@dataclass
class Constraint:
    group: str
    linear: Linear
    op: str
    rhs: int
    when: tuple = ()

    def holds(self, values):
        if not all(values[v.name] == (1 if positive else 0) for v, positive in self.when):
            return True
        left = self.linear.value(values)
        return {"<=": left <= self.rhs, ">=": left >= self.rhs, "==": left == self.rhs}[self.op]


@dataclass
class Model:
    variables: dict = field(default_factory=dict)
    constraints: list = field(default_factory=list)
    objective: list = field(default_factory=list)

    def copy(self):
        """A model that shares the variables and constraints so far, and takes new ones on its own."""
        return Model(dict(self.variables), list(self.constraints), list(self.objective))

    def int_var(self, name, lo, hi):
        if name in self.variables:
            raise ValueError(f"variable {name} defined twice")
        if lo > hi:
            raise ValueError(f"variable {name} has an empty domain {lo}..{hi}")
        var = Var(name, lo, hi)
        self.variables[name] = var
        return var

    def bool_var(self, name):
        if name in self.variables:
            raise ValueError(f"variable {name} defined twice")
        var = Var(name, 0, 1, True)
        self.variables[name] = var
        return var

    def add(self, group, linear, op, rhs, when=()):
        if isinstance(linear, Var):
            linear = lin(linear)
        self.constraints.append(Constraint(group, linear, op, rhs, tuple(when)))

    def clause(self, group, literals):
        """At least one literal holds; a literal is (var, True) or (var, False)."""
        linear = Linear({})
        rhs = 1
        for var, positive in literals:
            if positive:
                linear = linear + lin(var)
            else:
                linear = linear - lin(var)
                rhs -= 1
        self.add(group, linear, ">=", rhs)

    def minimize(self, weight, linear, name):
        self.objective.append((name, weight, linear))

    def objective_value(self, values):
        return sum(weight * linear.value(values) for _, weight, linear in self.objective)

    def violated(self, values):
        return [c for c in self.constraints if not c.holds(values)]

    def dump(self):
        """The model as text, in the order it was built."""
        lines = [f"var {v.name} {v.lo} {v.hi}{' bool' if v.boolean else ''}" for v in self.variables.values()]
        for c in self.constraints:
            terms = " ".join(f"{coefficient}*{var.name}" for var, coefficient in c.linear.terms.items())
            when = " ".join(f"{'' if positive else '!'}{var.name}" for var, positive in c.when)
            lines.append(f"{c.group}: {terms} {c.linear.const:+} {c.op} {c.rhs}" + (f" if {when}" if when else ""))
        for name, weight, linear in self.objective:
            terms = " ".join(f"{coefficient}*{var.name}" for var, coefficient in linear.terms.items())
            lines.append(f"minimize {name} {weight}: {terms}")
        return "\n".join(lines) + "\n"
