# Uskel

Uskel is a library of MOS current-mode logic (MCML) cells for IHP SG13G2. Every signal is a differential pair with a 350 mV swing below VDD, every cell draws a constant tail current from one bias rail, and the cells abut on a row template of their own. It serves designers of DAC decoders and serial links who need differential gates that the kit's sg13g2_stdcell does not offer. The circuits follow the passive-load topologies of "Current Mode Logic Circuits for 10-bit 5GHz High Speed Digital to Analog Converter", sections II and III, re-sized for the kit's 1.2 V sg13_lv devices.

## 1. Cells

The cells below are drawn and extracted, and pass signoff's drawn checks (DRC, LVS, extraction, abutment and LEF) and its logic check at tt and ss. They are not signed off. `signoff/pending` holds the rows that still fail, so `signoff run signoff/uskel.toml` cannot end in SIGNOFF PASS. The sizes are those that `make views` writes into the datasheet.

| Cell | Function | Tail current | Size (um) |
|---|---|---|---|
| uskel_bias | VBN for a row from a 50 uA reference into IREF | 50 uA reference | 11.04 x 11.34 |
| uskel_buf_2 | Y = A, Y_N = !A (an inverter by crossing Y and Y_N) | 200 uA | 16.80 x 11.34 |
| uskel_and2_2 | Y = A & B (a NAND2 from Y_N), B on the lower pair, level-matching device M3 | 200 uA | 37.44 x 11.34 |
| uskel_or2_2 | Y = A \| B (a NOR2 from Y_N), the AND2 with every pair complemented | 200 uA | 37.44 x 11.34 |
| uskel_dlat_2 | Q follows D while CLK is high and holds while it is low, CLK on the lower pair | 200 uA | 39.84 x 11.34 |
| uskel_fill_1, _2, _4 | rails, bias rail and substrate ties only | none | 0.48, 0.96, 1.92 x 11.34 |

In the two-level cells the A or D pair is the upper pair, whose pins are about 21 fF, and the B or CLK pair the lower, about 32 fF to 33 fF (extracted, tt). A net of high fan-out should drive upper-pair pins. The MUX2, XOR2, flip-flop and drive-4 buffer, the demonstrator decoder and the timing views are not built yet. `signoff/pending` lists each of them with its reason.

## 2. Signal levels and pins

A logic 1 on pin A means A is at VDD and A_N at VDD - 0.35 V. The table below gives the conditions that the views are made for.

| Quantity | Value |
|---|---|
| VDD | 1.20 V nominal, 1.08 V to 1.32 V |
| Temperature | -40 C to 120 C |
| Swing | 350 mV (315 mV to 385 mV at the tt and ss points that signoff checks, above 385 mV at ss from 1.20 V up, see `signoff/pending`), load rppd 1.75 kohm at 200 uA |
| Reference current into uskel_bias | 50 uA, mirrored to 200 uA in each drive-2 tail |
| Corners checked by signoff | tt (1.20 V, 27 C, res_typ, cap_typ) and ss (1.08 V, 120 C, res_wcs, cap_wcs) |
| Corners of the specification not checked yet | ff, sf and fs with res_typ and cap_typ, at every VDD and temperature above |

Every row cell sits on `uskel_site`, 0.48 um by 11.34 um. VSS and VDD are 1.44 um Metal1 rails on the bottom and top edges, VBN is a 0.48 um Metal2 rail centred 1.44 um above the bottom edge, and each signal pin is one 0.20 um by 0.72 um Metal2 stripe on a 0.48 um track, inside the band from y = 2.40 um to 9.60 um. Inputs enter on the left and outputs leave on the right, each true pin on the track left of its complement. One uskel_bias drives VBN for a block. Each tail mirrors the reference against the VSS of its uskel_bias, so a VSS difference between a cell and its uskel_bias comes off the cell's tail current. A block must keep that difference to a few millivolts, or give each region its own uskel_bias.

The swing follows the rppd corner, because nothing in the bias tracks R_L. With res_bcs a 1 um by 6.54 um load is 1582.2 ohm against 1750.2 ohm with res_typ at 27 C (`python3 bench/rppd.py resistance --res bcs --width 1e-6 --length 6.54e-6`), so the swing falls below 315 mV wherever the tail carries less than 199 uA.

## 3. Views

The committed views are `cdl/` (netlists written from the circuit descriptions), `lef/` (abstracts and the site), `lib/` (Liberty at tt and ss, with pins, functions and input capacitances but no timing tables yet) and `verilog/` (behavioural models). `make views` refreshes them from `build/`. Layouts, GDS and extracted netlists are built, never committed.

## 4. Building and checking

The project needs Magic 8.3, ngspice, KLayout with its Python module, Netgen, OpenSTA, OpenROAD, Yosys, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT` and the sign-off command `signoff`. The two commands are:

| Command | What it does |
|---|---|
| `make` | sizes the cells in ngspice into `build/size`, draws every cell in Magic into `build/`, extracts them with wire resistance and capacitance, measures input capacitances and writes the Liberty, Verilog and datasheet tables |
| `make check` | runs the project's own tests and its contact, rppd body, pin capacitance and pin access checks, then `signoff run signoff/uskel.toml` whole, and fails when any of them fails |

Five study targets feed the documents and are not run by CI: `make study` sweeps the buffer's pair width, `make stripes` extracts the two input pin stripes alone, `make review` runs the review decks of `doc/study/review` on today's sizes and writes `doc/review_figures.rst`, `make busres` prints the wire resistance of the tail and N2 buses from the extracted netlists, and `make costs` sets the extracted cells against their schematics and writes `build/datasheet/costs.rst`, which `make views` copies to `doc/costs.rst`.

`make pin_access` places every cell in each orientation on uskel_site rows in OpenROAD, runs the detailed router's pin access on the demonstrator's track plan and writes `build/pin_access/report.txt`, of which `doc/pin_access.txt` is a copy. `make check` runs it after the pin capacitance check.

`signoff` is the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. While items stay on `signoff/pending` the verdict is SIGNOFF OPEN. `.ci/run` installs what is missing and runs `make check` with an empty HOME.
