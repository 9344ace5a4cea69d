"""pl_buf_2: buffer, an input stage as pl_inv_1 into an output stage of two such fingers."""

from .grid import Spec, Strip, draw as route

# The input stage's output X on the left end, then the supply it shares with the output stage
SPEC = Spec(
    name="pl_buf_2",
    n=[Strip("X A VSS X Y X VSS", width=0.60)],
    p=[Strip("X A VDD X Y X VDD", width=1.20)],
    pins=["A", "Y"],
)


def draw():
    return route(SPEC).build()
