"""pl_tap: NWell tie to VDD and substrate tie to VSS, both at the device levels."""

from . import row
from .draw import Cell


def draw():
    cell = Cell("pl_tap", sites=row.TAP_SITES, psd_band=False)
    width = cell.width
    inset = row.TAP_PSD_INSET
    centre = width / 2
    strap = 0.12

    # Substrate tie: P+ Activ on its own pSD island
    s0, s1 = 1.10, 1.70
    cell.rect("pSD", inset, s0 - 0.05, width - inset, s1 + 0.05)
    cell.rect("Activ", inset + 0.03, s0, width - inset - 0.03, s1)
    span = cell.contact_column(centre, s0, s1)
    cell.pin("VSS", (centre - strap, 0, centre + strap, span[1] + row.METAL1_ENDCAP))

    # NWell tie: N+ Activ clear of the neighbours' pSD
    t0, t1 = row.P_ZONE[0], row.P_ZONE[0] + 1.20
    clear = row.OVERHANG + 0.03
    cell.rect("Activ", clear, t0, width - clear, t1)
    span = cell.contact_column(centre, t0, t1)
    cell.pin("VDD", (centre - strap, span[0] - row.METAL1_ENDCAP, centre + strap, row.HEIGHT))
    return cell.build()
