import itertools
from dataclasses import dataclass

from . import spice


class LogicError(Exception):
    pass


@dataclass(frozen=True)
class ArcState:
    cell: str
    pin: str
    sense: str
    sides: tuple
    when: str

    @property
    def name(self):
        state = "_".join(f"{pin}{bit}" for pin, bit in self.sides) or "only"
        return f"{self.cell}/{self.pin}/{self.sense.split('_')[0]}/{state}"

    def side_levels(self):
        return dict(self.sides)


@dataclass
class Logic:
    cell: str
    inputs: list
    output: str
    table: dict
    function: str
    arcs: list

    def value(self, vector):
        return self.table[tuple(vector[pin] for pin in self.inputs)]


def vectors(inputs):
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def table_from_voltages(inputs, voltages, vdd):
    table = {}
    for vector, volts in zip(vectors(inputs), voltages):
        if volts is None:
            raise LogicError(f"vector {vector}: no output voltage")
        if volts >= 0.9 * vdd:
            bit = 1
        elif volts <= 0.1 * vdd:
            bit = 0
        else:
            raise LogicError(f"vector {vector}: output {volts:.4g} V is not within 10% of a rail")
        table[tuple(vector[pin] for pin in inputs)] = bit
    return table


# minimal sum of products

def _implicants(inputs, ones):
    count = len(inputs)
    primes = set()
    terms = {tuple(str(bit) for bit in bits) for bits in ones}
    while terms:
        merged, used = set(), set()
        for first, second in itertools.combinations(sorted(terms), 2):
            differ = [i for i in range(count) if first[i] != second[i]]
            if len(differ) == 1 and "-" not in (first[differ[0]], second[differ[0]]):
                term = list(first)
                term[differ[0]] = "-"
                merged.add(tuple(term))
                used.update((first, second))
        primes |= terms - used
        terms = merged
    return sorted(primes)


def _covers(term, bits):
    return all(t == "-" or t == str(b) for t, b in zip(term, bits))


def _literal(pin, bit):
    return pin if bit == 1 else f"!{pin}"


def _product(inputs, term):
    literals = [_literal(pin, int(bit)) for pin, bit in zip(inputs, term) if bit != "-"]
    if len(literals) == 1:
        return literals[0]
    return "(" + " * ".join(literals) + ")"


def function_string(inputs, table):
    ones = [bits for bits, value in sorted(table.items()) if value == 1]
    if not ones:
        return "0"
    if len(ones) == len(table):
        return "1"
    primes = _implicants(inputs, ones)
    best = None
    for size in range(1, len(primes) + 1):
        for choice in itertools.combinations(primes, size):
            if all(any(_covers(term, bits) for term in choice) for bits in ones):
                literals = sum(sum(1 for t in term if t != "-") for term in choice)
                if best is None or literals < best[0]:
                    best = (literals, choice)
        if best:
            break
    terms = sorted(best[1], key=lambda term: [bit == "-" for bit in term])
    return " + ".join(_product(inputs, term) for term in terms)


def arc_states(cell, inputs, table):
    arcs = []
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        states = []
        for bits in itertools.product((0, 1), repeat=len(others)):
            sides = dict(zip(others, bits))
            low = table[tuple(0 if other == pin else sides[other] for other in inputs)]
            high = table[tuple(1 if other == pin else sides[other] for other in inputs)]
            if low == high:
                continue
            sense = "positive_unate" if high > low else "negative_unate"
            states.append((sense, tuple(sorted(sides.items(), key=lambda item: inputs.index(item[0])))))
        conditional = len(states) > 1
        for sense, sides in states:
            when = " * ".join(_literal(other, bit) for other, bit in sides) if conditional else ""
            arcs.append(ArcState(cell, pin, sense, sides, when))
    return arcs


def evaluate(expression, vector):
    text = expression.replace("!", " not ").replace("*", " and ").replace("+", " or ")
    return int(bool(eval(text, {"__builtins__": {}}, dict(vector))))


def from_voltages(circuit, voltages, log):
    try:
        table = table_from_voltages(circuit.inputs, voltages, circuit.vdd)
    except LogicError as error:
        raise LogicError(f"{circuit.cell}: {error} (log {log})") from error
    function = function_string(circuit.inputs, table)
    arcs = arc_states(circuit.cell, circuit.inputs, table)
    if not arcs:
        raise LogicError(f"{circuit.cell}: no input reaches the output")
    return Logic(circuit.cell, list(circuit.inputs), circuit.output, table, function, arcs)


def characterise_all(runner, circuits):
    """logic of every cell from its truth round; a cell whose process fails or whose table is refused
    gets its reason in place of the logic"""
    rounds = [spice.truth_round(circuit, vectors(circuit.inputs), "truth") for circuit in circuits]
    runner.rounds(rounds)
    found = {}
    for circuit, item in zip(circuits, rounds):
        if item.failure:
            found[circuit.cell] = item.failure
            continue
        try:
            found[circuit.cell] = from_voltages(circuit, [item.results[key][0] for key, _ in item.points],
                                                item.log_path or "cache")
        except LogicError as error:
            found[circuit.cell] = str(error)
    return found


def characterise(runner, circuit):
    found = characterise_all(runner, [circuit])[circuit.cell]
    if isinstance(found, str):
        raise LogicError(found)
    return found
