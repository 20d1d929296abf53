# Wardco datasheet (first cut)

Integer-N ADPLL, 40 MHz in, N x 40 MHz out (N = 8..15), IHP SG13G2 sg13_lv, 1.2 V +-5 %, -40..125 C.
Every figure names the run that made it; all are schematic-level (no block is drawn or extracted yet),
and all transistor runs use the kit's PSP models through ngspice 45, one thread a run. Rows of the
specification are judged by `signoff run signoff/wardco.toml`; what is not met is in `signoff/pending`.

## Figures by block (tt, 1.2 V, 27 C unless named)

| Block | Figure | Value | Run |
|---|---|---|---|
| dco | range, band 0 fine 0 .. band 15 fine 255 | 239 .. 976 MHz | `make bench BLOCK=dco CORNER=tt` |
| dco | range over 5 corners x -40/27/125 C | f_low 196.9..254.7 MHz, f_high 691.8..1224.6 MHz | `signoff sim signoff/wardco.toml dco -j 3` |
| dco | least band overlap over the same 15 points | 27.8 % (ss, 125 C) | same |
| dco | K_fine at 600 MHz | 272 kHz (tt); 141.7 (ss, -40 C) .. 389.2 kHz (ff, 125 C) | same |
| dco | f(15, 207), f(0, 48) (F6 targets) | 968, 259 MHz (tt); worst 685.7 (ss, -40 C), 272.8 MHz (ss, 125 C) | same |
| dco | power near 600 MHz | 0.287 mW (tt), 0.262..0.390 mW over the 15 points | same |
| dco | gate-line filter pole (byp = 0) | 27.7 kHz | `make bench BLOCK=dco CORNER=tt` |
| dco | code step reaches the ring / settles | 2.0 ns / 8.6 ns (64 LSB step; target 5 ns, not met) | same |
| dco | standby current (en = run = 0, DAC kept on) | 45.6 uA incl. the 10 uA bias | an `.op` in doc/dco.md |
| tdc | tau, DNL, code at zero delay | 17.66 ps, 0.04 LSB, 16.1 | `make bench BLOCK=tdc CORNER=tt` |
| tdc | tau over corners | 12.7 (ff) .. 25.1 ps (ss) | doc/tdc.md |
| divider | top frequency at N = 15 | 2.2 GHz (tt), 1.6 GHz (ss) | `make bench BLOCK=divider` |
| divider | power at 600 MHz | 75.9 uW | same |
| bias | sink currents, start-up, power | 10.17 / 5.10 uA, 0.138 us, 28.7 uW | `make bench BLOCK=bias` |
| refrx | hysteresis | 344 mV | `make bench BLOCK=refrx` |
| outdrv | 20-80 % edges into 1 pF | 84 / 72 ps (tt), 118 / 105 ps (ss) | `make bench BLOCK=outdrv` |
| outdrv | power at 600 MHz into 1 pF | 1.27 mW (above the 0.86 mW budget line) | same |
| clkgate | narrowest pulse, en toggled asynchronously | 49.2 % of the period (48.8..49.4 over corners) | `make bench BLOCK=clkgate` |
| dcc | duty at mid code, range, step at mid (600 MHz) | 51.0 %, 38.6..64.3 %, 0.38 % (ideal ib) | `make bench BLOCK=dcc_leaf` |
| dutydet | decides 49.3 % / 50.7 % | right at every corner and 5 seeds; settles 63-89 ns | `make bench BLOCK=dutydet` |
| logic | RTL bench | 0 failures, 488 checks; lock 6.26 us (N = 8), 6.09 us (N = 15) on its plant | `make logic` |
| model | lock from reset, N = 8 / 15 | 6.42 / 5.57 us | `make model CORNER=tt` |
| model | relock after standby, 4 exit phases | 1.63..1.65 us (N = 8), 1.37..1.39 us (N = 15) | same |
| model | bandwidth, peaking, N = 8..15 | 1.66..1.76 MHz, 2.29..2.36 dB | same |
| model | lock from reset over 5 corners | 5.43..6.97 us (worst ff, N = 8) | model bench of `signoff run` (clean-clone CI run, 22:07 UTC) |
| model | relock over 5 corners | 1.26..1.82 us, but 2.48..2.50 us at ff, N = 8 (row missed) | same |
| reset | whole transistor loop, tt, N = 8 | searched band 0, fine 145 in 118 ref cycles; in the TDC's range 18 cycles after the restart; no lock by 8.5 us (limit cycle of +-2.5 codes in ACQUIRE) | reset bench of `signoff run` (clean-clone CI run, 22:07 UTC) |
| model | bandwidth, peaking over 5 corners | 1.61..1.79 MHz, 2.27..2.41 dB | same |

## CPU-minutes of each bench (one ngspice thread)

| Bench | CPU-min a run | Runs in `signoff run` | Notes |
|---|---|---|---|
| dco | 3.2..3.6 | 15 (5 corners x 3 temperatures) | 38 transients and an ac run |
| model | 7.4..9.1 at tt | 5 | measures the DCO (2.0) and TDC (3.0), builds the logic, four loop runs |
| reset | about 65 to the 8.5 us end (measured: 38 CPU-min to 4.65 us, 44 to 5.4 us; 32 ms of CPU a time point) | 1 (tt) | stops at lock; it did not lock (signoff/pending) |
| logic | 0.8 (Verilator build and run) | 1 | |
| tdc | 2.4..3.0 | 0 (leaf bench) | |
| divider | 3.0..3.8 | 0 | |
| dcc_leaf | 1.3..1.8 | 0 | |
| dutydet | 0.18..0.23 | 0 | |
| clkgate | 0.5..0.6 | 0 | |
| bias, refrx, outdrv | 0.02..0.07 | 0 | |

## Device count of the whole transistor loop

bias 10, refrx 8, dco 67 (+ rppd, cmim, 3 wire loads), tdc 270, divider 138, dcc 39, clkgate 88 (kit
cells), outdrv 8, dutydet 23: about 650 PSP devices, above the 500 planned (architecture.md,
Simulation); the TDC and the divider are the largest.

## Not characterised yet

Jitter and phase noise, spur, duty after trim in the loop, power of the locked loop, mismatch of the
DCO's fine code, extraction, temperature drift of held codes (F5). See signoff/pending.
