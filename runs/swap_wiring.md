# Wiring resistance of the crossing

Made by `python3 runs/swap_wiring.py` at commit 2d4622a on 2026-12-26 01:26 UTC.

The sign-off extracts every block with capacitance only, so the crossing's on-resistance row in `signoff/alcentro_swap.toml` sees the switches' channels and no wire. This record runs the crossing's own `swap` bench once as signed off and once with `alcentro_swap` extracted with wire resistance as well, through a copy of the configuration under `build/swap_wiring` that adds `parasitics = "rc"` for the cell. It is a check outside the sign-off, and no row reads its figures. Each run's netlist was checked for resistors, none in the first and 4943 in the second. The runs were:

- `signoff sim signoff/alcentro_swap.toml swap --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/swap_wiring/c` (0.38 min, exit status 0)
- `signoff sim build/swap_wiring/alcentro_swap_rc.toml swap --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/swap_wiring/rc` (5.2 min, exit status 1)

## Paths

Each path's resistance in ohms at a 0.5 V leg, where it is largest, with the wiring extracted and, in parentheses, what the wiring adds to the capacitance-only figure. The last column is the row's figure, the largest path over 0.3 to 0.5 V, capacitance-only and with the wiring.

| Corner | straight_p | straight_n | crossed_p | crossed_n | Row figure, C / RC |
|---|---|---|---|---|---|
| tt | 12.07 (4.44) | 12.05 (4.43) | 12.05 (4.43) | 12.07 (4.44) | 7.625 / 12.06 |
| ss_cold | 16.72 (4.44) | 16.71 (4.43) | 16.71 (4.43) | 16.72 (4.44) | 12.28 / 16.72 |
| ss_hot | 19.31 (4.44) | 19.3 (4.43) | 19.3 (4.43) | 19.31 (4.44) | 14.87 / 19.31 |
| ff_cold | 8.003 (4.44) | 7.99 (4.42) | 7.99 (4.42) | 8.004 (4.44) | 3.568 / 8.004 |
| ff_hot | 11.7 (4.44) | 11.68 (4.43) | 11.68 (4.43) | 11.7 (4.44) | 7.255 / 11.7 |

With the capacitance-only extraction the row (at most 15 Ohm) holds at every corner. With the wiring extracted the largest path exceeds the bound at ss_cold and ss_hot, which is why the second run ends with exit status 1.

## Differences and the residual

A path difference times the leg current is an offset that the swap pair does not cancel. Half the pair's difference at zero differential comes to 2 v' (R_sn + R_cn - R_sp - R_cp) / R_in at the output, with v' the leg less the amplifier's 0.25 V virtual ground and R_in its nominal 9.9 kOhm input resistor. At a 0.5 V common mode, the worst of the swap_residual row's range, that estimate with the wiring extracted stands against the row's bound (at most 0.39 mV). The capacitance-only runs give every difference below 1 mOhm.

| Corner | Straight - crossed, p leg (Ohm) | Straight - crossed, n leg (Ohm) | n paths - p paths (Ohm) | Residual estimate (uV) |
|---|---|---|---|---|
| tt | +0.0137 | -0.0137 | +0.0002 | +0.011 |
| ss_cold | +0.0137 | -0.0137 | +0.0002 | +0.011 |
| ss_hot | +0.0137 | -0.0137 | +0.0002 | +0.011 |
| ff_cold | +0.0137 | -0.0137 | +0.0002 | +0.011 |
| ff_hot | +0.0137 | -0.0137 | +0.0002 | +0.011 |

The largest estimate is 0.011 uV, against the row's bound of 0.39 mV.
