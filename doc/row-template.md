# Row template

Every plhv cell sits in a row of `plhv_site` sites, 0.48 um wide and 4.20 um
high, which is 10 Metal1 tracks. Rows are flipped in turn, so neighbouring
rows share their VSS or VDD rail, their NWell and their pSD. Every transistor
is an `sg13_hv_nmos` or `sg13_hv_pmos` inside ThickGateOx, and every cell is
marked with DigiBnd so that the kit's digital NWell rules apply. Cells are
tapless, and `pl_tap` ties the wells at a fixed pitch.

The numbers below live in `plhv/layout/row.py`, which every layout module
and the LEF writer import. `lef/plhv_site.lef` is written from the same
module. Rule names refer to the kit's *SG13G2 Layout Rules*.

## Site and tracks

| item | value | set by |
|---|---|---|
| site width | 0.48 um | the Metal2 pitch of the kit's technology LEF |
| height | 4.20 um (10 tracks) | the device stack below, rounded up to whole Metal1 tracks |
| Metal1, Metal3, Metal5 | horizontal, pitch 0.42 um, offset 0 | the kit's Metal1 pitch, so both rails lie on tracks |
| Metal2, Metal4 | vertical, pitch 0.48 um, offset 0.24 um | one track over the middle of each site |

Each cell is a whole number of sites wide. Its outline is a prBoundary
(189/4) rectangle from 0,0, and the LEF writer refuses any other width.

## Rails and pins

The VSS rail is centred on y = 0 and the VDD rail on y = 4.20, both Metal1,
0.30 um wide and running the full cell width. We stop at 0.30 um because a
wider line needs 0.22 um beside it over a 1 um run (M1.e), and a 0.16 um
wire on the first track then clears the rail by 0.19 um (M1.b is 0.18 um).

Pins are Metal1 drawing (8/0) with a pin shape (8/2) and one Metal1 text
(8/25) in the top cell, as in the kit's own cells. Every Metal1 shape of a
port net carries the pin shape, and the LEF writer turns everything else into
OBS. The restored nodes of pass-transistor cells get a Metal1 text without a
pin shape, so that benches can probe them under a layout fault without the
net becoming a port.

Inside a cell, Metal1 other than the rails stays 0.09 um from the left and
right edges, half of M1.b, so that any two cells abut cleanly.

## Wells, implants and device zones

NWell and pSD share one lower edge at y = 2.10, the middle of the cell, and
run from there past the top edge. The gap between the nMOS and pMOS zones is
set by pSD, because pSD.j1 (0.40 um from an NFET gate) and pSD.i1 (0.40 um
enclosure of a PFET gate) add up to 0.80 um. Inside DigiBnd the NWell rules
NW.c1 and NW.d1 need only 0.31 um on each side, which this gap covers.

| zone | Activ from | Activ to | set by |
|---|---|---|---|
| nMOS | 0.27 | 1.70 | Gat.c (0.18) plus half of Gat.b (0.09) for the poly end cap facing the mirrored row; pSD.j1 below the well edge |
| pMOS | 2.50 | 3.93 | pSD.i1 above the well edge; the same end cap rule at the top |

Activ keeps 0.105 um from the left and right edges, half of Act.b. Poly end
caps stay inside the zones' margins, and gates in neighbouring rows are then
0.54 um apart, more than Gat.b1 (0.25 um).

## Edge layers

ThickGateOx, DigiBnd, NWell and pSD overhang the outline by 0.24 um, so
that neighbours' layers overlap and merge. The overhang must be at least
0.165 um for TGO.a (0.27 um past Activ at 0.105 um from the edge) and 0.205
um for NW.c1 in DigiBnd, and we take half a site so that a one-site gap
between cells still closes the ThickGateOx. A gap of two or more sites
breaks TGO.e (0.86 um) and NW.b, so rows are filled edge to edge.

N+ Activ is Activ outside pSD, because the kit draws no nSD.

## Taps

`pl_tap` is two sites wide, CLASS CORE WELLTAP in LEF, and holds both ties
at the device levels rather than under the rails. A tie's pSD beside the rail
would push the mirrored row's nMOS gates away by pSD.j1.

| tie | Activ | notes |
|---|---|---|
| substrate (VSS) | P+ from x = 0.185 to 0.775, y = 1.10 to 1.70 | on its own pSD island inset 0.155 um from each side, half of pSD.b, so two taps side by side leave exactly pSD.b between islands |
| NWell (VDD) | N+ from x = 0.27 to 0.69, y = 2.50 to 3.70 | clear of the neighbours' pSD overhang by pSD.d1 (0.03 um); NWell encloses it by 0.40 um, more than NW.e1 |

The pitch comes from LU.a and LU.b, which ask for a tie within 20 um of
every P+ Activ in NWell and every N+ Activ in PWell. With taps every P, the
gap between the tie edges of two taps is P - 0.42 um, and the worst Activ
point lies halfway along it and up to a zone height (1.43 um) away in y.
So sqrt(((P - 0.42) / 2)^2 + 1.43^2) must stay under 20 um, which gives
P under 40.3 um. We place `pl_tap` every 75 sites (36.00 um), which leaves
about 2 um in hand for the placer moving a tap by a few sites.

Sign-off does not judge a tap's ties inside `pl_tap` itself. They are
proved in the routed test block, where every transistor's body must reach its
rail through a tap.

## Cell generator

`pl_inv_1` and `pl_tap` are drawn rectangle by rectangle. Larger cells are
described in `plhv/layout/grid.py` terms: each diffusion strip is a list of
nets in which diffusion nodes and gates alternate, and the generator places
them on a column grid and routes the nets. Diffusion contacts sit on even
columns and gates on odd ones, 0.415 um apart, so a contacted gate pitch of
0.83 um holds Cnt.f (0.11 um) for a 0.45 um nMOS gate. Metal1 and Metal2 use
ten horizontal tracks between the rails at a pitch of 0.37 um, which keeps a
via pad clear of the next track (M1.b). The nMOS zone then ends at 1.69 um
and the pMOS zone starts at 2.51 um, so that a poly contact on either of the
two tracks in the gap keeps Cnt.e (0.14 um) from the Activ.

Nets are routed with negotiated congestion. Each net may at first share a
node, a via position or a pad position with others, and the price of sharing
rises round by round until no resource is shared, with a bound of 200 rounds.
A gate's poly contact may land on the gap tracks or beyond its own zone,
whichever its net reaches. Metal2 is dearer than Metal1, and dearer still
across, so it is used only where Metal1 cannot pass. Every Metal1 piece of a
port carries the pin shape and the port's text, and restored nodes carry text
alone.

## Cell sizes

| cell | sites | size (um) |
|---|---|---|
| `pl_inv_1` | 3 | 1.44 x 4.20 |
| `pl_tap` | 2 | 0.96 x 4.20 |
| `pl_xor2_cpl_1` | 15 | 7.20 x 4.20 |
| `pl_mux4_1` | 33 | 15.84 x 4.20 |
