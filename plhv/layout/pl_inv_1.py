"""pl_inv_1: inverter, Wn 0.60 um, Wp 1.20 um."""

from . import row
from .draw import Cell

WIDTH_N = 0.60
WIDTH_P = 1.20


def draw():
    cell = Cell("pl_inv_1", sites=3)
    n0, n1 = row.N_ZONE[1] - WIDTH_N, row.N_ZONE[1]
    p0, p1 = row.P_ZONE[0], row.P_ZONE[0] + WIDTH_P
    gate = 0.72
    left, right = 0.175, 1.265
    source_x, drain_x = 0.305, 1.135

    # Activ
    cell.rect("Activ", left, n0, right, n1)
    cell.rect("Activ", left, p0, right, p1)

    # Gate, one poly strip with the input contact between the zones
    half_n, half_p = row.GATE_LENGTH_N / 2, row.GATE_LENGTH_P / 2
    cell.rect("GatPoly", gate - half_n, n0 - row.POLY_ENDCAP, gate + half_n, row.WELL_EDGE)
    cell.rect("GatPoly", gate - half_p, row.WELL_EDGE, gate + half_p, p1 + row.POLY_ENDCAP)
    cell.poly_contact(gate, row.WELL_EDGE)

    # Source and drain contacts
    n_span = cell.contact_column(source_x, n0, n1)
    cell.contact_column(drain_x, n0, n1)
    p_span = cell.contact_column(source_x, p0, p1)
    cell.contact_column(drain_x, p0, p1)

    # Supplies
    strap = row.CONT / 2
    cell.pin("VSS", (source_x - strap, 0, source_x + strap, n_span[1] + row.METAL1_ENDCAP))
    cell.pin("VDD", (source_x - strap, p_span[0] - row.METAL1_ENDCAP, source_x + strap, row.HEIGHT))

    # Output and input
    cell.pin("Y", (1.04, n0, 1.31, p1))
    cell.pin("A", (0.09, 1.95, 0.86, 2.25), at=(gate, row.WELL_EDGE))
    return cell.build()
