"""What the characteriser needs to know of each cell beyond its netlist."""

import itertools
from dataclasses import dataclass, field

from .logic import Function


@dataclass
class CellSpec:
    name: str
    inputs: list = field(default_factory=list)
    outputs: dict = field(default_factory=dict)
    legal: str = ""
    physical: bool = False

    def partner(self, pin):
        """The other rail of a dual-rail input pair, or None."""
        other = pin[:-2] if pin.endswith("_N") else pin + "_N"
        return other if other in self.inputs else None

    @property
    def dual_rail(self):
        return any(self.partner(pin) for pin in self.inputs)

    def drivers(self):
        """Inputs that are driven on their own; a pair is driven through its true rail."""
        return [pin for pin in self.inputs if not (pin.endswith("_N") and self.partner(pin))]

    def is_legal(self, values):
        return not self.legal or Function(self.legal)(values) == 1

    def expand(self, values):
        """Pin values with each pair's complement filled in."""
        full = dict(values)
        for pin in self.drivers():
            other = self.partner(pin)
            if other:
                full[other] = 1 - full[pin]
        return full

    def states(self):
        """Every legal input state, as a dict of pin values."""
        found = []
        drivers = self.drivers()
        for bits in itertools.product((0, 1), repeat=len(drivers)):
            values = self.expand(dict(zip(drivers, bits)))
            if self.is_legal(values):
                found.append(values)
        return found

    def arcs(self):
        """Combinational arcs as (input, output, sense, side states)."""
        found = []
        for output, text in self.outputs.items():
            function = Function(text)
            for pin in self.drivers():
                sides = [pins for pins in self.drivers() if pins != pin]
                rising, falling = [], []
                for bits in itertools.product((0, 1), repeat=len(sides)):
                    side = dict(zip(sides, bits))
                    low = self.expand({**side, pin: 0})
                    high = self.expand({**side, pin: 1})
                    if not (self.is_legal(low) and self.is_legal(high)):
                        continue
                    before, after = function(low), function(high)
                    if before == after:
                        continue
                    (rising if after == 1 else falling).append(side)
                if not (rising or falling):
                    continue
                sense = "positive_unate" if not falling else "negative_unate" if not rising else "non_unate"
                found.append((pin, output, sense, rising + falling))
        return found


CELLS = {
    "pl_inv_1": CellSpec("pl_inv_1", inputs=["A"], outputs={"Y": "!A"}),
    "pl_tap": CellSpec("pl_tap", physical=True),
    "pl_mux4_1": CellSpec(
        "pl_mux4_1",
        inputs=["D0", "D1", "D2", "D3", "S0", "S1"],
        outputs={"Y": "(!S1 & !S0 & D0) | (!S1 & S0 & D1) | (S1 & !S0 & D2) | (S1 & S0 & D3)"},
    ),
    "pl_xor2_cpl_1": CellSpec(
        "pl_xor2_cpl_1",
        inputs=["A", "A_N", "B", "B_N"],
        outputs={"Y": "A ^ B", "Y_N": "!(A ^ B)"},
        legal="(A ^ A_N) & (B ^ B_N)",
    ),
}
