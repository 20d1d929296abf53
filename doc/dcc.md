# Duty-cycle corrector (dcc) and duty detector (dutydet)

Two leaves of the output path (Wardco architecture, Blocks and ports: dcc, dutydet; Design review of the first plan, F8).
Schematics `xschem/dcc.sch`, `xschem/dutydet.sch`; benches `benches/dcc_leaf.sp`, `benches/dutydet.sp`
(`make bench BLOCK=dcc_leaf CORNER=tt`). All figures below come from those two benches, run as listed;
the run folders are `build/bench/<bench>/<corner>[_s<seed>]/`.

## dcc: vdd vss ib in rise4..rise0 fall4..fall0 out (39 MOS, 2 cmim)

Type-2 element ("A Monotonic Digitally Controlled Delay Element", Section V, Fig. 13) with separate edges:
`in -> a` (inverter) `-> x` (starved inverter) `-> y -> out`, so `out` is in phase with `in`.

- x rises (out rises) on the PMOS starving current, set by the **rise** code; x falls (out falls) on the
  NMOS starving current, set by the **fall** code.
- Each starving current is 3 x (32 + code) DAC units, a unit = ib/52 (0.38 uA at 600 MHz, 0.21 uA at
  320 MHz). ib is the DCO's iout, so every current, and with it every delay, follows the period (F8).
- Signs for dcc_trim: **a higher rise code moves the rising edge earlier (duty up); a higher fall code
  moves the falling edge earlier (duty down)**. rise = fall = 16 is mid code.
- Static current: ib (20 uA at 600 MHz) + fall DAC 18.5 uA + rise DAC 18.5 uA + 1:2 re-mirror 9 uA.

| Devices | Size | Why |
|---|---|---|
| MPD | PMOS 1/2 um, m = 52 | ib diode; one DAC unit is ib/52. L = 2 um: units match in weak inversion |
| MPF32, MPR32 | 32 units, always on | code 0 keeps 2/3 of the mid current: finite delay, end step ~2x mid step |
| MPFk, MPRk + MNFSk, MNRSk | 2^k units + NMOS switch (0.5/0.13, m = 2^k) | binary DACs; switch gate = code bit (no inverters), on the sum side |
| MNF (+ MNFR) | 2 units of 0.5/0.35 (+ one switch unit as replica) | fall sum diode; the replica copies the rail-switch drop, so MNSF carries exactly 3x |
| MNR, MNR2 | 2/2 um, 1/2 um | rise sum diode and 1:2 re-mirror to the PMOS side (4 um2: matching) |
| MPR (+ MPRR) | 1 unit of 1/0.35 (+ half-switch replica) | PMOS diode; MPSR carries 6x |
| MPSR, MNSF | 6 units (1/0.35 PMOS, 0.5/0.35 NMOS) | starving devices, ~55 uA at mid code and 600 MHz. They sit at x and the switches at the rails, so the off side hands x only C x (Vgs - Vt) of charge; L = 0.35 um halves the mismatch of L = 0.2 um |
| MPSW, MNSW | rail switches, 3 units | one unit per two starving units |
| CNF, CPR | cmim 10 x 10 um, 150 fF | hold the starving gates against x's 1.2 V swing through Cgd |
| MPI/MNI, MPX/MNX, MPO/MNO | 2/1, 1/0.5, 1/0.5 um | input inverter (~3 fF on in); x sense (x totals ~12 fF); output into the gate and ~10 fF of wire |

### Measured (benches/dcc_leaf.sp)

Ideal 50 % input with 30 ps edges, ib an ideal sink of 20 uA (600 MHz) and 10.7 uA (320 MHz), 15 fF on
out. Duty in %: mid = (16,16); ends = (rise, fall) = (0,31) and (31,0); span = ends against mid; step =
largest one-LSB change at mid (17,16), (16,17), (15,16); end step = (1,16) against (0,16) and (16,1)
against (16,0). Power includes ib.

| Run | mid 600 | ends 600 | span 600 | step 600 | end step 600 | mid 320 | ends 320 | span 320 | step 320 | end step 320 | power 600 / 320 uW |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 51.0 | 38.6 / 64.3 | -12.5 / +13.2 | 0.38 | 0.85 | 50.5 | 40.6 / 60.7 | -9.8 / +10.3 | 0.29 | 0.75 | 127 / 67 |
| ss | 51.2 | 38.3 / 63.1 | -12.9 / +11.9 | 0.38 | 0.87 | 50.6 | 39.9 / 62.1 | -10.7 / +11.5 | 0.41 | 0.73 | 119 / 63 |
| ff | 50.9 | 39.7 / 62.9 | -11.2 / +12.0 | 0.36 | 0.74 | 50.5 | 41.6 / 59.9 | -8.9 / +9.4 | 0.30 | 0.70 | 136 / 73 |
| sf | 50.7 | 38.2 / 63.9 | -12.5 / +13.1 | 0.39 | 0.88 | 50.0 | 40.0 / 60.2 | -10.0 / +10.3 | 0.31 | 0.80 | 127 / 67 |
| fs | 51.4 | 39.1 / 64.6 | -12.3 / +13.3 | 0.37 | 0.82 | 51.0 | 41.4 / 61.3 | -9.6 / +10.3 | 0.28 | 0.71 | 127 / 67 |
| tt seed 1 | 51.1 | 39.3 / 63.8 | -11.9 / +12.7 | 0.38 | 0.80 | 52.5 | 42.8 / 63.6 | -9.7 / +11.0 | 0.32 | 0.76 | 127 / 67 |
| tt seed 2 | 51.5 | 38.5 / 65.3 | -12.9 / +13.9 | 0.39 | 0.87 | 50.8 | 40.4 / 61.9 | -10.4 / +11.2 | 0.32 | 0.81 | 126 / 67 |
| tt seed 3 | 50.2 | 37.7 / 62.8 | -12.5 / +12.6 | 0.43 | 0.89 | 50.5 | 40.8 / 60.7 | -9.7 / +10.2 | 0.31 | 0.72 | 127 / 67 |
| tt seed 4 | 51.9 | 39.1 / 66.1 | -12.8 / +14.2 | 0.40 | 0.84 | 50.8 | 40.8 / 61.1 | -10.0 / +10.4 | 0.32 | 0.73 | 126 / 67 |
| tt seed 5 | 48.8 | 35.8 / 61.8 | -13.0 / +13.0 | 0.40 | 0.92 | 50.8 | 40.5 / 61.7 | -10.3 / +10.9 | 0.31 | 0.81 | 126 / 67 |

Budget (Wardco architecture, Blocks and ports): range >= +-8 % and step <= 0.5 % at 320 and 600 MHz: met at
every corner and seed run (narrowest span: ff, 320 MHz, -8.9 %; largest mid step 0.43 %). The step is
not uniform: delay goes as 1/I, so near code 0 of one edge a step is up to 0.92 %. The mid-code duty of
the DCC alone spreads 48.8 ... 52.5 % over the five tt seeds, which the trim range absorbs.
CPU: 1.25 ... 1.76 CPU-min a run, 15.6 CPU-min for the ten runs above (estimate in the deck: 2.3).

## dutydet: vdd vss ib in clk q (23 MOS, 6 rppd, 3 cmim)

R1 (50 k) C1 (500 fF) and R2 (150 k) C2 (150 fF), tau 25 and 22 ns, average `in` (clk_out) into vrc =
duty x vdd; RT = RB = 200 k (matched rppd) with CR = 200 fF make vref = vdd/2. A PMOS preamp (MPB
diode on ib, 5 uA; tail MPT 1:1; pair MP1/MP2 4/1 um, bulk on the tail; rppd loads 165 k, output near
0.4 V, gain ~5) isolates the RC nodes from the latch and feeds a PMOS-input StrongARM latch. The latch
decides while clk (div) is low and resets, inner nodes included, while it is high; a NOR latch holds q.
**q = 1 when vrc > vref (duty above 50 %); q changes ~0.3 ns after div's falling edge**, so the logic
must synchronise duty_q into the ref domain.

### Measured (benches/dutydet.sp)

320 MHz ideal clock, 30 ps edges; detector a goes 50.7 -> 49.3 % at 200 ns, b the reverse; clk an ideal
40 MHz pulse (50 %) locked to in; ib an ideal 5 uA sink. q: mean over the last 100 ns over vdd (final)
and at 190 ns (before the step). Settling: duty step to q's change. Ripple: vrc peak to peak over two in
cycles between clk edges; vrc pp over a clk cycle includes the latch's kickback.

| Run | q final at 49.3 / 50.7 % | q before step at 50.7 / 49.3 % | settling down / up (ns) | ripple (mV) | vrc pp, clk cycle (mV) | power (uW) |
|---|---|---|---|---|---|---|
| tt | 0 / 1 | 1 / 0 | 63 / 63 | 1.04 | 4.5 | 16.0 |
| ss | 0 / 1 | 1 / 0 | 89 / 64 | 0.76 | 3.4 | 14.4 |
| ff | 0 / 1 | 1 / 0 | 63 / 63 | 1.46 | 6.2 | 17.8 |
| sf | 0 / 1 | 1 / 0 | 63 / 63 | 1.07 | 4.7 | 16.1 |
| fs | 0 / 1 | 1 / 0 | 63 / 64 | 1.00 | 4.3 | 15.8 |
| tt seeds 1..5 | 0 / 1 (all) | 1 / 0 (all) | 63 ... 88 | 1.04 ... 1.05 | 4.3 ... 4.6 | 15.8 ... 16.2 |

Budget: decision error <= 0.7 % duty, ripple <= 2 mV at 320 MHz, a decision within 0.3 us: met at every
corner and seed run. Settling is quantised by the 25 ns decision period. CPU: 0.18 ... 0.23 CPU-min a run,
2.1 CPU-min for the runs above.

Scratch variants of the same deck at tt (not part of the bench, build/dccw/): duty +-0.1 % decided
right with clk high for 12.5 ns, 1.64 ns and 23.3 ns (div's duty is not fixed yet), so the systematic
decision error is below 0.1 % duty; +-0.3 % decided right at tt seeds 1..5.

## Not run

- The DCC fed by the DCO's iout (ideal sinks here), so the corner figures hold ib fixed; with the real
  mirror, ib rises at slow corners and falls at fast ones for the same frequency, which moves K the
  other way (F8).
- A full 32 x 32 code sweep: only the mid and end steps are measured (each of the right sign in every run).
- Jitter added by the DCC (x ramps at ~3 V/ns), supply sensitivity, temperature beyond the corner
  defaults, code-change glitches on live edges (the clean_clock row covers them in the loop).
- The detector with a real outdrv edge and spine, and with div's real duty.
