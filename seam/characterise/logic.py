# ----------------------------------------------------------------------------
# logic.py  Liberty cell functions, arcs and truth tables
# ----------------------------------------------------------------------------
import itertools
import re
from dataclasses import dataclass

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
DIGITS = re.compile(r"[0-9]+")

# Token kinds of the function syntax.
OPERATORS = {
    "!": "not",
    "'": "postfix_not",
    "&": "and",
    "*": "and",
    "|": "or",
    "+": "or",
    "^": "xor",
    "(": "open",
    ")": "close",
}

# Tokens that can start an operand, which after a finished operand mean AND.
OPERAND_STARTS = {"name", "constant", "open", "not"}


class LogicError(ValueError):
    pass


class ExpressionError(LogicError):
    """A function string that does not parse, with the column of the fault."""

    def __init__(self, expression, column, reason, output=None):
        self.expression = expression
        self.column = column
        self.reason = reason
        owner = f"output {output} " if output else ""
        super().__init__(f"{owner}function {expression!r}: {reason} at column {column}")


@dataclass(frozen=True)
class Arc:
    output: str
    input: str
    sense: str
    side_states: list


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------
def _tokens(expression):
    """Kind, text and 1-based column of each token."""
    tokens, index = [], 0
    while index < len(expression):
        character = expression[index]
        if character.isspace():
            index += 1
            continue

        name = NAME.match(expression, index)
        digits = DIGITS.match(expression, index)
        if name:
            tokens.append(("name", name.group(), index + 1))
            index = name.end()
        elif digits:
            if digits.group() not in ("0", "1"):
                raise ExpressionError(expression, index + 1, f"constant {digits.group()} is neither 0 nor 1")
            tokens.append(("constant", digits.group(), index + 1))
            index = digits.end()
        elif character in OPERATORS:
            tokens.append((OPERATORS[character], character, index + 1))
            index += 1
        else:
            raise ExpressionError(expression, index + 1, f"unknown character {character!r}")
    return tokens


class _Parser:
    """Recursive descent with NOT above XOR above AND above OR."""

    def __init__(self, expression):
        self.expression = expression
        self.tokens = _tokens(expression)
        self.index = 0

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return ("end", "", len(self.expression) + 1)

    def take(self):
        token = self.peek()
        self.index += 1
        return token

    def fail(self, token, reason):
        raise ExpressionError(self.expression, token[2], reason)

    def parse(self):
        if not self.tokens:
            raise ExpressionError(self.expression, 1, "empty expression")
        tree = self.disjunction()
        token = self.peek()
        if token[0] == "close":
            self.fail(token, "unmatched ')'")
        if token[0] != "end":
            self.fail(token, f"unexpected {token[1]!r}")
        return tree

    def disjunction(self):
        tree = self.conjunction()
        while self.peek()[0] == "or":
            self.take()
            tree = ("or", tree, self.conjunction())
        return tree

    def conjunction(self):
        tree = self.exclusion()
        while True:
            kind = self.peek()[0]
            if kind == "and":
                self.take()
            elif kind not in OPERAND_STARTS:
                return tree
            tree = ("and", tree, self.exclusion())

    def exclusion(self):
        tree = self.negation()
        while self.peek()[0] == "xor":
            self.take()
            tree = ("xor", tree, self.negation())
        return tree

    def negation(self):
        if self.peek()[0] == "not":
            self.take()
            return ("not", self.negation())
        tree = self.operand()
        while self.peek()[0] == "postfix_not":
            self.take()
            tree = ("not", tree)
        return tree

    def operand(self):
        token = self.take()
        kind, text, _ = token
        if kind == "name":
            return ("name", text)
        if kind == "constant":
            return ("constant", int(text))
        if kind == "open":
            tree = self.disjunction()
            closing = self.peek()
            if closing[0] != "close":
                if closing[0] == "end":
                    self.fail(token, "'(' is never closed")
                self.fail(closing, f"unexpected {closing[1]!r}")
            self.take()
            return tree
        if kind == "end":
            previous = self.tokens[self.index - 2]
            self.fail(token, f"operand expected after {previous[1]!r}")
        self.fail(token, f"operand expected, found {text!r}")


def parse(expression):
    """Tree of a Liberty function string."""
    if not isinstance(expression, str):
        raise ExpressionError(repr(expression), 1, "not a string")
    return _Parser(expression).parse()


def evaluate(tree, values):
    """Value 0 or 1 of a tree for a dict of name to 0 or 1."""
    kind = tree[0]
    if kind == "name":
        name = tree[1]
        if name not in values:
            raise LogicError(f"no value for {name}")
        value = values[name]
        if value not in (0, 1):
            raise LogicError(f"value {value!r} of {name} is neither 0 nor 1")
        return int(value)
    if kind == "constant":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)

    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    if kind == "xor":
        return left ^ right
    raise LogicError(f"unknown node {kind!r}")


def names(tree):
    """Set of the names a tree uses."""
    kind = tree[0]
    if kind == "name":
        return {tree[1]}
    if kind == "constant":
        return set()
    return set().union(*(names(branch) for branch in tree[1:]))


# ----------------------------------------------------------------------------
# Cell functions
# ----------------------------------------------------------------------------
def _states(pins):
    """Every assignment of pins, the first pin most significant."""
    for bits in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, bits))


def _functions(inputs, outputs):
    """Parsed output functions, checked against the input list."""
    if not isinstance(outputs, dict):
        raise LogicError(f"outputs must map pin to function, not {outputs!r}")
    inputs = list(inputs)
    for pin in [*inputs, *outputs]:
        if not isinstance(pin, str) or not NAME.fullmatch(pin):
            raise LogicError(f"pin name {pin!r} is not a name")
    repeated = sorted({pin for pin in inputs if inputs.count(pin) > 1})
    if repeated:
        raise LogicError(f"inputs listed twice: {', '.join(repeated)}")
    both = [pin for pin in outputs if pin in inputs]
    if both:
        raise LogicError(f"pins both input and output: {', '.join(both)}")
    if not outputs:
        raise LogicError("cell has no outputs")

    trees = {}
    for output, expression in outputs.items():
        try:
            trees[output] = parse(expression)
        except ExpressionError as error:
            raise ExpressionError(error.expression, error.column, error.reason, output) from None
        unknown = sorted(names(trees[output]) - set(inputs))
        if unknown:
            raise LogicError(f"output {output} uses {', '.join(unknown)}, not inputs of the cell")

    used = set().union(*(names(tree) for tree in trees.values()))
    unused = [pin for pin in inputs if pin not in used]
    if unused:
        raise LogicError(f"inputs absent from every function: {', '.join(unused)}")
    return inputs, trees


def _depends(tree, pin, inputs):
    """Whether a tree's value changes with pin in some state of the other inputs."""
    others = [other for other in inputs if other != pin]
    for state in _states(others):
        if evaluate(tree, {**state, pin: 0}) != evaluate(tree, {**state, pin: 1}):
            return True
    return False


def arcs(inputs, outputs):
    """Arcs of each output from each input it depends on, one per sense.

    The side states of an arc assign the other inputs its output depends on,
    in input order.
    """
    inputs, trees = _functions(inputs, outputs)

    records, driving = [], set()
    for output, tree in trees.items():
        support = [pin for pin in inputs if pin in names(tree) and _depends(tree, pin, inputs)]
        driving.update(support)
        # Inputs outside the support cannot change the output, so they sit at 0.
        resting = {pin: 0 for pin in inputs}
        for pin in support:
            senses = {"positive_unate": [], "negative_unate": []}
            for state in _states([other for other in support if other != pin]):
                low = evaluate(tree, {**resting, **state, pin: 0})
                high = evaluate(tree, {**resting, **state, pin: 1})
                if high > low:
                    senses["positive_unate"].append(state)
                elif high < low:
                    senses["negative_unate"].append(state)
            for sense, states in senses.items():
                if states:
                    records.append(Arc(output, pin, sense, states))

    # A name that no output depends on is as much a mistake as a missing one.
    ignored = [pin for pin in inputs if pin not in driving]
    if ignored:
        raise LogicError(f"no output depends on inputs: {', '.join(ignored)}")
    return records


def when(side_state):
    """Liberty when string of a side state, such as B&!C; empty for none."""
    return "&".join(pin if value else f"!{pin}" for pin, value in side_state.items())


def truth_table(inputs, outputs):
    """Rows of input then output values, the first input most significant."""
    inputs, trees = _functions(inputs, outputs)
    rows = []
    for state in _states(inputs):
        row = dict(state)
        for output, tree in trees.items():
            row[output] = evaluate(tree, state)
        rows.append(row)
    return rows
