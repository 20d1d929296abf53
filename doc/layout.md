# DCO layout

## 1. Design

The DCO leaf is drawn by `layout/dco.py` (`make layout`), a KLayout Python script on the kit's PCells
(sg13g2_pycell_lib). It reads `spice/dco.spice` and draws every MOS, rppd and cap_cmim that the netlist
holds, each `m` copy on its own and with the netlist's `ng` fingers of `w/ng`, so a change of size in the
schematic reaches the layout at the next `make layout`. It writes `build/layout/dco.gds` and the picture
`doc/dco_layout.png`. The three `cparasitic` wire loads of the schematic are not drawn, because the
drawn wires replace them (section 4).

The block is a column of passives on the left (C1, CC and R1), one Metal3 spine for every net beside
it, and rows of devices to the right. The first version measures 675.2 x 723.2 µm (488,325 µm²).

![DCO layout](dco_layout.png)

## 2. Placement

Each device copy is a unit: the PCell with a Metal1 bar over its sources, a bar under its drains and a
poly bar under the gates, contacted left of the first finger. Units stand in rows of one type, with a
well or substrate tie at each row end and at most 34 µm apart (LU.a, LU.b). A PMOS row has one NWell,
joined to the NWell of a PMOS row next to it.

The matched groups below are placed common-centroid. Half of every device's fingers (or copies) is
spread over the rows above the group's centre by error diffusion, so the device furthest behind its
share comes next, and the rows below the centre are the point reflection of those above. A device with
an odd number of copies has its last copy in a row of its own at the centre, or for the ring groups at
the edge that faces the other ring group.

The groups are listed in the table below, from the bottom row up.

| Group | Devices | Unit | Interleaving |
|---|---|---|---|
| ring, NMOS | MNI1..3, MNR, MNO1..3, MNT, MTRN, MTEN, MRLN | one copy | copy by copy |
| ring, PMOS | MPI1..3, MPR, MPO1..3, MPT, MTRP, MTEP, MRLP | one copy | copy by copy |
| starvers, NMOS | MNS1..3, MND, MNC | one copy | copy by copy |
| starvers, PMOS | MPS1..3, MPD | one copy | copy by copy |
| others | every other MOS, NMOS rows then PMOS rows, tallest first | one copy, at most 18 µm wide | none |
| ib mirror | MPB, MPM | 0.3/2 µm finger | runs of up to 7 fingers |
| DAC coarse | MBAND3..0, MI0, MBL, MPG | 0.6/4 µm finger | runs of up to 3 fingers |
| DAC fine | MFINE7..0, MDITH | 0.3/14 µm finger | one finger |
| gate line | MNB, MNF | one copy | copy by copy |

The dith source is a unit of the fine array like the fine bits, and its switch, dump switch and the two
dummy switches (MSDITH, MDDITH, MXDITH, MYDITH) stand with those of the fine bits in the PMOS rows of
the other devices. MPG, the diode that sets `pg`, is interleaved with the coarse sources it mirrors to.

## 3. Routing

Routing follows fixed rules, with no router. Between two rows lies a channel of horizontal Metal2
tracks, one a net: the lower tracks take the source bars of the row below, the upper tracks the drain
bars and gates of the row above, each through a vertical Metal1 stub and one Via1. Every track runs left
to its net's Metal3 spine. The passives reach their spines on Metal4 (R1 through a via stack from its
Metal1 heads, C1 and CC from Metal5 tabs and, for the top plate, TopMetal1 down to a Metal5 island).
The spines of nets met first in the lowest rows stand nearest the devices, so the ring's nets are short.

| Item | Rule |
|---|---|
| Metal2 track | 0.29 µm at a pitch of 0.54 µm (M2.e), vdd and vss 0.80 µm |
| track spacing beside the ring groups | 0.70 µm, against coupling between ring and buffer nodes |
| Metal3 spine | 0.30 µm, 0.60 µm apart; vdd and vss 2.0 µm |
| C1 | cap_cmim in 16 equal units of 60 x 60 µm in parallel (MIM.g allows 5,625 µm² a device), one TopMetal1 plate over them, stacked to the rows' height |
| R1 | rppd in series segments of at most 100 µm (18 of 100 µm for 1,800 µm), joined by Metal1 at alternate ends |
| ports | a Metal3 pin and text at the top of each port's spine, in the order of the `.subckt` line |

## 4. Checks

`signoff run layout/dco.toml` runs DRC (the kit's KLayout deck), LVS (Magic extraction and netgen) and
the extraction, then the bench `dco` on the extracted leaf. LVS compares the layout with
`build/layout/dco.spice`, which `make layout` writes from `spice/dco.spice` less its three `cparasitic`
wire loads: signoff refuses ideal elements in an LVS schematic, and the drawn wires carry their real
capacitance into the extracted netlist in their place. The bias leaf feeds the bench as a fixture from
its schematic (`[spice] include`), so the row is judged on the extracted DCO. Listed as a cell without
a layout, it made signoff judge the row as a schematic item. The extraction is capacitance only.

The results on the layout of the commit that adds this document (24 December 2026) are listed below.
The whole `signoff run signoff/dco.toml -j 1` ran on commit dc8fb59 (549,190 µm², ties 20 µm apart,
wider channels), with the same DRC, LVS and extraction results, in 36 CPU-minutes, 4 a bench run.

| Check | Result | Time |
|---|---|---|
| `make layout` | 92 rows, 2,587 units | 1.2 s |
| drc | 0 errors | 19 s wall, 0.52 CPU-min |
| lvs | 153 devices and 21 ports match, port order as the `.subckt` line | 9 s with pex, 0.15 CPU-min |
| pex | 35,248 fF of wiring capacitance | with lvs |

The extracted wiring of the ring and its output buffer is listed below, against the schematic's
estimate of 8 fF on each ring node.

| Net | Wiring (fF) |
|---|---|
| x1, x2, x3 | 73.4, 61.1, 58.9 |
| ob1, ob2, out | 16.8, 14.0, 93.4 |
| vs, vp | 1,449, 448 |

## 5. Top of the range on the extracted leaf

The bench `benches/dco_high.sp` (`python3 scripts/bench.py dco_high`) holds the extracted leaf on the
bias leaf at band 15, fine 255, byp = 0, loads out with 20 fF and iout with the DCC's diode, and reads
the frequency of out over four periods after its third rise in a 30-ns run. It costs about 3 CPU-minutes
a run.

At tt and 27 °C the ring runs, but out does not. The ring's node x1 toggles every 0.63 ns (1.6 GHz,
against 1.0 GHz at out on the schematic). The extracted devices are simulated with pre_layout = 0,
which drops the overlap and charge-length allowances (lov, dlq) that the kit's models add to schematic
devices; how much of the difference that explains was not separated. The buffer's first stage (MPO1 0.5 µm, MNO1 1.5 µm) then lifts ob1 to 0.66 V at
most, with 17 fF of wiring on ob1, so out rises once and the measure fails. With 39 fF on ob1, an
earlier placement, ob1 reached 0.54 V. In the whole run on dc8fb59 the measure failed in the same way
at tt, ss and ff at -40, 27 and 125 °C (9 of 9 runs gave no value). The row range_high_drawn is
therefore not met on this layout. Out fails in the same way at band 0, fine 0 and at band 8, fine 128,
fed and loaded as in wardco_core, so the extracted DCO gives no frequency at any code run. Why out does
not toggle on the extraction was not found.

## 6. Not done

- The `lvs` and `pex-loop` make targets are not built, so the loop's rows still run on the schematic.
- The area is not optimised. The matched arrays' channels take more height than their devices, and
  the narrow rows of the ring, the starvers and the other devices leave the lower right corner empty.
- Wire resistance is not extracted, by the project's rule for the DCO.
