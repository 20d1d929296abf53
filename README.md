# Wardco: an all-digital PLL for a switch chip's fabric clock

Wardco is an integer-N all-digital PLL IP on IHP SG13G2 (sg13_lv, 1.2 V ±5 %, -40…125 °C). It takes a
40 MHz reference and delivers N × 40 MHz, 320…600 MHz (N = 8…15), to the on-chip network fabric, and
relocks quickly when a fabric tile leaves standby. Its oscillator is a three-stage ring of
current-starved inverters whose currents are mirrored from one digitally set reference branch (the
type-2 monotonic delay element, 4 band + 8 fine bits, and one unit source driven by a sigma-delta on
the fine word's fraction); a 32-stage TDC, a TSPC divider and a SystemVerilog controller (search, PI
loop filter with gear shift, calibration, lock detect, standby, duty trim) close the loop.

```
ref_in ─► refrx ─ref─┬──────────────────────────────► tdc.start        tdc.q[31:0] ──┐
                     │ logic clock, 40 MHz                                               ▼
                     └──────────────────────────────► wardco_ctrl (SV) ◄── regs, standby, rst_n ──► lock, ready
      en, run, byp, band[3:0], fine[7:0], dith ◄──────┘  │ div_rst, div_en  ▲ div, state[3:0]  ▲ duty_q
bias ─ib─► dco (3-stage starved ring) ─dco_out─┬─► divider (÷N TSPC) ─div──────┴─► tdc.stop  │
             └─iout (∝ I_ref)─┐                └─► dcc ─► clkgate ─► outdrv ─► clk_out (1 pF spine)
                              └──────────────────► dcc.ib       ▲ gate        └─► dutydet ──┘
```

## Results

Every figure names the run that made it; doc/datasheet.md lists each run with its CPU-minutes. All
transistor figures are from schematics with estimated wire loads (the drawn DCO does not run on its extraction). Rows not met
or not built are in `signoff/pending`, with their reasons.

| Row | Limit | Result | Run |
|---|---|---|---|
| reset_lock | <= 8 us | 6.80 µs (tt, N = 8, from power-up), closed-loop CAL succeeded (cal_ok 1, Kp 33/256, g 0.155); be5eb60 | `make reset CORNER=tt` (reset bench, transistors) |
| range_low | <= 320 MHz | 156.1 MHz worst (sf, 27 C); schematic | `make bench BLOCK=dco CORNER=c` at 5 corners x -40, 27, 125 C |
| range_high | >= 600 MHz | 663.8 MHz worst (ss, -40 C); schematic | same |
| band_overlap | >= 20 % | 27.8 % worst (fs, 125 C); schematic | same |
| fine_monotonic, fine_step | >= 0, <= 2 | 0.897 and 1.078 at tt, 0.698 and 1.058 at ss, no mismatch (schematic; bench of 389f785 by hand, 24 Dec 2026); the bench does not finish at ff and sf, so it is not yet in the sign-off | `python3 scripts/bench.py fine --corner c`; pending |
| lock_time | <= 8 us | 7.01 µs worst (ff, N = 8); 6.16..7.01 µs over 5 corners, N = 8 and 15 at three fractional codes and N = 9..14 (model with the gate line and the closed-loop CAL, runs of `python3 scripts/model.py --corner c` (make model) by hand on 08235d9, 25 Dec 2026) | `make model CORNER=c`, 5 corners, model |
| relock_time | <= 2 us | 1.51 µs worst (ff, N = 8); N = 8 1.28..1.51 µs, N = 15 1.26..1.40 µs at every corner (model with the gate line and the closed-loop CAL, runs of `python3 scripts/model.py --corner c` (make model) by hand on 08235d9, 25 Dec 2026) | `make model CORNER=c`, 5 corners, model |
| bandwidth | 1.4..2.8 MHz | 1.65..2.15 MHz over 5 corners, N = 8..15, from the Kp that CAL set in each run (same runs) | same |
| peaking | <= 3 dB | 2.37 dB worst (sf, N = 11); 2.08..2.37 dB (same runs) | same |
| jitter | <= 15 ps | 14.33 ps worst (ff), 11.63..14.33 ps over 5 corners: the rss of random (11.1..13.2) and the dither (3.4..5.8); stretch 13 ps missed at tt, ff, sf, fs (estimate from simulated sensitivities and device noise, conversion checked by injected currents at tt; noise bench of a269c75 and 201a1d0 on the DCO of 47f770f, 24 Dec 2026) | `make noise CORNER=c`, 5 corners, schematic |
| duty | 48..52 % | not built (dcc bench) | pending |
| loop_locked | 1 | 1 at all five corners: tt whole deck (N = 15, standby exit with the model's held codes); ss, ff, sf, fs in the two-run form (twin's settling run, 24 TRACK cycles on transistors: 15 DCO edges a div cycle, correction of the right sign); `make loop CORNER=c` by hand on the DCO of c4e3b81, recorded in 4473eb1, 24 Dec 2026 | `make loop CORNER=c`, 5 corners, transistors |
| spur | <= -35 dBc | -51.3 dBc worst (ff, two-run form); -58.0 at tt | same |
| model_relock | <= 20 % | 1.96 % at tt: transistor relock 1.364 µs against the twin's 1.338 µs (CI run 8 of 00415db on a clean clone, 24 Dec 2026; held code from the model with the gate line; a hand run of `make loop CORNER=tt` recorded in 7bbf4e4 gave 1.389 µs, 3.8 %, and 24.4 % before the gate line); no transistor relock in the two-run form at ss, ff, sf, fs | same; pending |
| model_code | <= 4 LSB | 0.07 LSB at tt; 3.39 LSB worst (fs) in the two-run form on the held tables before the gate line | same |
| clean_clock | >= 40 % | 45.1 % at tt, no runt in 983 pulses; not measured in the two-run form (the gate opens only at lock) | same; pending |
| power | <= 25 mW | 6.69 mW at tt (analog part; standby 3.51 mW) | same |
| logic_failures, logic_checks | 0, >= 100 | 0 failures, 2626 checks (base seed, logic of 08235d9, 25 Dec 2026; seeds 1..20: listed misses, doc/logic.md) | `make logic` |
| pnr_setup, pnr_hold, pnr_drc | >= 0, >= 0, 0 | not built (flow) | pending |

The figures above are from the DCO of c4e3b81 (branch at m = 4, gate line on 86 pF, ring inverters at
L 0.15 µm, output buffer re-centred for duty) in runs by hand named in each row, and for the range
rows from the clean-clone CI run of `signoff run` at 60cddd0 on the DCO of 47f770f (the same ring;
the buffer change moved the frequency at tt's held code by 0.02 %).
The DCO is drawn (`make layout`, 488,325 µm², zero DRC errors and an LVS match in `signoff run
layout/dco.toml --only drc,lvs,pex`, by hand), but out does not toggle on its extraction at any code run,
the bottom and middle codes included, so every row here is still on the schematic and layout/dco.toml
is not yet in CI.

`signoff run` writes its own table of every row and corner to build/signoff/wardco/spec/table.md.

## Sign-off

The project's sign-off is the machine's `signoff` command, a tool this project needs (it is not part of
the repository): `signoff run signoff/wardco.toml` from the project's root judges every row of the
specification. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything
that failed is on the pending list, `signoff/pending`, which names each unmet row, and each cell and
fault of the specification not built yet, with its reason.

## On a fresh machine

    bash .ci/run              # installs what the project uses and passes the tests (make test), about 95 min on 8 cores
    make reset CORNER=tt      # the main job: the whole transistor loop from power-up to lock at N = 8, about 40 CPU-min

`make test` runs the own tests (pytest: bad input, generated netlists, the Icarus reset test), then `signoff run`, then prints
`signoff/pending`. Other commands (Wardco: specification, The requirement, as given: Commands):

    make bench BLOCK=dco CORNER=ss     # one block's bench at one corner (an unknown BLOCK or CORNER lists the valid ones)
    make model CORNER=tt               # the behavioural loop (Verilog-A DCO, the logic through d_cosim)
    make logic                         # the self-checking RTL bench, then the reset test in Icarus
    make netlist [LEAF=dco]            # xschem leaves into spice/ (generated, committed)
    make loop CORNER=tt                # the loop bench: the transistor PLL at N = 15 from standby exit, and the N-write deck
    make noise CORNER=tt               # the jitter estimate at 600 MHz by source (ISF, .noise of the DCO path, TDC, receiver)
    make layout                        # the DCO's layout (KLayout, the kit's PCells); DRC and LVS by layout/dco.toml
    make lvs | pex-loop | pnr | sweep-long   # not built yet: they say so and exit non-zero

Tools the project needs on the machine: ngspice 45 with XSPICE and d_cosim, xschem, Verilator, OpenVAF,
g++, Python 3.11, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`. `.ci/run` installs the Python
packages (pytest, numpy, matplotlib, pinned) into build/venv.

## Layout of the repository

`xschem/` leaves · `spice/` netlists (generated leaves; hand-written `wardco_analog.spice` and
`wardco.spice` above them) · `benches/` ngspice decks · `model/` Verilog-A and loop equations · `rtl/`
`tb/` SystemVerilog · `scripts/` runners · `signoff/` configurations and pending list · `doc/` datasheet,
review table (`doc/design_review.rst`), failure notes (`doc/failures.md`), design notes and plots.
