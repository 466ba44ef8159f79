# An uneven, non-reciprocal two-port, worked by hand (tests/test_twoport.py)

Six frequency points; S11 differs from S22 and S21 from S12 at every point, and at 45 GHz
K dips below 1 inside the 1 to 60 GHz band. The phases are chosen so that a wrong sign in
delta changes |delta| at 1, 27, 45 and 60 GHz, so that dropping the squares in K changes K,
and so that swapping S11 and S22 changes mu and S11's maximum. The test types in the figures
below and builds the records itself: rising order, falling order, ports swapped, and the same
record cut at 40 GHz (which must be refused: it would hide the dip).

Formulas: delta = S11 S22 - S12 S21; K = (1 - |S11|^2 - |S22|^2 + |delta|^2) / (2 |S12 S21|);
mu = (1 - |S11|^2) / (|S22 - delta conj(S11)| + |S12 S21|); MAG = |S21/S12| (K - sqrt(K^2 - 1)).

| f (GHz) | S11 | S21 | S12 | S22 |
|---|---|---|---|---|
| 1  | 0.5   | 2   | 0.1   | 0.2   |
| 27 | -0.3  | 2j  | 0.05j | 0.4   |
| 28 | 0.4j  | 2.5 | 0.08  | -0.25 |
| 29 | 0.5   | -2  | 0.1   | 0.2j  |
| 45 | 0.6   | 3   | 0.2   | 0.4   |
| 60 | 0.2   | 1   | 0.1   | 0.1   |

## Working, point by point

1 GHz: S11 S22 = 0.1, S12 S21 = 0.2, delta = -0.1, |delta|^2 = 0.01.
K = (1 - 0.25 - 0.04 + 0.01) / (2 * 0.2) = 0.72 / 0.4 = **1.8**.
delta conj(S11) = -0.05; |S22 - (-0.05)| = 0.25; mu = 0.75 / (0.25 + 0.2) = **1.6667**.

27 GHz: S11 S22 = -0.12, S12 S21 = 0.05j * 2j = -0.1, delta = -0.12 + 0.1 = -0.02.
K = (1 - 0.09 - 0.16 + 0.0004) / (2 * 0.1) = 0.7504 / 0.2 = **3.752**.
delta conj(S11) = 0.006; |0.4 - 0.006| = 0.394; mu = 0.91 / (0.394 + 0.1) = **1.8421**.
(With the wrong sign, delta = -0.22.)

28 GHz: S11 S22 = -0.1j, S12 S21 = 0.2, delta = -0.2 - 0.1j, |delta|^2 = 0.05, |delta| = 0.22361.
K = (1 - 0.16 - 0.0625 + 0.05) / (2 * 0.2) = 0.8275 / 0.4 = **2.06875**.
delta conj(S11) = (-0.2 - 0.1j)(-0.4j) = -0.04 + 0.08j; |-0.25 + 0.04 - 0.08j| = |-0.21 - 0.08j|
= 0.22472; mu = 0.84 / (0.22472 + 0.2) = **1.9778**.
|S21/S12| = 31.25; K - sqrt(K^2 - 1) = 2.06875 - 1.81100 = 0.25775; MAG = 8.0547 = **9.0605 dB**.
S21 = 20 log10 2.5 = **7.9588 dB**; S12 = 20 log10 0.08 = **-21.9382 dB**;
S22 = 20 log10 0.25 = **-12.0412 dB**; S11 = 20 log10 0.4 = -7.9588 dB.

29 GHz: S11 S22 = 0.1j, S12 S21 = -0.2, delta = 0.2 + 0.1j, |delta| = 0.22361.
K = (1 - 0.25 - 0.04 + 0.05) / (2 * 0.2) = 0.76 / 0.4 = **1.9**.
delta conj(S11) = 0.1 + 0.05j; |0.2j - 0.1 - 0.05j| = |-0.1 + 0.15j| = 0.18028;
mu = 0.75 / (0.18028 + 0.2) = **1.9722**.

45 GHz (the dip): S11 S22 = 0.24, S12 S21 = 0.6, delta = -0.36, |delta|^2 = 0.1296.
K = (1 - 0.36 - 0.16 + 0.1296) / (2 * 0.6) = 0.6096 / 1.2 = **0.508**.
delta conj(S11) = -0.216; |0.4 + 0.216| = 0.616; mu = 0.64 / (0.616 + 0.6) = **0.52632**.
(With the wrong sign, delta = 0.84 and K = 0.988; without the squares,
K = (1 - 0.6 - 0.4 + 0.36) / 1.2 = 0.3.)

60 GHz: S11 S22 = 0.02, S12 S21 = 0.1, delta = -0.08, |delta|^2 = 0.0064.
K = (1 - 0.04 - 0.01 + 0.0064) / (2 * 0.1) = 0.9564 / 0.2 = **4.782**.
delta conj(S11) = -0.016; |0.1 + 0.016| = 0.116; mu = 0.96 / (0.116 + 0.1) = **4.4444**.

## Figures over 1 to 60 GHz, S11 over 27 to 29 GHz, spot values at 28 GHz

| figure | as given | ports swapped |
|---|---|---|
| k_min | 0.508 at 45 GHz | 0.508 at 45 GHz (K does not depend on the port order) |
| delta_max | 0.36 at 45 GHz | 0.36 at 45 GHz |
| mu_min | 0.52632 at 45 GHz | 0.625 at 45 GHz: (1 - 0.16) / (|0.6 + 0.36 * 0.4| + 0.6) = 0.84 / 1.344 |
| s11_max_db | -6.0206 (0.5, at 29 GHz) | -7.9588 (0.4, at 27 GHz; S22 was 0.4, 0.25, 0.2) |
| s21_db at 28 GHz | 7.9588 | -21.9382 |
| s12_db at 28 GHz | -21.9382 | 7.9588 |
| s22_db at 28 GHz | -12.0412 | -7.9588 |
| mag_db at 28 GHz | 9.0605 | -20.8365 (K - sqrt(K^2 - 1) = 0.25775, times 0.032) |

Cut at 40 GHz (1, 27, 28, 29 GHz kept): refused, the sweep does not reach 60 GHz. Taken
without the check, its k_min would be 1.8 at 1 GHz and the dip at 45 GHz would be hidden.
