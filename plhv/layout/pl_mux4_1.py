"""pl_mux4_1: static CMOS 4:1 mux, an AOI of four 3-input terms with select inverters and an output inverter."""

from .grid import Spec, Strip, draw as route

SPEC = Spec(
    name="pl_mux4_1",
    n=[
        Strip("W D0 ~ S0B ~ S1B VSS S1B ~ S0 ~ D1 W", width=1.00),
        Strip("W D2 ~ S0B ~ S1 VSS S1 ~ S0 ~ D3 W", width=1.00),
        Strip("Y W VSS S0 S0B", width=0.60),
        Strip("S1B S1 VSS", width=0.60),
    ],
    p=[
        Strip("VDD D0 P1 S0B VDD S1B P1 S1B P2 S0 P1 D1 P2", width=1.00),
        Strip("P2 D2 P3 S0B P2 S1 P3 S1 W S0 P3 D3 W", width=1.00),
        Strip("Y W VDD S0 S0B", width=1.00),
        Strip("S1B S1 VDD", width=1.00),
    ],
    pins=["D0", "D1", "D2", "D3", "S0", "S1", "Y"],
)


def draw():
    return route(SPEC).build()
