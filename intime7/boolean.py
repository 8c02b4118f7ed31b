import itertools
import re


class ExpressionError(Exception):
    pass


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")
AND = ("&", "*")
OR = ("|", "+")


def tokens(text):
    # a space between two operands is Liberty's AND, written out here as &
    found = []
    for match in TOKEN.finditer(text):
        name, constant, symbol = match.groups()
        if symbol is not None and symbol.isspace():
            continue
        item = name or constant or symbol
        if item is None:
            continue
        operand = name is not None or constant is not None or item in ("(", "!")
        if found and operand and (found[-1] not in AND + OR + ("(", "!", "^")):
            found.append("&")
        found.append(item)
    return found


def evaluate(text, levels):
    # Liberty's Boolean expressions: ! and the postfix ' for NOT, & * or a space for AND, ^ for XOR, | + for OR
    items = tokens(text)
    if not items:
        raise ExpressionError(f"empty expression {text!r}")
    position = 0

    def peek():
        return items[position] if position < len(items) else None

    def take():
        nonlocal position
        position += 1
        return items[position - 1]

    def primary():
        if peek() is None:
            raise ExpressionError(f"{text!r} ends where an operand is due")
        item = take()
        if item == "!":
            value = 1 - primary()
        elif item == "(":
            value = either()
            if peek() != ")":
                raise ExpressionError(f"unbalanced parentheses in {text!r}")
            take()
        elif item in ("0", "1"):
            value = int(item)
        elif item is not None and re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", item):
            if item not in levels:
                raise ExpressionError(f"{text!r} names {item}, which has no level among {sorted(levels)}")
            value = levels[item]
            if value not in (0, 1):
                raise ExpressionError(f"{item} is at {value!r}, not 0 or 1")
        else:
            raise ExpressionError(f"unexpected {item!r} in {text!r}")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    def both():
        value = primary()
        while peek() in AND:
            take()
            value &= primary()
        return value

    def exclusive():
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def either():
        value = exclusive()
        while peek() in OR:
            take()
            value |= exclusive()
        return value

    value = either()
    if position != len(items):
        raise ExpressionError(f"unexpected {items[position]!r} in {text!r}")
    return value


def names(text):
    return sorted({item for item in tokens(text) if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", item)})


def same(first, second, pins):
    # two expressions agree on every level of the pins
    for levels in itertools.product((0, 1), repeat=len(pins)):
        given = dict(zip(pins, levels))
        if evaluate(first, given) != evaluate(second, given):
            return False
    return True
