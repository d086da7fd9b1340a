# The real-number model

The model (`model/pacmix_model.sv`) is the I channel below the decoder in real numbers: 19 cell
currents, each steered by its data and commutated by the LO, summed into the two loads. The
signoff bench `model` (`pacmix/model.py`) takes every parameter from block runs at the corner,
checks the model's sideband against a short transistor run of the whole channel, and at tt carries
the long two-tone records and the IMD3 budget.

## Equations

Each time step (256 a sample for the sideband, 32 for the long records) the model evaluates:

| Quantity | Equation |
|---|---|
| cell current | I_j = I_k (1 + e_j) + g_k (v - v_ref), v the level of the output it feeds |
| data steering | d_j ramps from the last word's bit to this one's (+1 or -1) over the data edge, from the start of the sample |
| commutation | c_p(theta), c_n(theta): a data-high cell's current into OUTP and OUTN against its mean, over one LO period from LOP's rise |
| shares | OUTP takes ((1 + d_j) c_p + (1 - d_j) c_n) / 2 of I_j, OUTN the rest of the same form |
| output levels | v_p = VDD - alpha i_p - beta i_n, v_n = VDD - beta i_p - alpha i_n, alpha = (R_load + R_carrier) / 2, beta = (R_load - R_carrier) / 2 |

The common mode sees the loads alone (the network is AC coupled); the difference sees the loads in
parallel with the network at the carrier, R_carrier being half the differential impedance there. The
output equations are linear in i_p and i_n and are solved in closed form. The model's output is
i_p - i_n; the bench takes its spectrum through the bench network's transfer from an .ac and reads
the sidebands at the 100 ohm load.

The commutation is measured, not drawn as a ramp: at each LO crossing a quad nearly starves and
node C gives the charge back afterwards, which puts about 0.5 dB more into the LO fundamental than a
clean square (doc/failures.md). Three parameters switch the error sources off for the budget:
`MISMATCH` (e_j = 0), `IMPEDANCE` (g_k = 0) and `SKEW`, which keeps only the part of the
commutation that repeats with opposite sign each half LO period, so the driver's P/N skew and duty
error go.

## Block runs at each corner

| Run | Deck | Gives |
|---|---|---|
| edges | `benches/model_edges.sp`: the channel, unary cell 7 toggling, 4.2 samples, then an .ac | LOP and LON edges, duty and skew (printed), the data crossing's place against LOP's rise, the data ramp, the network's transfer and R_carrier |
| commutation | `benches/model_quad.sp`: one unary cell, outputs held, its quad on LOP and LON as the edges run gave them | c_p, c_n (128 points) |
| cells | `benches/model_cells.sp`: the extracted unary array and the four binary cells on the bias, outputs at VDD - 0.15 V and VDD - 0.45 V; the loads at half the full-scale current | I_k, g_k for each weight, R_load (load_ohm) |
| mismatch (tt) | `benches/model_mismatch.sp`: 32 separate cells of each weight with the kit's mismatch on | sigma(I)/I of each weight; 30 fixed-seed sets of unit errors |
| reference | `benches/model_sideband.sp`: the channel with the extracted array, full-scale sine at bin 1 of 8 samples after 2 | the transistors' sidebands |

## Results

From the CI run of 09781f2 (`.ci/run` on a clean clone, the README's results), the unary array from
its extraction and the other blocks from their schematics in the block runs. The model's sidebands
are its own, from the block runs of that corner.

| Corner | Model USB / LSB (dBm) | Transistors USB / LSB (dBm) | sideband_error_db | load_ohm |
|---|---|---|---|---|
| tt | -7.506 / -7.840 | -7.448 / -7.720 | 0.120 | 50.00 |
| ss_cold | -7.328 / -7.657 | -7.297 / -7.523 | 0.135 | 55.60 |
| ss_hot | -6.752 / -7.079 | -6.730 / -6.937 | 0.142 | 62.49 |
| ff_hot | -7.856 / -8.179 | -7.754 / -8.036 | 0.143 | 43.90 |
| fs_cold | -8.893 / -9.216 | -8.898 / -9.128 | 0.088 | 39.24 |

The model's lower sideband sits 0.1 to 0.15 dB under the transistors' at every corner, its upper one
within 0.1 dB. The data edges' own transient is not in the model.

At tt, from the same run: the mismatch run gave sigma(I)/I of 0.295% (k = 16), 0.321% (8), 0.698%
(4), 0.934% (2) and 1.66% (1), each from 32 cells and so good to about 13%. With twelve cells a
weight the unary sigma had read 0.435% and 0.289% on two netlists of the same cell (W summed and
m = N, which draw differently), and the worst long record -59.5 and -62.8 dBc: the sample was too
small for the stretch row's margin, so the bench takes 32. Over the 8192-sample two-tone record
(bins 1423 and 1545, the header's phases, -6 dBFS) the nominal model reads -84.7 dBc and the worst of
the 30 sets of unit errors -62.6 dBc (set 3; the best -89.0), 2.6 dB inside the stretch row's -60
dBc. On the twotone bench's own record the nominal model reads -68.1 dBc and the worst set -60.1
dBc, where the transistors, with no mismatch, read -63.6 dBc at tt in the same run.

The IMD3 budget (`pacmix/budget.py`) is taken on the twotone bench's record with the worst set of
unit errors: each source alone on, as the complex third-order bins less the model's with every
source off, added as phasors.

| Part | dBc |
|---|---|
| unit mismatch | -61.7 |
| output impedance | -160.8 |
| LO skew | -154.9 |
| phasor sum | -61.7 |
| all sources on | -61.7 |

The cascoded cells' output conductance (0.19 uS a unary cell at tt) and the driver's 0.5 ps of
skew and 0.03% of duty error are far below the mismatch. With its data and LO shared by every cell
the model is linear in the codes but for g_k and e_j, so the skew reaches the products only through
the output conductance. The transistors' own circuit part at tt (imd3_circuit_dbc -62.4 dBc, no
mismatch) is none of these three sources; the model does not split it.

## Run time

In the CI run of 09781f2 the bench took 3.4 run-minutes at tt and 1.6 to 2.1 at the other corners
(10.8 in all), eight runs sharing the 8 cores; the fault's run at tt took 2.9. Alone, before the
repairs, it took 2 min 42 s at tt (`time` of the `signoff sim` run): about 65 s the transistor
sideband, 33 s the edges run, 12 s the mismatch run with twelve cells a weight (32 now), 29 s the 31
long records, a few seconds each the rest.

## Planted fault

`bias_replica_double` draws the bias replica M1R/M2R twice as wide, halving the full scale. In the CI
run of 09781f2 signoff planted it in a copy and ran the model bench at tt: the model's sideband read
-13.32 and -13.65 dBm against the row's -10 dBm (model_sideband_level missed, the fault caught). In a
run by hand of the same patch model_sideband still read 0.17 dB, since the transistors halve alike.
