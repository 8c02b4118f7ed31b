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


@dataclass
class Template:
    name: str
    variables: list
    indices: list = field(default_factory=list)
