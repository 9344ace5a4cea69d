"""pl_inv_4: inverter of four fingers, each as pl_inv_1 (Wn 0.60 um, Wp 1.20 um), the drive rule's stage."""

from .grid import Spec, Strip, draw as route

# Supplies on the outer and middle diffusions, Y on the two between
SPEC = Spec(
    name="pl_inv_4",
    n=[Strip("VSS A Y A VSS A Y A VSS", width=0.60)],
    p=[Strip("VDD A Y A VDD A Y A VDD", width=1.20)],
    pins=["A", "Y"],
)


def draw():
    return route(SPEC).build()
