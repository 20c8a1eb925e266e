<!--
  crossings.md  Crossing-corner runs of the notch filter IP
-->
# Crossing runs

## 1. Runs

The sign-off corners move process, supply, temperature and passives together. The crossing
runs move them against each other, so that a design that holds only where they move together
is found. They ran once on 2026-12-24, outside CI, with

    make crossings JOBS=6

which runs `signoff sim crossings/notch.toml notch hd3 cmfb startup --corner
slow_hot,fast_cold,fast_hot_1v62,slow_cold_1v98,slow_low_rc,fast_high_rc --samples 0 -j 6
--out build/crossings`. The configuration includes the IP's own, so every run simulates the
resonator core from its extracted layout and the other cells from their schematics, from
the sources of commit 5b616e8. The run took 21.5 minutes on 8 cores (114 CPU-minutes).
No mismatch samples were run at these corners.

The six corners are listed below. Supply is in volts, temperature in degrees C, and res and
cap are the kit's poly-resistor and MIM corners (typical where none is given).

| corner | process | vdd | temp | res | cap |
|--------|---------|-----|------|-----|-----|
| slow_hot | ss | 1.62 | 85 | high | high |
| fast_cold | ff | 1.98 | -40 | low | low |
| fast_hot_1v62 | ff | 1.62 | 85 | typical | typical |
| slow_cold_1v98 | ss | 1.98 | -40 | typical | typical |
| slow_low_rc | ss | 1.62 | -40 | low | low |
| fast_high_rc | ff | 1.98 | 85 | high | high |

## 2. Results

Every row that the four benches feed was met at every crossing corner. The table gives the
figures of the notch bench at the corner's own supply, then the hd3, cmfb and startup
benches. The cmfb column is the smallest phase margin over the three nodes and the replica at
codes 0 and 24.

| corner | code | fnotch (MHz) | depth (dB) | rej_10m (dB) | gain_1m (dB) | gain_50m (dB) | cal_cycles | hd3 (dBc) | cmfb_pm (deg) | startup |
|--------|------|--------------|------------|--------------|--------------|---------------|------------|-----------|---------------|---------|
| slow_hot | 6 | 10.105 | 47.9 | 37.2 | -0.24 | -0.20 | 57 | -70.2 | 88.0 | 0 |
| fast_cold | 46 | 9.997 | 71.7 | 66.5 | -0.17 | 0.08 | 57 | -66.7 | 70.1 | 0 |
| fast_hot_1v62 | 17 | 9.948 | 59.1 | 43.4 | -0.18 | 0.02 | 57 | -68.8 | 77.4 | 0 |
| slow_cold_1v98 | 27 | 9.837 | 50.5 | 33.6 | -0.20 | -0.04 | 57 | -73.6 | 75.7 | 0 |
| slow_low_rc | 48 | 9.877 | 56.4 | 36.2 | -0.26 | -0.08 | 57 | -65.3 | 87.8 | 0 |
| fast_high_rc | 6 | 10.112 | 49.6 | 36.7 | -0.18 | -0.05 | 57 | -72.4 | 74.1 | 0 |

The notch bench also ran each corner at 1.55 V for the stretch row fnotch_155, as the next
table shows.

| corner | code | fnotch (MHz) | depth (dB) | rej_10m (dB) |
|--------|------|--------------|------------|--------------|
| slow_hot | 7 | 10.021 | 46.8 | 45.6 |
| fast_cold | 46 | 10.063 | 57.7 | 41.7 |
| fast_hot_1v62 | 17 | 9.963 | 57.5 | 46.0 |
| slow_cold_1v98 | 28 | 10.037 | 46.0 | 43.3 |
| slow_low_rc | 49 | 9.938 | 52.7 | 41.9 |
| fast_high_rc | 5 | 10.287 | 49.0 | 28.7 |

## 3. Margins

The closest figures are these:

- Tuning range. slow_hot and fast_high_rc (high resistors and capacitors) settle at code 6,
  and fast_high_rc at 1.55 V at code 5, with the mid-code notch at 6.79 MHz. Six codes remain
  below, so the range still holds, but a part slower than these corners would reach code 0.
- Rejection at 10.000 MHz. slow_cold_1v98 keeps 33.6 dB at its own supply, the least of the
  crossings (rej_10m is 30 dB), and fast_high_rc at 1.55 V keeps 28.7 dB, where no row
  applies.
- CMFB phase margin. Node 3 at fast_cold has 70.1 degrees, against 50.

No crossing missed a row, so the failure notes gain no entry from these runs.
