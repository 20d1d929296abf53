# Corner crossings

## 1. Crossings

Each block's shortest bench was run once outside CI at four crossings of the locked corners. They are
named corners of `scripts/corner_header.py`, kept out of the locked table, so signoff never runs them.
The locked corners' headers are unchanged by them.

The crossings are listed in the table below.

| Crossing | Transistors | Passives (res, cap, hbt) | vdd (V) | Temperature (C) |
|---|---|---|---|---|
| ss_cold | ss | wcs | 1.14 | -40 |
| ff_hot_lowv | ff | bcs | 1.14 | 125 |
| ss_fastpass | ss | bcs | 1.14 | 27 |
| ff_slowpass | ff | wcs | 1.26 | 27 |

Every run is `python3 scripts/bench.py BLOCK --corner CROSSING --folder build/cross/BLOCK_CROSSING`, on
the schematic netlists, seed 1, no mismatch. The dco and dith benches were first run at ss_cold and
ff_hot_lowv only; their runs at ss_fastpass and ff_slowpass were made later, on the same leaves (dco
2.3 and 2.6, dith 6.8 and 6.6 CPU-min).

## 2. Results

The table gives the figures that carry a limit, at each crossing, with the verdict against the limit in
the architecture, Blocks and ports (the locked rows where one applies).

| Bench | Figure | Limit | ss_cold | ff_hot_lowv | ss_fastpass | ff_slowpass | Verdict |
|---|---|---|---|---|---|---|---|
| bias | i_dco_ua | 7 to 13 (10 +-30 %) | 9.45 | 10.34 | 12.11 | 8.28 | met |
| bias | load_shift_pct | <= 2 | 0.13 | 0.56 | 0.15 | 0.74 | met |
| bias | t_start_us | <= 0.5 | 0.176 | 0.108 | 0.188 | 0.144 | met |
| bias | power_uw | <= 60 | 35.3 | 38.4 | 45.0 | 34.4 | met |
| refrx | hyst_mv | >= 100 | 455 | 267 | 391 | 323 | met |
| refrx | edges_per_cycle | 1 | 1 | 1 | 1 | 1 | met |
| dco_powerup | iref_err_pct (at byp's fall) | <= 0.05 | 0.00003 | 0.00008 | 0.00004 | 0.00009 | met |
| dco_powerup | bypass_kohm | <= 10 at ff, -40 C | 15.0 | 1.50 | 9.10 | 1.30 | met where it applies |
| outdrv | rise_ps / fall_ps | <= 150 | 105 / 92 | 76 / 75 | 113 / 96 | 62 / 58 | met |
| dutydet | q at 49.3 / 50.7 % | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 | met |
| dutydet | settling, worst (ns) | <= 300 | 88.6 | 63.4 | 63.7 | 88.3 | met |
| dutydet | ripple_mv | <= 2 | 0.76 | 1.29 | 1.14 | 1.01 | met |
| clkgate | min_pulse_pct | >= 40 | 48.9 | 49.1 | 49.0 | 49.4 | met |
| dcc_leaf | span at 600 MHz (%) | >= -8 / +8 | -7.6 / +4.1 | -12.0 / +12.8 | -9.8 / +8.5 | -11.5 / +12.3 | not met at ss_cold |
| dcc_leaf | span at 320 MHz (%) | >= -8 / +8 | -10.0 / +11.1 | -9.3 / +9.9 | -10.9 / +11.4 | -9.0 / +9.6 | met |
| dcc_leaf | step_pct, 600 / 320 MHz | <= 0.5 | 0.17 / 0.31 | 0.36 / 0.28 | 0.19 / 0.33 | 0.35 / 0.27 | met |
| dco | f_low_mhz / f_0_48_mhz | <= 320 | 162 / 176 | 193 / 212 | 239 / 258 | 141 / 155 | met |
| dco | f_high_mhz / f_15_207_mhz | >= 600 | 657 / 651 | 1195 / 1185 | 854 / 848 | 925 / 914 | met |
| dco | overlap_min_pct | >= 20 | 30.9 | 28.3 | 28.5 | 31.5 | met |
| dco | kfine_khz_600 | 210 to 300 | 134.7 | 414.8 | 197.0 | 274.4 | not met at ss_cold, ff_hot_lowv, ss_fastpass |
| dco | step_reach_ns | <= 5 | 5.15 | 7.87 | 7.00 | 7.18 | not met |
| dco | filter_pole_khz | <= 50 | 24.4 | 30.5 | 30.2 | 24.9 | met |
| tdc | tau_ps | 12 to 30 | 24.6 | 17.4 | 25.0 | 14.1 | met |
| tdc | code_lock_loaded (unloaded) | 16 | 16 (16) | 16 (16) | 16 (16) | 16 (16) | met |
| tdc | hold_ok | 1 | 1 | 1 | 1 | 1 | met |
| tdc | power_uw | <= 100 | 15.5 | 19.4 | 15.5 | 21.3 | met |
| divider | div, state, all_n, sweeps, count_legal ok | 1 | 1 | 1 | 1 | 1 | met |
| divider | first_rise_count_n15 / n8 | 16 / 9 | 16 / 9 | 16 / 9 | 16 / 9 | 16 / 9 | met |
| divider | gclk_runts | 0 | 0 | 0 | 0 | 0 | met |
| divider | f_max_ghz | >= 1.2 x DCO top | 1.20 | 2.2 | 1.35 | >= 2.5 | met (see 3) |
| divider | power_uw_600 | <= 150 | 78.9 | 83.0 | 76.8 | 102.2 | met |
| dith | dith_kick_64_lsb, 320 / 600 MHz | within +-0.25 | +0.61 / +1.09 | -0.60 / -0.44 | +0.25 / +0.55 | -0.76 / -0.48 | not met |
| dith | dith_kick_half_lsb, 320 / 600 MHz | within +-0.25 | +0.61 / +1.11 | -0.58 / -0.40 | +0.26 / +0.55 | -0.74 / -0.44 | not met |

The CPU-minutes of each run, as bench.py printed them (one ngspice thread), are given below.

| Bench | ss_cold | ff_hot_lowv | ss_fastpass | ff_slowpass |
|---|---|---|---|---|
| bias | 0.07 | 0.06 | 0.07 | 0.06 |
| refrx | 0.05 | 0.03 | 0.03 | 0.05 |
| dco_powerup | 0.04 | 0.05 | 0.05 | 0.05 |
| outdrv | 0.01 | 0.01 | 0.01 | 0.01 |
| dutydet | 0.12 | 0.19 | 0.14 | 0.12 |
| clkgate | 0.26 | 0.26 | 0.31 | 0.24 |
| dcc_leaf | 0.96 | 0.92 | 0.75 | 0.75 |
| dco | 2.53 | 1.99 | 2.31 | 2.60 |
| tdc | 5.07 | 3.17 | 3.30 | 2.74 |
| divider | 4.82 | 4.93 | 5.18 | 5.39 |
| dith | 6.41 | 6.39 | 6.75 | 6.63 |

## 3. Notes

- The dither kick is the largest failure. At ss_cold it is +1.09 LSB near 600 MHz (band 13, fine 170)
  and +0.61 at the top of band 0 (fine 254, 228 MHz). At ff_hot_lowv it is -0.60 (band 0, fine 254) and
  -0.44 (band 5, fine 66). The sign follows the transistor corner, as at the locked corners (-0.38 at
  ff, -40 C), and the supply at 1.14 V widens it at both ends.
- The DCC's span at 600 MHz falls to -7.6 / +4.1 % at ss_cold, around an untrimmed mid duty of 54.2 %.
  Note that the bench holds ib at an ideal 20 uA, while the dco bench prints iout = 25.2 uA near
  600 MHz at ss_cold, so the real span there is not yet known.
- K_fine at 600 MHz (134.7 and 414.8 kHz) and the 64-LSB step's reach (5.15 and 7.87 ns) miss their
  limits at the two temperature crossings. The same figures miss at the locked corners (doc/dco.md,
  section 6), so the crossings add no new failure there.
- The bypass's 15.0 kohm at ss_cold is above the 10 kohm that holds at ff, -40 C. I_ref still settles
  within 0.00003 % by byp's fall.
- The divider's f_max is compared with the DCO's top frequency from the dco bench at ss_cold (657 MHz)
  and ff_hot_lowv (1195 MHz). At ss_fastpass and ff_slowpass the locked corners' tops (811 and
  1128 MHz) were used, as the divider was run before the DCO there; the DCO's tops at those crossings
  are 854 and 925 MHz, below the divider's 1.35 and >= 2.5 GHz.
- At the passive crossings the dither kick misses as well, with the sign of the transistor corner:
  +0.55 near 600 MHz at ss_fastpass (band 7) and -0.76 at the top of band 0 at ff_slowpass. K_fine at
  600 MHz is 197 kHz at ss_fastpass, below the 210 of the architecture.
- At ss_cold the TDC's code_16tau is 30 instead of 32, as at ss, -40 C in doc/tdc.md.
