from dataclasses import dataclass, field


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list

    def __post_init__(self):
        if len(self.values) != len(self.index_1) or any(len(row) != len(self.index_2) for row in self.values):
            raise ValueError(f"table of {len(self.values)} rows does not match indices of {len(self.index_1)} by {len(self.index_2)}")


@dataclass
class Vector:
    index_1: list
    values: list

    def __post_init__(self):
        if len(self.values) != len(self.index_1):
            raise ValueError(f"table of {len(self.values)} values does not match an index of {len(self.index_1)}")


def greater(first, second):
    # the larger value at every point of two tables on one index
    if type(first) is not type(second) or first.index_1 != second.index_1 or getattr(first, "index_2", None) != getattr(second, "index_2", None):
        raise ValueError("tables on different indices cannot be compared point by point")
    if isinstance(first, Vector):
        return Vector(list(first.index_1), [max(a, b) for a, b in zip(first.values, second.values)])
    return Table(list(first.index_1), list(first.index_2),
                 [[max(a, b) for a, b in zip(row, other)] for row, other in zip(first.values, second.values)])


@dataclass
class Template:
    name: str
    variables: list
    indices: list = field(default_factory=list)
