# Cells

The library holds the inverter, the two level shifters, the receiver, the tap and four fill cells. Every cell has the supply ports VDD, VDDL and VSS and is drawn on the row template (Row template). Cells that do not use VDDL carry its rail as a feed-through.

| cell | sites | size (um) | area (um2) | contents |
|---|---|---|---|---|
| ahv_inv_1 | 4 | 1.92 x 6.72 | 12.90 | one hv NMOS, one hv PMOS |
| ahv_lsup_1 | 26 | 12.48 x 6.72 | 83.87 | eight hv devices, a VDDL island and a VDD NWell section with its own tie |
| ahv_lsdn_1 | 18 | 8.64 x 6.72 | 58.06 | four hv devices, both PMOS in one VDDL island |
| ahv_rx_1 | 78 | 37.44 x 6.72 | 251.60 | fifteen hv devices, two islands on their own sources and a VDD NWell section with its own tie |
| ahv_tap_1 | 4 | 1.92 x 6.72 | 12.90 | N+ well tie, P+ substrate tie |
| ahv_fill_1 | 1 | 0.48 x 6.72 | 3.23 | rails and layers only |
| ahv_fill_2 | 2 | 0.96 x 6.72 | 6.45 | rails and layers only |
| ahv_fill_4 | 4 | 1.92 x 6.72 | 12.90 | rails and layers only |
| ahv_fill_8 | 8 | 3.84 x 6.72 | 25.80 | rails and layers only |

## ahv_inv_1

The inverter gives Y = !A between VDD and VSS.

| pin | direction | function |
|---|---|---|
| A | input | |
| Y | output | !A |
| VDD, VSS | supply | |
| VDDL | supply | feed-through, not connected to a device |

| device | model | W (um) | L (um) | fingers | drain | gate | source | body |
|---|---|---|---|---|---|---|---|---|
| MN | sg13_hv_nmos | 1.0 | 0.45 | 1 | Y | A | VSS | VSS |
| MP | sg13_hv_pmos | 2.2 | 0.40 | 1 | Y | A | VDD | VDD |

Both lengths are the kit's minimum for the 3.3 V devices (Gat.a3 for the NFET, Gat.a4 for the PFET, SG13G2 Layout Rules, section 5.8).

The width is set along the row by the NMOS. A contacted hv device with a 0.45 gate needs 1.13 um of Activ (on each side of the gate, 0.11 from gate to contact, a 0.16 contact and 0.07 of Activ beyond it). With the 0.31 side margin on both sides that is 1.75 um, which rounds up to 4 sites (1.92 um). Vertically, the NMOS fits the NMOS zone (up to 1.82) and the PMOS fits the PMOS zone (up to about 2.58) as one finger each.

The kit's 1.2 V `sg13g2_inv_1` is 1.44 x 3.78 = 5.44 um2 (its LEF in the kit's `sg13g2_stdcell` library). Our inverter takes 2.37 times that area. The row is taller because of the thick-oxide rules (the 0.62 P/N gap, 0.40 from pSD to every gate, a third rail for VDDL). The devices are also larger, with gates of 0.45 and 0.40 against the kit cell's 0.13 and widths of 1.0 and 2.2 against 0.74 and 1.12.

### Sizing

The NMOS is 1.0 um wide at minimum length, and the PMOS is sized against it. Per um of width at VGS = VDS = VDD, the NMOS carries 2.12 times the current of the PMOS at typ, 2.33 times at slow and 1.89 times at fast. A P:N width ratio of 2.2 therefore puts rise and fall delay close together and the switching threshold near VDD/2 at all three library corners.

Pre-layout run of `bench/kit/inv_sizing.sp` (through `bench/kit/inv_sizing.sh`), tt/ss/ff at the library corners, P:N = 2.2:

| corner | process, VDD, temp | In/Ip per um | VM (V) | VM/VDD | tpHL (ps) | tpLH (ps) | tpLH/tpHL | fall 20-80 % (ps) | rise 20-80 % (ps) |
|---|---|---|---|---|---|---|---|---|---|
| typ | tt, 3.3 V, 25 C | 2.12 | 1.567 | 0.475 | 64.6 | 67.2 | 1.04 | 51.3 | 57.5 |
| slow | ss, 3.0 V, 125 C | 2.33 | 1.470 | 0.490 | 87.7 | 93.1 | 1.06 | 73.2 | 88.5 |
| fast | ff, 3.6 V, -40 C | 1.89 | 1.694 | 0.470 | 52.2 | 52.9 | 1.01 | 41.9 | 42.1 |

The bench drives the inverter with a 0 to VDD ramp of 100 ps into 10 fF. Delays are taken at 50 % of VDD and the threshold VM where Vout = Vin on a DC sweep. The saturation currents come from 1 um wide devices at the inverter's lengths. Source and drain areas are the models' pre-layout estimates, and there is no wiring capacitance.

The same run at three ratios (NMOS fixed at 1.0 um):

| P:N | tpLH/tpHL typ | slow | fast | VM/VDD typ | slow | fast |
|---|---|---|---|---|---|---|
| 1.8 | 1.19 | 1.24 | 1.15 | 0.458 | 0.474 | 0.451 |
| 2.2 | 1.04 | 1.06 | 1.01 | 0.475 | 0.490 | 0.470 |
| 2.6 | 0.93 | 0.94 | 0.91 | 0.489 | 0.503 | 0.486 |

At 2.2 the two delays stay within 6 % of each other at every corner, and VM lies between 0.47 and 0.49 of VDD. A ratio of 2.6 would bring VM a little closer to VDD/2, but it makes the rise 6 to 9 % faster than the fall, and a 2.6 um PMOS no longer fits the PMOS zone as one finger. At 1.8 the rise is 15 to 24 % slower than the fall.

These are pre-layout figures for choosing the sizes. The library's delays come from the extracted netlist (Characterisation), and `cells/ahv_inv_1/ahv_inv_1.v` carries the typical Liberty's delays in its specify block.

To repeat the run, set `PDK_ROOT` and call `bench/kit/inv_sizing.sh`. Each corner and ratio runs ngspice in batch mode, single-threaded, in its own folder `build/sizing/CORNER_pnRATIO`, and the table is written to `build/sizing/summary.txt`.

## ahv_lsup_1

The up level shifter gives Y = A, with A on the VDDL swing and Y on VDD. An input inverter on VDDL, with its PMOS in a VDDL island, makes INB from A. A and INB drive two hv NMOS pull-downs under cross-coupled hv PMOS loads on VDD, and an inverter on VDD turns OUTB into Y.

| pin | direction | swing | function |
|---|---|---|---|
| A | input | VDDL | level-shifter data pin |
| Y | output | VDD | A |
| VDD, VDDL, VSS | supply | | |

| device | model | W (um) | L (um) | fingers | drain | gate | source | body |
|---|---|---|---|---|---|---|---|---|
| MPI | sg13_hv_pmos | 3.6 | 0.40 | 2 | INB | A | VDDL | VDDL (island) |
| MNI | sg13_hv_nmos | 1.2 | 0.45 | 1 | INB | A | VSS | VSS |
| MN1 | sg13_hv_nmos | 2.4 | 0.45 | 2 | OUTB | A | VSS | VSS |
| MN2 | sg13_hv_nmos | 2.4 | 0.45 | 2 | OUT | INB | VSS | VSS |
| MP1 | sg13_hv_pmos | 0.3 | 0.60 | 1 | OUTB | OUT | VDD | VDD |
| MP2 | sg13_hv_pmos | 0.3 | 0.60 | 1 | OUT | OUTB | VDD | VDD |
| MN3 | sg13_hv_nmos | 1.2 | 0.45 | 1 | Y | OUTB | VSS | VSS |
| MP3 | sg13_hv_pmos | 2.2 | 0.40 | 1 | Y | OUTB | VDD | VDD |

The Liberty marks the cell with `is_level_shifter`, `level_shifter_type : LH` and the input and output voltage ranges of the library corners, and A with `level_shifter_data_pin`. A is related to VDDL and Y to VDD, so the characteriser drives A to VDDL and times it at VDDL/2.

### Layout

The cell is 26 sites wide. MN1 sits in the substrate gap at the left edge, where no PMOS may stand. The island with MPI and its N+ tie follows, at least 2.42 from the edge. MNI, MN2 and MN3 share one diffusion on VSS. MP3, MP2 and MP1 stand in one full-height VDD NWell section that starts 2.49 right of the island (NW.b1 asks 1.8) and runs out to the right edge, with its own N+ tie under the VDD rail. The VDDL jumper lands on the widening of the VDDL rail inside the cell (Row template, section "Second-supply islands"). The width is set by the ten gate columns, of which the two loads stand in columns of their own, because no NMOS shares a gate with them.

### Sizing

The pull-downs must win against the loads where the pull-downs are weakest and the loads strongest, at VDD = 3.6 V and VDDL = 1.08 V (the specification, section "Up shifter at VDD = 3.6 V, VDDL = 1.08 V"). We sized the cell on its schematic over those 15 points with `bench/ls/ls_sizing.py lsup` (deck `bench/ls/lsup_sizing.sp`, 10 fF, 100 ps input edges), with the loads at 0.3 um wide and the island PMOS at 3.6 um. The worst of the 15 points for each sizing:

| pull-downs W (um) | loads L (um) | A rise to Y rise (ns) | at | A fall to Y fall (ns) | at |
|---|---|---|---|---|---|
| 1.8 | 0.45 | 1.368 | sf, 25 C | 2.103 | sf, 25 C |
| 1.8 | 0.60 | 1.149 | ss, 125 C | 1.492 | ss, 25 C |
| 1.8 | 0.80 | 1.045 | ss, 125 C | 1.484 | ss, 125 C |
| 2.4 | 0.45 | 0.836 | ss, 125 C | 1.222 | ss, 125 C |
| 2.4 | 0.60 | 0.769 | ss, 125 C | 1.244 | ss, 125 C |
| 2.4 | 0.80 | 0.700 | ss, 125 C | 1.366 | ss, 125 C |
| 3.6 | 0.45 | 0.516 | ss, 125 C | 1.099 | ss, 125 C |
| 3.6 | 0.60 | 0.477 | ss, 125 C | 1.203 | ss, 125 C |
| 3.6 | 0.80 | 0.451 | ss, 125 C | 1.374 | ss, 125 C |

Y settled within 0.01 % of each rail at every point of every sizing. The falling delay is the longer one, because INB must rise through the island PMOS, driven by only VDDL, before MN2 pulls OUT down against MP2. Longer loads fight the pull-downs less but slow the rising node, so the falling delay has its minimum near L = 0.45 to 0.6. We chose 2.4 um pull-downs with 0.6 um loads. With 1.8 um pull-downs and 0.45 um loads the falling delay breaks the 2 ns row at sf, 25 C (2.10 ns), and the other 1.8 um sizings keep less than 30 % of margin. Pull-downs of 3.6 um gain 10 % of falling delay, but they add 17 % to the gate width that a VDDL driver must charge on A (17 fF with 2.4 um) and half again to the load of INB on the island PMOS.

### Binding rows after extraction

`signoff run signoff/ls.toml` holds the extracted cell to its rows at the same 15 points. The run of this change gave:

| point | A rise to Y rise (ns) | A fall to Y fall (ns) | Y high / VDD | Y low / VDD |
|---|---|---|---|---|
| tt, -40 C | 0.485 | 0.886 | 1.000 | 1.2e-11 |
| tt, 25 C | 0.567 | 0.995 | 1.000 | 1.4e-10 |
| tt, 125 C | 0.634 | 1.137 | 1.000 | 5.6e-08 |
| ss, -40 C | 0.712 | 1.236 | 1.000 | 1.1e-12 |
| ss, 25 C | 0.825 | 1.350 | 1.000 | 1.6e-11 |
| ss, 125 C | 0.879 | 1.450 | 1.000 | 2.3e-08 |
| ff, -40 C | 0.350 | 0.680 | 1.000 | 2.9e-10 |
| ff, 25 C | 0.410 | 0.779 | 1.000 | 1.2e-09 |
| ff, 125 C | 0.474 | 0.929 | 1.000 | 1.6e-07 |
| sf, -40 C | 0.649 | 0.994 | 1.000 | 6.4e-11 |
| sf, 25 C | 0.745 | 1.125 | 1.000 | 4.4e-10 |
| sf, 125 C | 0.792 | 1.242 | 1.000 | 1.0e-07 |
| fs, -40 C | 0.387 | 0.875 | 1.000 | 1.7e-12 |
| fs, 25 C | 0.456 | 0.965 | 1.000 | 3.7e-11 |
| fs, 125 C | 0.528 | 1.102 | 1.000 | 3.2e-08 |

The worst delays, 0.88 ns rising and 1.45 ns falling at ss and 125 C, lie 14 % and 17 % above the schematic's.

### Against the kit's sg13g2_LevelUp

The kit's up shifter (`sg13g2_LevelUp` in `sg13g2_io`) uses thin-oxide devices for its input inverter on the 1.2 V side, where ours uses hv devices only. Both cells were extracted by `signoff extract` and simulated at tt, 25 C, VDD = 3.3 V, VDDL = 1.2 V, with 10 fF on Y and 100 ps input edges (10 to 90 %), by `bench/kit/ls_compare.sh lsup`:

| figure | ahv_lsup_1 | sg13g2_LevelUp |
|---|---|---|
| A rise to Y rise (ps) | 325 | 548 |
| A fall to Y fall (ps) | 806 | 625 |
| energy per cycle from VDD (fJ) | 508.5 | 755.1 |
| energy per cycle from VDDL (fJ) | 13.7 | 20.5 |
| leakage with A low (pW) | 2.09 | 192.4 |
| leakage with A high (pW) | 1.80 | 186.6 |
| area (um2) | 83.87 (outline) | 66.0 (devices), 95.2 (outline) |

Our cell takes 1.27 times the kit cell's device extent and 0.88 times its outline. Its rising delay is shorter and its falling delay 29 % longer, because our input inverter is an hv device on 1.2 V where the kit's is a thin-oxide one. It leaks about a hundredth as much, for the same reason.

We checked the figures against a second simulation. The typical Liberty, which the characteriser made with decks of its own, gives 325.2 ps and 806.4 ps at the same point (a 20 to 80 % slew of 75 ps and 10 fF). Its two internal energies plus the load's C x VDD^2 give 522.4 fJ per cycle, against 522.2 fJ drawn from both supplies in the simulation.

## ahv_lsdn_1

The down level shifter gives Y = A, with A on the VDD swing and Y on VDDL. An hv inverter on VDDL turns A into INB, and a second inverter on VDDL turns INB into Y. Both PMOS sit in one VDDL island and share their VDDL diffusion. A drives only hv gates, whose oxide takes the full VDD swing.

| pin | direction | swing | function |
|---|---|---|---|
| A | input | VDD | level-shifter data pin |
| Y | output | VDDL | A |
| VDD, VDDL, VSS | supply | | |

| device | model | W (um) | L (um) | fingers | drain | gate | source | body |
|---|---|---|---|---|---|---|---|---|
| MN1 | sg13_hv_nmos | 1.0 | 0.45 | 1 | INB | A | VSS | VSS |
| MP1 | sg13_hv_pmos | 1.8 | 0.40 | 1 | INB | A | VDDL | VDDL (island) |
| MP2 | sg13_hv_pmos | 3.6 | 0.40 | 2 | Y | INB | VDDL | VDDL (island) |
| MN2 | sg13_hv_nmos | 1.8 | 0.45 | 1 | Y | INB | VSS | VSS |

Y swings to VDDL only. Its Liberty pin is related to VDDL, the characteriser times it at VDDL/2, sign-off states its swing in `levels` as 0.1 and 0.9 of `vddl` (DR-1), and in a block it drives only inputs on the VDDL swing (the up shifter's A in the test block). The Liberty marks the cell `level_shifter_type : HL`.

The cell is 18 sites wide: MN1 in the substrate gap at the left edge, the island with MP1 and MP2 and its tie, and MN2 at the right. Every device sits in the lower band, so the cell has no VDD PMOS and no NWell section.

### Sizing and drive

The hv devices on VDDL are slowest at VDDL = 1.08 V and -40 C, which no library corner pairs, so the cell was sized on its schematic at VDDL = 1.08 V with VDD at 3.0 V and 3.6 V, at every process corner and temperature (`bench/ls/ls_sizing.py lsdn`, deck `bench/ls/lsdn_sizing.sp`, 10 fF, 100 ps input edges). With MN1 at 1.0 um and MP1 at 1.8 um, the worst of the 30 points:

| MN2 W (um) | MP2 W (um) | A rise to Y rise (ns) | at | A fall to Y fall (ns) | at |
|---|---|---|---|---|---|
| 1.0 | 1.8 | 0.688 | ss, -40 C, 3.0 V | 0.957 | ss, 25 C, 3.6 V |
| 1.0 | 3.6 | 0.423 | ss, -40 C, 3.0 V | 1.190 | ss, -40 C, 3.6 V |
| 1.8 | 1.8 | 0.762 | ss, -40 C, 3.0 V | 0.937 | ss, -40 C, 3.6 V |
| 1.8 | 3.6 | 0.463 | ss, -40 C, 3.0 V | 1.158 | ss, -40 C, 3.6 V |

The falling delay is the longer one, because INB rises through MP1, driven by only VDDL, and MP2's gate is part of its load. Every sizing passes the 2 ns row into 10 fF, so the choice was made for the output's drive. With VDDL as the only supply of both output devices, Y is the weakest output of the library: at the slow corner its slew reaches the 2 ns ceiling at 88.7 fF with the chosen 1.8 um and 3.6 um, the largest of the four sizings. The characteriser therefore gives Y a `max_capacitance` of 0.0869 pF (Characterisation, section "Load limits"), which is five inputs of the up shifter.

### Binding rows after extraction

`signoff run signoff/ls.toml` holds the extracted cell at VDDL = 1.08 V, both VDD values and all 15 process and temperature points. The run of this change gave, as the worst of each row: 0.483 ns for A rising to Y rising (ss, -40 C, 3.0 V), 1.176 ns for A falling to Y falling (ss, -40 C, 3.6 V), Y within 0.1 % of VDDL after A rises and within 1.5e-6 of VDDL from VSS after A falls, against limits of 2 ns and 10 %.

### Against the kit's sg13g2_LevelDown

The comparison with the kit's down shifter stays open. Its netlist could not be simulated:

- `signoff extract` refuses the kit cell, because its vss and iovss both tap the substrate.
- Its schematic (`sg13g2_io.spi`) holds the secondary ESD protection, whose resistor's substrate node floats. With that node tied to ground, ngspice still stops with "Timestep too small" 0.18 ns into the input edge, with steps of 0.5, 1 and 2 ps and with gear integration.

Our side, from `bench/kit/ls_compare.sh lsdn` on the extracted cell at tt, 25 C, VDD = 3.3 V, VDDL = 1.2 V, 10 fF and 100 ps input edges:

| figure | ahv_lsdn_1 |
|---|---|
| A rise to Y rise (ps) | 253.8 |
| A fall to Y fall (ps) | 603.6 |
| energy per cycle from VDDL (fJ) | 41.1 |
| energy per cycle from VDD (fJ) | 0.00001 |
| leakage with A low (pW) | 0.29 |
| leakage with A high (pW) | 0.12 |
| area (um2) | 58.06 |

The kit cell takes 181.6 um2 of devices and 221.4 um2 of outline, most of it in its ESD protection. The typical Liberty gives 253.2 ps and 603.5 ps at the same point, and its internal energies plus the load's C x VDDL^2 give 41.1 fJ per cycle, as the simulation does.

## ahv_rx_1

The receiver gives Y = PAD, with hysteresis, for a pad that swings between VSS and VDDL (1.08 to 3.6 V). Its circuit, sizing and study rows are described in the receiver study (ahv_rx_1 receiver study) and its devices are listed in the specification (section "Front end"). The front end clamps its own supplies to s1 and s2 through n2 and n4, whose gates are on VDD, and the PAD through npass, whose gate is on VDD too. p1 and p3 sit in islands of their own, on s1 and s2. A differential restore stage on VDD and an output inverter give Y on the full VDD swing.

| pin | direction | swing | function |
|---|---|---|---|
| PAD | input | VDDL | level-shifter data pin |
| Y | output | VDD | PAD |
| VDD, VDDL, VSS | supply | | |

The Liberty marks the cell `is_level_shifter` with `level_shifter_type : LH` and the library's input and output voltage ranges, and PAD with `level_shifter_data_pin`. PAD is related to VDDL and Y to VDD, so the characteriser drives PAD from 0 to VDDL and times it at VDDL/2. The Liberty covers PAD at the library corners' VDDL (1.08 to 1.32 V), and its input voltage range says so. The wider swings, the thresholds v01 and v10 and the hysteresis are study rows (`signoff/rx.toml`).

### Layout

The cell is 78 sites wide, with every gate at the rated length (0.60 um NMOS, 0.50 um PMOS). From the left: npass, n2 and n1b (7 fingers) in the substrate gap at the left edge, the island on s1 with p1's two fingers and its N+ tie on s1, n1 (5 fingers), nhyst (2), n4, the island on s2 with p3 and its tie on s2, n3, nr1 (2), nr2 (2) and the output inverter, and the two PMOS loads of the restore stage in columns of their own. ny, py, pr2 and pr1 stand in one full-height VDD NWell section with its own N+ tie, 6.43 um right of the island on s2 (NW.b1 asks 1.8). The islands lie 9.78 um apart.

The order keeps out1 short, because out1's rise through p1 is a slow edge of the receiver. With n1b between n1 and nhyst, as first drawn at the layout rules' lengths, out1 ran across n1b and carried 8.9 fF of wiring in the extracted netlist, against 6.4 fF with n1b left of the island, and the delay from PAD falling at ss_3p6 and the 1.2 V swing was 0.15 to 0.2 ns longer (`signoff sim signoff/rx.toml tran --corner ss_3p6 --at temp=25,125 --at vddl=1.08,1.2` on both layouts, at that time). As drawn now, with n1 in five fingers, out1 carries 7.2 fF and in1 9.2 fF (the capacitors of `build/extracted/ahv_rx_1.spice` on each net, this branch's head). x crosses the island on s1 on Metal1.

Every device has the schematic's fingers as drawn. No two devices share a diffusion, because the symbolic file names no pair to share, so x is joined on Metal1 although the fingers of n1 and n1b are both 1.82 um wide. nhyst's drain on s2 is a diffusion of its own between its two fingers, and the symbolic file marks nhyst `own_drains`, so that the generator refuses any placement that shares it (DR-6). The VDDL drains of n2 and n4 reach the VDDL rail, and the VDD gates of npass, n2 and n4 the VDD rail, through the router, which needed no rip-up for this cell (`ahvgen` prints the count of every cell).

The block must hold the receiver between two tap columns. The longest tap pitch that keeps every Activ within 20 um of a tie (LU.a and LU.b) is 83 sites (39.84 um) for the ties of `ahv_tap_1`, which leaves 79 sites for a cell beside the 4-site tap. The receiver's sizing sweep refuses any variant wider than that (ahv_rx_1 receiver study, section "Chosen sizes").

### Area

| cell | area (um2) | run |
|---|---|---|
| ahv_rx_1 | 251.60 (outline) | `signoff run signoff/ahv.toml --only drc,abutment,lvs,pex,lef,original,logic,liberty,arcs,spec,rebuilt`, figure `ahv_rx_1.area_um2`, this branch's head |
| sg13g2_LevelUp | 66.0 (devices), 95.2 (outline) | `bench/kit/ls_compare.sh lsup` (section "Against the kit's sg13g2_LevelUp") |

The receiver takes 2.6 times the outline of the kit's up shifter, which has no hysteresis, no clamps for a pad above VDD and a thin-oxide input stage. The paper gives no area for its receiver ("Wide Voltage Input Receiver with Hysteresis Characteristic to Reduce Input Signal Noise Effect", section IV says only that one circuit in place of a Schmitt trigger and a buffer saves area).

The plan gives no width for the receiver. Its review counts about 37 um of logic for the release-1 block, which after the inverter and both shifters (23.04 um at the layout rules' lengths) leaves about 14 um (29 sites). The drawn cell is 2.7 times that. Its 26 lower-band fingers are the cause, with the gaps that each island needs from its neighbours (0.62 um from an NMOS diffusion on its left, 1.06 um on its right). At the layout rules' lengths the same cell, with one finger of n1 fewer, was 68 sites (219.34 um2). The longer gates add 0.15 um to every column with an NMOS finger and 0.10 um to every PMOS-only column, and the added finger of n1 about 1 um.

## ahv_tap_1

The tap is 4 sites wide, for the via stacks of the block's power grid (Test block, section "Taps"), and has no signal pins. It ties the VDD NWell to VDD with an N+ tie under the VDD rail, and the substrate to VSS with a raised P+ tie joined to the VSS rail by a Metal1 tab. The tie positions and the tap spacing are given in the row template note (Row template, section "Taps and fill"). The schematic has no devices, because the ties are connections for LVS.

## Fill cells

`ahv_fill_1`, `_2`, `_4` and `_8` contain the three rails, the VDD NWell band from y = 2.52 up, ThickGateOx, DigiBnd and prBoundary. They fill every gap in a row so that the rails, the NWell and the ThickGateOx stay continuous. Note that `ahv_fill_1` is narrower (0.48) than the minimum NWell width of NW.a (0.62), so its band is legal only where it merges with the bands of its neighbours.

The tap and fill cells have no logic. Their Liberty entries give area and supply pins only, marked `dont_use` and `dont_touch`, and their Verilog modules are empty.
