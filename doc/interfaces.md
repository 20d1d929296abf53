# Wardco: interfaces between the blocks

This page fixes what Wardco architecture (Blocks and ports) leaves to the designers: the direction and size
of each bias current, the meaning of each control level, and the logic's d_cosim vectors. Every leaf's
first two ports are `vdd vss`; buses are one port a bit, MSB first (`band3 band2 band1 band0`).
Control inputs of analog leaves are CMOS levels, 0 or vdd.

## Bias currents

| Net | Driver | Load | Direction and size (tt) |
|---|---|---|---|
| ib_dco | bias (NMOS drain) | dco `ib` (diode-connected PMOS inside the DCO) | the bias sinks 10 uA out of the DCO's `ib` pin |
| ib_det | bias (NMOS drain) | dutydet `ib` (diode-connected PMOS inside it) | the bias sinks 5 uA out of the detector's `ib` pin |
| iout | dco (NMOS drain) | dcc `ib` (diode-connected PMOS inside the DCC) | the DCO sinks a mirror of its reference branch, about 20 uA x f/600 MHz, out of the DCC's `ib` pin (F8) |

## Leaves

| Leaf | Ports | Levels and behaviour |
|---|---|---|
| bias | vdd vss ib_dco ib_det | beta multiplier on rppd with start-up; on in standby |
| refrx | vdd vss ref_in ref | Schmitt inverter plus buffer; `ref` is in phase with `ref_in` |
| dco | vdd vss ib en run byp band3..band0 fine7..fine0 dith out iout | en = 1 powers the reference branch; dith = 1 steers one more unit source, equal to fine0's, into the reference branch; run = 0 holds the ring stopped in a defined state with out = 0, run = 1 starts it; byp = 1 shorts the RC filter on the DAC gate line (start-up and band changes, F9); out is a full-swing buffered clock |
| tdc | vdd vss start stop q31..q0 | a rising `start` (ref) launches the line; a rising `stop` (div) samples it; q is polarity-corrected, q[i] = 1 where the edge has passed stage i; code = ones count, 16 at lock, 0 or 32 when saturated |
| divider | vdd vss clk rst en n3..n0 out state3..state0 | rst = 1 holds the count at its start state; en = 0 stops the count glitch-free in the clk domain, and state (the count) is then static (F3); out rises once every N clk rises, N = n = 8..15 |
| dcc | vdd vss ib in rise4..rise0 fall4..fall0 out | type-2 delay element: rise code sets the rising-edge delay, fall code the falling-edge delay; range and step scale with the period through `ib` (F8) |
| clkgate | vdd vss clk en out | en (ref domain) is synchronised by two flops on clk; the gate opens and closes in clk's low phase (F7) |
| outdrv | vdd vss in out | tapered chain into the 1 pF spine; out in phase with in |
| dutydet | vdd vss ib in clk q | in = clk_out; clk = div (locked to clk_out); q = 1 when the duty cycle of `in` is above 50 % |

## Logic through d_cosim (Verilator)

`rtl/wardco_cosim.sv`, module `wardco_cosim`, one input vector and one output vector. ngspice connects the
node list MSB first (Known on these machines, ngspice 45), so the instance's node lists are written in exactly this order:

    din[53:0]  = {ref, rst_n, standby, div, duty_q, state[3:0], q[31:0], reg_we, reg_addr[3:0], reg_wdata[7:0]}
    dout[39:0] = {en, run, byp, div_rst, div_en, gate_en, lock, ready, lol, n[3:0], band[3:0], fine[7:0],
                  dith, rise[4:0], fall[4:0], st[3:0]}

`st` is the sequencer's state for benches and debugging. The register port is in the ref domain: a write
is one ref cycle with reg_we = 1, sampled on ref's rising edge.

## As built (first cut), where the leaves differ from or add to the lines above

- dco: en = 0 cuts the ring's copy and iout branches but leaves the DAC and its summing diode on, so a
  standby exit never kicks the filtered gate line (doc/dco.md). Every DAC source steers between the sum
  and a dump held at the sum's voltage (G16).
  iout mirrors the starver branch, about I_ref, 20 uA near 600 MHz at tt.
- divider: rst is retimed on one clk flop, so after rst falls out's first rise comes at the (N+1)-th clk
  rise (G4) and lands L + t_div after the restart's ref edge, 0.58..0.81 ns at the corners. rst needs
  at most 90 ps of set-up to the clk rise that takes it; a later fall moves the start by one rise. en is
  taken on clk's fall, so it acts 0.5 to 1.5 clk periods after it moves. state counts clk rises since
  out's last rise (0..N-1).
- tdc: code 16 means start and stop cross together (not stop 16 tau after start); the range is
  +-16 tau around coincidence.
- The logic takes the first div edge after an aligned restart as it comes (L + t_div late, beyond the
  TDC's range) and slews it in (doc/logic.md); F4's placement within +-8 codes is not met, since L + t_div
  is 30 to 50 TDC codes (first_edge in signoff/pending).
- dcc: a higher rise code raises the duty and a higher fall code lowers it, by about 0.38 % a code at
  600 MHz and 0.29 % at 320 MHz (dcc_leaf bench, tt). The logic's trim searches in this sense.
- dutydet: q changes about 0.3 ns after div's falling edge; the logic synchronises duty_q.
