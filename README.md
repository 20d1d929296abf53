# Wardco: an all-digital PLL for a switch chip's fabric clock

Wardco is an integer-N all-digital PLL IP on IHP SG13G2 (sg13_lv, 1.2 V ±5 %, -40…125 °C). It takes a
40 MHz reference and delivers N × 40 MHz, 320…600 MHz (N = 8…15), to the on-chip network fabric, and
relocks quickly when a fabric tile leaves standby. Its oscillator is a three-stage ring of
current-starved inverters whose currents are mirrored from one digitally set reference branch (the
type-2 monotonic delay element, 4 band + 8 fine bits); a 32-stage TDC, a TSPC divider and a
SystemVerilog controller (search, PI loop filter with gear shift, lock detect, standby, duty trim)
close the loop.

```
ref_in ─► refrx ─ref─┬──────────────────────────────► tdc.start        tdc.q[31:0] ──┐
                     │ logic clock, 40 MHz                                               ▼
                     └──────────────────────────────► wardco_ctrl (SV) ◄── regs, standby, rst_n ──► lock, ready
            en, run, byp, band[3:0], fine[7:0] ◄──────┘  │ div_rst, div_en  ▲ div, state[3:0]  ▲ duty_q
bias ─ib─► dco (3-stage starved ring) ─dco_out─┬─► divider (÷N TSPC) ─div──────┴─► tdc.stop  │
             └─iout (∝ I_ref)─┐                └─► dcc ─► clkgate ─► outdrv ─► clk_out (1 pF spine)
                              └──────────────────► dcc.ib       ▲ gate        └─► dutydet ──┘
```

## Results

Figures from the runs named (doc/datasheet.md lists every run with its CPU-minutes). Rows of the
specification that are not met or not built are in `signoff/pending`, with their reasons.

| Row | Limit | Result | Run |
|---|---|---|---|
| range_low | <= 320 MHz | 254.7 MHz worst (ss, 125 C); met on the schematic, DCO not yet drawn | `signoff sim signoff/wardco.toml dco`, 5 corners x -40/27/125 C |
| range_high | >= 600 MHz | 691.8 MHz worst (ss, -40 C); met on the schematic, DCO not yet drawn | same |
| band_overlap | >= 20 % | 27.8 % worst (ss, 125 C); met on the schematic, DCO not yet drawn | same |
| fine_monotonic, fine_step | >= 0, <= 2 | not built | pending |
| lock_time | <= 8 us | 6.97 us worst (ff, N = 8); 5.43..6.97 us over 5 corners, N = 8 and 15, two start phases | model bench of `signoff run`, clean-clone CI run started 22:07 UTC |
| relock_time | <= 2 us | missed: 2.50 us worst (ff, N = 8); 1.26..1.82 us at the other corners | same |
| bandwidth | 1.4..2.8 MHz | 1.61..1.79 MHz over 5 corners, N = 8..15 | same |
| peaking | <= 3 dB | 2.41 dB worst (ss); 2.27..2.41 dB over 5 corners, N = 8..15 | same |
| jitter | <= 15 ps | not built | pending |
| duty | 48..52 % | not built (dcc leaf alone: 51.0 % at mid code, 600 MHz, tt) | pending |
| loop_locked, spur, model_relock, model_code, clean_clock, power | | not built (the loop bench) | pending |
| reset_lock | <= 8 us | missed: no lock within the 8.5 us run; search (band 0, fine 145) and the slew into the TDC range work, then a +-2.5-code limit cycle keeps CAL from starting (signoff/pending) | reset bench of `signoff run`, clean-clone CI run started 22:07 UTC |
| logic_failures, logic_checks | 0, >= 100 | 0 failures, 488 checks | `bash scripts/logic.sh` |
| pnr_setup, pnr_hold, pnr_drc | >= 0, >= 0, 0 | not built | pending |

The signoff run's own table of every row and corner is written to build/signoff/wardco/spec/table.md.

## Sign-off

The project's sign-off is the machine's `signoff` command, a tool this project needs (it is not part of
the repository): `signoff run signoff/wardco.toml` from the project's root judges every row of the
specification. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything
that failed is on the pending list, `signoff/pending`, which names each unmet row, and each cell and
fault of the specification not built yet, with its reason.

## On a fresh machine

    bash .ci/run              # installs what the project uses and passes the tests (make test)
    make reset CORNER=tt      # the main job: the whole transistor PLL from reset to lock at N = 8

`make test` runs the own tests (pytest: bad input, generated netlists), then `signoff run`, then prints
`signoff/pending`. Other commands (specification.md, "Commands"):

    make bench BLOCK=dco CORNER=ss     # one block's bench at one corner (an unknown BLOCK or CORNER lists the valid ones)
    make model CORNER=tt               # the behavioural loop (Verilog-A DCO, the logic through d_cosim)
    make logic                         # the self-checking RTL bench
    make netlist                       # xschem leaves into spice/ (generated, committed)
    make loop | noise | layout | lvs | pex-loop | pnr | sweep-long   # not built yet: they say so and exit non-zero

Tools the project needs on the machine: ngspice 45 with XSPICE and d_cosim, xschem, Verilator, OpenVAF,
Python 3.11, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`.

## Layout of the repository

`xschem/` leaves · `spice/` netlists (generated leaves; hand-written `wardco_analog.spice` and
`wardco.spice` above them) · `benches/` ngspice decks · `model/` Verilog-A and loop equations · `rtl/`
`tb/` SystemVerilog · `scripts/` runners · `signoff/` configuration and pending list · `doc/` datasheet,
review table (`doc/review.md`), failure notes (`doc/failures.md`), design notes and plots.
