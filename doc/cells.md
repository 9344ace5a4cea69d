# Cells

Every cell runs from 3.3 V and uses only `sg13_hv_nmos` (0.45 um minimum
length) and `sg13_hv_pmos` (0.40 um). The hand-written schematics are in
`cells/NAME.cdl` and the layouts in `plhv/layout/NAME.py`.

| cell | function | devices | size (um) |
|---|---|---|---|
| `pl_inv_1` | Y = !A | 2 | 1.44 x 4.20 |
| `pl_tap` | well and substrate ties | 0 | 0.96 x 4.20 |
| `pl_xor2_cpl_1` | Y = A ^ B, Y_N = !(A ^ B), dual rail | 10 | 7.20 x 4.20 |
| `pl_mux4_1` | Y = D[S1 S0] | 30 | 15.84 x 4.20 |

## pl_inv_1

A single inverter with Wn = 0.60 um and Wp = 1.20 um. The pMOS is twice as
wide because the thick-oxide pMOS carries about half the saturation current
of the nMOS per micron at 3.3 V (250 against 530 uA/um in mos_tt).

## pl_xor2_cpl_1

The parity gate is complementary pass-transistor logic. Two nMOS networks of
two devices each steer the input rails onto the restored nodes, with `B` and
`B_N` on the gates:

| node | B = 1 | B = 0 | value |
|---|---|---|---|
| `X_N` | `A` | `A_N` | A xnor B |
| `X` | `A_N` | `A` | A xor B |

An nMOS passes a high level only up to VDD less its threshold, so a
cross-coupled pMOS pair (`X_N` pulls up `X` and the other way round) takes
the high node to the rail. The pair is small (W = 0.30 um) because it must
lose to the pass network when its node falls. With the pair's pMOS fully on
and the pass device pulling from a low input, the node settles at 0.19 V of
3.0 V at the slow corner, far below the inverters' threshold
(`tests/built/test_standby_hand.py`). The output inverters are low skew with
the pull-down favoured (Wn = Wp = 1.00 um), because a restored node rises
more slowly than it falls. `Y` is the inverse of `X_N` and `Y_N` of `X`.

The inputs must be complementary pairs. The configuration states this as
`legal = "(A ^ A_N) & (B ^ B_N)"`, the Verilog model drives X on both outputs
when a pair is not complementary, and Liberty marks the cell `dont_use`
because structural Verilog instantiates it. The nodes `X` and `X_N` carry
Metal1 text without pin shapes so that benches can probe them.

## pl_mux4_1

The standby reference is a static CMOS 4:1 multiplexer. Two inverters make
`S0B` and `S1B`, a complex gate forms

    W = !(D0 S1B S0B + D1 S1B S0 + D2 S1 S0B + D3 S1 S0)

and an output inverter drives `Y` = !W, so the output stage is a plain
inverter whatever the data. The pull-down has four branches of three
series nMOS (W = 1.00 um) and the pull-up four series groups of three
parallel pMOS (W = 1.00 um).

## Figures

The restored-node swing and the standby ratio are printed by
`benches/swing.sp` and `benches/standby.sp` and judged by sign-off at every
corner.

| figure | typ_3p30V_25C | slow_3p00V_125C | fast_3p60V_m40C | limit |
|---|---|---|---|---|
| `swing.xor2_cpl_restored_high_pct` (% of VDD) | 100.0 | 100.0 | 100.0 | at least 95 |
| `standby.xor2_cpl_ratio` | 0.842 | 0.529 | 0.534 | at most 1.0 |

The values come from the whole run `signoff run signoff/plhv.toml` on this
change (`build/signoff/plhv/spec/values.csv`). Both restored nodes reach the
rail in every state because the restoring pair is on in steady state.

At the typical corner with A = B = 0, the XOR's current of 0.543 pA is within
1% of the sum of its five off devices, each simulated alone (0.540 pA), and
the mux's 0.476 pA with every input low is 12% above its four single off
devices (0.418 pA), the rest being its stacked branches. The bench's ratio of
0.842 is within 1% of the ratio of the two cells' Liberty means (0.834).
These come from `tests/built/test_standby_hand.py`.
