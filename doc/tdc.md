# TDC leaf (xschem/tdc.sch)

## 1. Design

The TDC is a 32-stage inverter line launched by `start` (ref) and sampled by 32 pulsed latches that
close together on the rise of `stop` (div). Each latch is a clocked inverter that writes a node x during
a short sampling pulse, and a weak keeper that closes a loop through x and y, so x regenerates after the
pulse and stays static until the next one. Every q is driven by an inverter of its own, so the logic's
flop and its wire never load x or y. The leaf contains 366 MOS: line 64, samplers 288 (16 pairs of 18),
sampling-pulse generator 14. It is 26 devices above the 340 planned for the regenerated TDC, and the
first transistor loop (about 650 devices with the former 270-device TDC) becomes about 746.

q[i] = 1 where the edge has passed stage i, and the code is the ones-count of q. The code is about 16.7
with stop and start crossing together at the pins, runs linearly from 0 (stop about 16 tau before start)
to 32 (stop about 16 tau after start) and saturates beyond.

## 2. Ports

The port list is fixed in doc/interfaces.md and is given here with the pin loads.

| Port | Dir | Function | Load or drive |
|---|---|---|---|
| vdd, vss | supply | 1.2 V core supply | |
| start | in | ref; its rise launches the line | one line stage and sampler 1, about 2 fF |
| stop | in | div; its rise fires the sampling pulse | about 6 fF |
| q31..q0 | out | polarity-corrected thermometer | static CMOS, rated for a kit flop's D and 15 fF |

## 3. Circuit

### 3.1 Line

Only start's rising edge is timed, so the stages are skewed toward it: even stages (output falls when
passed) N 0.7 um / P 0.15 um, odd stages (output rises) P 1.4 um / N 0.15 um. A balanced line with the
sampler load measured 27 ps a stage at tt and 40 ps at ss. The weak devices only return the line to
rest after start falls (line_reset_ns). Tap 31 drives no sampler, and stage 31 only loads tap 30.

### 3.2 Samplers

Even sampler k reads tap k, which falls when passed. Odd sampler k reads tap k - 2 (start for k = 1),
which rises when passed. The clocked inverter pulls an odd x down through its N devices and an even x up
through its P devices, and the N path decides about two stage delays before the P path, so feeding odd
samplers from two stages back puts their thresholds between the even ones. The clock PMOS is 0.45 um
wide to hold that lead at 2 stage delays with the keeper fighting the P path.

The table lists the devices of one pair (even sampler k, odd sampler k + 1).

| Device | Even k | Odd k + 1 | Size (um) | Reason |
|---|---|---|---|---|
| MPC, MNC | shared | shared | P 0.45, N 0.15 | clock devices at the rails, inner nodes precharged during the pulse |
| MPD, MND | tap k | tap k - 1 | P 0.3, N 0.15 | data devices next to x |
| MPO, MNO | x -> y | x -> y | even 0.6/0.3, odd 0.3/0.15 | x carries the same gate load on every bit |
| MPK | y -> x | y -> x | 0.15/1.0 | keeper P, 5 uA against the N path's 43 uA (tt) |
| MNK | y -> x | y -> x | thick oxide 0.3/2.0 | keeper N, 3 uA against the P path's 32 uA |
| MPQ, MNQ | y -> q | x -> q | even 0.6/0.3, odd 0.3/0.15 | q driver, same polarity as the thermometer |

The keepers run unclocked, so each must be weak against the path it fights, and y must follow x quickly,
because until y flips the keeper pulls x back toward its old state. A thin keeper NMOS weak enough
(0.15/4 um) puts about 8 fF of gate on y; with it the even/odd offset was -6.5 LSB at tt, against -1.2 LSB
for the thick-oxide device with the same clock devices. For the same reason q always has its own
inverter, so the flop and its wire cannot slow y.

Even sampler k and odd sampler k + 1 share their clock devices. Their taps are complementary, so the two
data paths on the shared node conduct together only for about one stage delay while the edge passes
after the pulse. The charge that moves between the two x nodes then is restored by the keepers; the
hold figures of section 4 include it.

### 3.3 Sampling pulse

stop drives three inverters (the middle one 0.45 um long) and NAND(stop, delayed stop), which drives
smp (1.2/2.4 um, the 16 clock NMOS) and smpb (1.2/2.4 um, the 16 clock PMOS). The pulse closes 360 ps
after stop's rise at tt and 510 ps at ss, so the code with stop and start crossing together is about
16.7.

## 4. Figures

All figures come from `python3 scripts/bench.py tdc --corner C [--temp T]` with `benches/tdc.sp` and
`scripts/post_tdc.py`, on the schematic netlist. The deck holds the TDC with every q loaded by one
sg13g2_dfrbp_1 (clocked by an inverted start, as the logic samples on ref's fall) and a cparasitic of
15 fF. An unloaded copy of the same TDC is built in the deck (circbyline) and runs the transfer figures
(runs A to F and the power period), because the 32 flops add 1088 devices. The loaded deck runs one
period at the unloaded lock point.

The table gives each figure at each run. Corners are the project's: tt 1.2 V 27 C, ss 1.14 V 125 C,
ff 1.26 V -40 C, sf and fs 1.2 V 27 C; the two crossings are ss at -40 C (`--corner ss --temp -40`) and ff at
125 C (`--corner ff --temp 125`).

| Figure | tt | ss | ff | sf | fs | ss -40 C | ff 125 C |
|---|---|---|---|---|---|---|---|
| tau_ps | 18.05 | 25.49 | 13.35 | 18.72 | 18.13 | 24.59 | 14.78 |
| tau_line_ps | 18.22 | 25.72 | 13.21 | 18.26 | 18.28 | 24.79 | 14.29 |
| dnl_max_lsb | 0.05 | 0.19 | 0.40 | 0.77 | 0.51 | 0.32 | 0.67 |
| parity_offset_lsb | 0.04 | -0.18 | 0.38 | 0.73 | -0.49 | -0.31 | 0.65 |
| code_at_zero_delay | 16.65 | 16.72 | 16.78 | 16.78 | 16.62 | 14.57 | 19.21 |
| code_16tau | 32 | 32 | 32 | 32 | 32 | 30 | 32 |
| code_sat_low | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| code_sat_high | 32 | 32 | 32 | 32 | 32 | 32 | 32 |
| code_lock_unloaded | 16 | 16 | 16 | 16 | 16 | 16 | 16 |
| code_lock_loaded | 16 | 16 | 16 | 16 | 16 | 16 | 16 |
| lock_shift_codes | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| code_held_change | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| q_worst (mV) | 0.01 | 0.09 | 0.01 | 0.01 | 0.00 | 0.01 | 0.02 |
| power_uw | 18.0 | 15.8 | 20.8 | 18.2 | 17.8 | 15.5 | 24.0 |
| line_reset_ns | 2.44 | 3.82 | 1.76 | 2.44 | 2.55 | 3.44 | 2.02 |
| CPU-min of the run | 3.61 | 3.83 | 3.57 | 5.99 | 3.48 | 5.11 | 3.51 |

Met at every run: tau 12..30 ps (13.4 ps at ff, 25.5 ps at ss), saturation at 0 and 32, lock code 16,
the loaded lock code equal to the unloaded one, and the code held unchanged from 2 ns after stop to
start's fall with every loaded q within 0.1 mV of a rail. Not met: the device count, 366 against about
340. The keepers widen the even/odd offset at the skewed corners (-0.49 LSB at fs, +0.73 LSB at sf,
against -0.24 and +0.37 LSB for the former dynamic samplers), because each keeper slows the path it
fights, P against N, and the thick-oxide keeper does not track the thin devices. CPU-min is the wall
time of one ngspice thread; the sf and ss -40 C runs shared the machine with other benches.

The figures are defined as follows.

| Figure | Definition |
|---|---|
| tau_ps | inverse slope of the linear fit of code against stop delay (unsaturated points) |
| tau_line_ps | mean stage delay of taps 0..30 |
| dnl_max_lsb | largest code-width error of the 31 widths, from the taps' crossings and the measured thresholds of q15 (odd) and q16 (even), found by bisection to 0.03 tau |
| parity_offset_lsb | threshold 15 against the mid-point of thresholds 14 and 16 |
| code_at_zero_delay | intercept of the fit (stop and start crossing together at the pins) |
| code_16tau, code_sat_low, code_sat_high | stop 16 tau after start; 2 ns before start, read 14 ns later; 1.2 ns after start |
| code_lock_unloaded | unloaded copy, stop mid-way between thresholds 15 and 16 |
| code_lock_loaded | the flops' capture at ref's fall, loaded deck, same stop delay |
| lock_shift_codes | loaded minus unloaded; 0 means the load moved neither threshold across the unloaded lock point, 0.5 LSB from each |
| code_held_change | loaded q code at start's fall minus the code 2 ns after stop |
| hold_ok | 1 when code_held_change is 0 |
| q_worst_v | largest distance of any loaded q from its rail, 20 ps before start's fall |
| power_uw | unloaded copy, one 40 MHz period at the lock point |
| line_reset_ns | start's fall to tap 31 back at rest |

The thresholds are measured from code 0 (the samplers start from `.ic` at code 0, because the keeper
loops make the DC solution arbitrary). A threshold written over the opposite state can differ by the
keeper's pull; that hysteresis was not measured. DNL does not include device mismatch; no seeded run
was made. The periods run with 10 ps steps at most: on an earlier sizing, 20 ps and 50 ps steps read
the code near the lock point one and two codes low, loaded and unloaded alike, where 1, 2, 5 and 10 ps
agreed.

## 5. Notes for the logic

- q is static from about 2 ns after stop until the next pulse. A sampler that closes on its threshold
  regenerates within that time at every corner run; the logic reads q on ref's fall.
- q1 samples start itself: it is 1 for any stop later than about 15 tau before start's rise and 0 while
  start is low. A stop within line_reset_ns after ref's fall sees a line part way back to rest (an
  inverted thermometer, q1 = 0), so a decoder that maps q1 = 0 to code 0 is right.
- The lock point (code 16) puts div's edge about 0.8 tau before ref's at the pins (14 ps at tt, 21 ps
  at ss); F4's placement can take code_at_zero_delay as the zero.
