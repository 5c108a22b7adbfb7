# Cells

The library holds the inverter in drives 1, 2 and 4, the buffer in drives 1, 2 and 4, the two tie cells, the isolation AND, the two level shifters, the receiver, the tap and four fill cells. Every cell has the supply ports VDD, VDDL and VSS and is drawn on the row template (Row template). Cells that do not use VDDL carry its rail as a feed-through.

| cell | sites | size (um) | area (um2) | contents |
|---|---|---|---|---|
| ahv_inv_1 | 4 | 1.92 x 6.72 | 12.90 | one hv NMOS, one hv PMOS |
| ahv_inv_2 | 6 | 2.88 x 6.72 | 19.35 | one hv NMOS and one hv PMOS, two fingers each |
| ahv_inv_4 | 11 | 5.28 x 6.72 | 35.48 | one hv NMOS and one hv PMOS, four fingers each |
| ahv_buf_1 | 6 | 2.88 x 6.72 | 19.35 | two inverters, four hv devices |
| ahv_buf_2 | 9 | 4.32 x 6.72 | 29.03 | two inverters, the second with two fingers |
| ahv_buf_4 | 15 | 7.20 x 6.72 | 48.38 | two inverters, with two and four fingers |
| ahv_tiehi_1 | 6 | 2.88 x 6.72 | 19.35 | one hv PMOS and one hv NMOS, each holding the other's gate |
| ahv_tielo_1 | 4 | 1.92 x 6.72 | 12.90 | one hv NMOS and one hv PMOS, each holding the other's gate |
| ahv_isoand_1 | 10 | 4.80 x 6.72 | 32.26 | a NAND and an inverter, six hv devices |
| ahv_lsup_1 | 37 | 17.76 x 6.72 | 119.35 | eight hv devices, a VDDL island and a VDD NWell section with its own tie |
| ahv_lsdn_1 | 24 | 11.52 x 6.72 | 77.41 | four hv devices, both PMOS in one VDDL island |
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
| MN | sg13_hv_nmos | 1.0 | 0.60 | 1 | Y | A | VSS | VSS |
| MP | sg13_hv_pmos | 2.4 | 0.50 | 1 | Y | A | VDD | VDD |

Both lengths are the rated lengths of the thick-oxide devices (specification, section "Device voltages"), 0.15 and 0.10 um longer than the layout rules' minimum (Gat.a3, Gat.a4).

The width is set along the row by the NMOS. A contacted hv device with a 0.60 gate needs 1.28 um of Activ (on each side of the gate, 0.11 from gate to contact, a 0.16 contact and 0.07 of Activ beyond it). With the 0.31 side margin on both sides that is 1.90 um, which still rounds up to 4 sites (1.92 um). Vertically, the NMOS fits the NMOS zone (up to 1.82) and the PMOS fits the PMOS zone (up to about 2.58) as one finger each.

The kit's 1.2 V `sg13g2_inv_1` is 1.44 x 3.78 = 5.44 um2 (its LEF in the kit's `sg13g2_stdcell` library). Our inverter takes 2.37 times that area. The row is taller because of the thick-oxide rules (the 0.62 P/N gap, 0.40 from pSD to every gate, a third rail for VDDL). The devices are also larger, with gates of 0.60 and 0.50 against the kit cell's 0.13 and widths of 1.0 and 2.4 against 0.74 and 1.12.

### Sizing

The NMOS is 1.0 um wide at its rated length, and the PMOS is sized against it. Per um of width at VGS = VDS = VDD, the NMOS carries 2.22 times the current of the PMOS at typ, 2.27 times at slow and 2.12 times at fast (2.12, 2.33 and 1.89 at the old lengths of 0.45 and 0.40 um). A P:N width ratio of 2.4 therefore puts rise and fall delay close together and the switching threshold near VDD/2 at all three library corners.

Pre-layout run of `bench/kit/inv_sizing.sp` (through `RATIOS="1.6 1.8 2.0 2.2 2.4 2.6" bench/kit/inv_sizing.sh`), tt/ss/ff at the library corners, P:N = 2.4:

| corner | process, VDD, temp | In/Ip per um | VM (V) | VM/VDD | tpHL (ps) | tpLH (ps) | tpLH/tpHL | fall 20-80 % (ps) | rise 20-80 % (ps) |
|---|---|---|---|---|---|---|---|---|---|
| typ | tt, 3.3 V, 25 C | 2.22 | 1.591 | 0.482 | 81.0 | 80.4 | 0.99 | 63.1 | 67.7 |
| slow | ss, 3.0 V, 125 C | 2.27 | 1.496 | 0.499 | 118.6 | 114.1 | 0.96 | 100.1 | 106.2 |
| fast | ff, 3.6 V, -40 C | 2.12 | 1.698 | 0.472 | 61.0 | 61.6 | 1.01 | 46.1 | 48.6 |

The bench drives the inverter with a 0 to VDD ramp of 100 ps into 10 fF. Delays are taken at 50 % of VDD and the threshold VM where Vout = Vin on a DC sweep. The saturation currents come from 1 um wide devices at the inverter's lengths. Source and drain areas are the models' pre-layout estimates, and there is no wiring capacitance.

The same run at other ratios (NMOS fixed at 1.0 um):

| P:N | tpLH/tpHL typ | slow | fast | VM/VDD typ | slow | fast |
|---|---|---|---|---|---|---|
| 1.8 | 1.22 | 1.21 | 1.22 | 0.459 | 0.476 | 0.446 |
| 2.2 | 1.05 | 1.03 | 1.07 | 0.475 | 0.492 | 0.464 |
| 2.4 | 0.99 | 0.96 | 1.01 | 0.482 | 0.499 | 0.472 |
| 2.6 | 0.94 | 0.90 | 0.96 | 0.489 | 0.505 | 0.479 |

At 2.4 the two delays stay within 4 % of each other at every corner, and VM lies between 0.47 and 0.50 of VDD. The 2.2 of the old lengths now leaves the rise 3 to 7 % slower than the fall. A ratio of 2.6 makes the rise 4 to 10 % faster than the fall and fits the PMOS zone as one finger only just (2.58 um). A wider NMOS to win back the speed of the old lengths would need a PMOS of about 3.2 um in two fingers and a wider cell.

These are pre-layout figures for choosing the sizes. The library's delays come from the extracted netlist (Characterisation), and `cells/ahv_inv_1/ahv_inv_1.v` carries the typical Liberty's delays in its specify block.

To repeat the run, set `PDK_ROOT` and call `bench/kit/inv_sizing.sh`. Each corner and ratio runs ngspice in batch mode, single-threaded, in its own folder `build/sizing/CORNER_pnRATIO`, and the table is written to `build/sizing/summary.txt`.

### Before and after the rated lengths, against the kit

At typ (tt, 25 C), 10 fF, a 100 ps input slew (20 to 80 %), from `bench/kit/inv_compare.sh`, which interpolates the committed typical Liberty (`bench/kit/liberty_delay.py`) and simulates the extracted cell and the kit's schematic at the same point. The run on branch audit at 808157d, pinned to 2 cores, gave every figure of the "after" and kit columns again. Energy is drawn from the cell's supply over one rise and one fall of A, with the load's C x VDD^2 included. Leakage is the total supply power with A held low and high.

| figure | ahv_inv_1 at 0.45/0.40 um | ahv_inv_1 at 0.60/0.50 um | sg13g2_inv_1 (1.2 V devices) |
|---|---|---|---|
| width (sites) and area (um2) | 4, 12.90 | 4, 12.90 | 1.44 um wide, 5.44 |
| A falling to Y rising, Liberty (ps) | 77.4 | 90.2 | 75.9 |
| A rising to Y falling, Liberty (ps) | 71.2 | 87.9 | 72.0 |
| the same, simulated (ps) | 78.7 / 72.4 | 91.3 / 89.0 | 79.8 / 74.5 |
| energy per cycle (fJ) | 150.0 | 150.3 | 17.6 |
| leakage, A low / A high (pW) | 0.39 / 0.95 | 0.08 / 0.74 | 40.7 / 54.1 |

The "before" column was run on the cell of commit d5d4b18, the "after" column on this change. At the rated lengths the inverter is 17 % slower rising and 23 % slower falling, because the NMOS carries 75 % of its former current. The energy is almost all the load's 108.9 fJ (10 fF at 3.3 V) and hardly moves. Against the kit's inverter, whose 1.2 V swing costs a ninth of the energy, ours is 19 % slower rising and 22 % slower falling into 10 fF.

## Inverter and buffer drives

`ahv_inv_2` and `ahv_inv_4` are `ahv_inv_1` with two and four fingers. `ahv_buf_1`, `_2` and `_4` are an input inverter on A, driving YB, and an output inverter of the same drive as `ahv_inv_1`, `_2` and `_4`. All of them run between VDD and VSS, and VDDL is a feed-through.

| pin | direction | function |
|---|---|---|
| A | input | |
| Y | output | !A (inverters), A (buffers) |
| VDD, VSS | supply | |
| VDDL | supply | feed-through, not connected to a device |

| cell | device | model | W (um) | L (um) | fingers | drain | gate | source |
|---|---|---|---|---|---|---|---|---|
| ahv_inv_2 | MN | sg13_hv_nmos | 2.0 | 0.60 | 2 | Y | A | VSS |
| | MP | sg13_hv_pmos | 4.8 | 0.50 | 2 | Y | A | VDD |
| ahv_inv_4 | MN | sg13_hv_nmos | 4.0 | 0.60 | 4 | Y | A | VSS |
| | MP | sg13_hv_pmos | 9.6 | 0.50 | 4 | Y | A | VDD |
| ahv_buf_1 | MN1 | sg13_hv_nmos | 1.0 | 0.60 | 1 | YB | A | VSS |
| | MP1 | sg13_hv_pmos | 2.4 | 0.50 | 1 | YB | A | VDD |
| | MN2 | sg13_hv_nmos | 1.0 | 0.60 | 1 | Y | YB | VSS |
| | MP2 | sg13_hv_pmos | 2.4 | 0.50 | 1 | Y | YB | VDD |
| ahv_buf_2 | MN1, MP1 | as ahv_buf_1 | | | | | | |
| | MN2 | sg13_hv_nmos | 2.0 | 0.60 | 2 | Y | YB | VSS |
| | MP2 | sg13_hv_pmos | 4.8 | 0.50 | 2 | Y | YB | VDD |
| ahv_buf_4 | MN1 | sg13_hv_nmos | 2.0 | 0.60 | 2 | YB | A | VSS |
| | MP1 | sg13_hv_pmos | 4.8 | 0.50 | 2 | YB | A | VDD |
| | MN2 | sg13_hv_nmos | 4.0 | 0.60 | 4 | Y | YB | VSS |
| | MP2 | sg13_hv_pmos | 9.6 | 0.50 | 4 | Y | YB | VDD |

Every finger is 1.0 um of NMOS under 2.4 um of PMOS, as in `ahv_inv_1`, and each NMOS and PMOS finger pair shares one gate column. The buffers' first and second stages share their VSS and VDD diffusions.

### Sizing

We sized the drives by the method of `ahv_inv_1` (section "Sizing" above). `bench/kit/inv_sizing.sh` now takes a finger count, and with `FINGERS=2` or `4` it simulates the inverter with that many fingers of 1 um NMOS into 10 fF per finger, so the electrical effort is that of `ahv_inv_1` at 10 fF. The run `FINGERS=2 RATIOS="2.0 2.2 2.4 2.6" bench/kit/inv_sizing.sh`, and the same with `FINGERS=4` (commit 3f76ccb), gave at P:N = 2.4:

| fingers | corner | VM/VDD | tpHL (ps) | tpLH (ps) | tpLH/tpHL |
|---|---|---|---|---|---|
| 2 | typ | 0.482 | 78.4 | 78.0 | 0.99 |
| 2 | slow | 0.499 | 114.2 | 110.1 | 0.96 |
| 2 | fast | 0.472 | 59.3 | 60.1 | 1.01 |
| 4 | typ | 0.482 | 77.6 | 77.0 | 0.99 |
| 4 | slow | 0.499 | 113.1 | 108.8 | 0.96 |
| 4 | fast | 0.472 | 58.8 | 59.4 | 1.01 |

At 2.2 and 2.6 the delay ratios lie within 0.01 of those of one finger (1.05 and 0.94 at typ), so the fingered inverters keep the ratio of 2.4.

The buffer's first stage was sized with `bench/kit/buf_sizing.sh`, which drives the buffer from an `ahv_inv_1` (the ramp is 100 ps) into 10 fF per output finger, at P:N = 2.4 in both stages. The figure is the mean delay from the ramp through the driver and the buffer, so a larger first stage pays for its input load. The runs were `FINGERS=1 FIRSTS="0.5 0.75 1.0"`, `FINGERS=2 FIRSTS="0.5 0.75 1.0 1.5 2.0"` and `FINGERS=4 FIRSTS="1.0 1.5 2.0 3.0"` (commit 3f76ccb). Mean delay in ps, first-stage NMOS width in um:

| output fingers | corner | 0.5 | 0.75 | 1.0 | 1.5 | 2.0 | 3.0 |
|---|---|---|---|---|---|---|---|
| 1 | typ | 252.3 | 234.2 | 230.0 | | | |
| 1 | slow | 380.0 | 352.8 | 346.3 | | | |
| 1 | fast | 183.1 | 170.3 | 167.5 | | | |
| 2 | typ | 330.3 | 288.2 | 271.5 | 264.5 | 270.8 | |
| 2 | slow | 496.8 | 433.8 | 408.7 | 397.9 | 407.0 | |
| 2 | fast | 240.0 | 209.6 | 197.5 | 192.7 | 197.3 | |
| 4 | typ | | | 352.4 | 321.5 | 315.9 | 330.3 |
| 4 | slow | | | 530.7 | 484.2 | 475.6 | 496.2 |
| 4 | fast | | | 256.1 | 233.7 | 229.7 | 240.5 |

`ahv_buf_1` takes a 1.0 um first stage, the fastest of its sweep and equal to its output. `ahv_buf_4` takes 2.0 um, the fastest at every corner. For `ahv_buf_2` the fastest first stage, 1.5 um, needs two fingers of 0.75 um, which cannot share a diffusion with the 1.0 um output fingers, and the cell grows from 9 to 12 sites. We took 1.0 um, which is 2.6 % slower at typ and 2.7 % at slow.

## Tie cells

`ahv_tiehi_1` gives Y = 1 and `ahv_tielo_1` gives Y = 0, as functions of no input. No gate is tied to a rail. In `ahv_tiehi_1` the PMOS MP drives Y from VDD with its gate on HOLD, and the NMOS MN holds HOLD at VSS with its gate on Y. `ahv_tielo_1` is the mirror image. Each internal node has a path to one rail only, so the cell has a single DC solution and settles there from any start.

| cell | device | model | W (um) | L (um) | drain | gate | source |
|---|---|---|---|---|---|---|---|
| ahv_tiehi_1 | MP | sg13_hv_pmos | 2.4 | 0.50 | Y | HOLD | VDD |
| | MN | sg13_hv_nmos | 1.0 | 0.60 | HOLD | Y | VSS |
| ahv_tielo_1 | MN | sg13_hv_nmos | 1.0 | 0.60 | Y | HOLD | VSS |
| | MP | sg13_hv_pmos | 1.0 | 0.50 | HOLD | Y | VDD |

The output devices have the widths of `ahv_inv_1`. `ahv_tielo_1` puts both devices in one split gate column of 4 sites. `ahv_tiehi_1` needs two columns and 6 sites, because in a split column the PMOS zone takes at most 2.34 um, and with MP at 2.2 um the router found no path for HOLD. The Liberty gives Y its function (`"1"` or `"0"`), no timing arc and the cell's leakage, and the Verilog assigns the constant.

## ahv_isoand_1

The isolation AND gives Y = A & EN on VDD, as a NAND into an inverter. Its Liberty marks it `is_isolation_cell`, with EN as `isolation_cell_enable_pin` and A as `isolation_cell_data_pin`. The symbolic file marks the pins (`isolation = "enable"` and `"data"`), and the characteriser takes the attributes from there.

| pin | direction | function |
|---|---|---|
| A | input | isolation data pin |
| EN | input | isolation enable pin, Y is held low while EN is low |
| Y | output | A & EN |
| VDD, VSS | supply | |
| VDDL | supply | feed-through, not connected to a device |

| device | model | W (um) | L (um) | drain | gate | source |
|---|---|---|---|---|---|---|
| MNE | sg13_hv_nmos | 1.0 | 0.60 | X | EN | VSS |
| MNA | sg13_hv_nmos | 1.0 | 0.60 | YB | A | X |
| MPE | sg13_hv_pmos | 1.2 | 0.50 | YB | EN | VDD |
| MPA | sg13_hv_pmos | 1.2 | 0.50 | YB | A | VDD |
| MN | sg13_hv_nmos | 1.0 | 0.60 | Y | YB | VSS |
| MP | sg13_hv_pmos | 2.4 | 0.50 | Y | YB | VDD |

With EN low, MPE holds YB at VDD and MNE blocks the NMOS stack at any level of A, so Y stays low and the cell draws leakage only. The output inverter has the sizes of `ahv_inv_1`. Each NAND PMOS alone matches the series pair of 1.0 um NMOS (half a 1.0 um NMOS, against a PMOS of 2.4 x 0.5 um). MNE and MNA share X, and MPE and MPA share YB.

`signoff run signoff/iso.toml` (commit 3f76ccb) holds the extracted cell to the specification's clamp rows (section "Isolation AND") at the three library corners, each at -40, 25 and 125 C. The worst of each row was at fast, 125 C:

| row | limit | worst |
|---|---|---|
| Y with EN low, A at VSS, VDD/2 and VDD | at most 0.1 of VDD | 1.56e-7 of VDD |
| current from VDD, A at VSS | at most 1 nA | 0.240 nA |
| current from VDD, A at VDD/2 | at most 1 nA | 0.250 nA |
| current from VDD, A at VDD | at most 1 nA | 0.260 nA |
| Y with EN and A high | at least 0.9 of VDD | 1.000 of VDD |

### Device voltages

`bench/iso/iso_stress.sp` toggles A every 5 ns and EN every 10 ns with 100 ps edges into 10 fF, so that each edge of one input meets both levels of the other, and prints the largest voltage across every pair of terminals of every device and the furthest excursion of X, YB and Y past a rail. Its rows are in `signoff/iso.toml` (the device-voltage rule of the specification, section "Device voltages"). `signoff sim signoff/iso.toml iso_stress -j 4` on the extracted cell, at the commit that added the bench:

| row | limit | worst | devices or node | point | points over |
|---|---|---|---|---|---|
| any two terminals, VDD 3.0 and 3.3 V | 3.4 V | 3.51 V | MPE, MPA and MP, against YB | typ, 125 C | 3 of 6 (VDD 3.0 V holds, 3.21 V) |
| any two terminals, VDD 3.6 V | 3.7 V | 3.81 V | the same | fast, 125 C | 3 of 3 |
| past a rail | 0.1 V | 0.21 V below VSS | YB | slow, 125 C | 9 of 9 |

When A or EN falls, its edge couples YB below VSS through the gate-drain capacitance of the input devices, while the NMOS stack lets go and before a NAND PMOS lifts YB. YB must move at that moment, so no keeper can hold it. X (0.14 V) and Y (0.12 V) pass 0.1 V as well. Every row stands in `signoff/pending`.

## The new cells against the kit

At typ (tt, 25 C), 10 fF and a 100 ps input slew (20 to 80 %), from `python3 bench/kit/cell_compare.py` on commit ae822bd. The delays are interpolated in the typical Liberty of each library (ours from `make`, the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`), the energy per cycle is one rise and one fall of the input from the cell's supplies with the load's C x V^2, and the leakage is the Liberty's `cell_leakage_power`. The kit's cells use 1.2 V thin-oxide devices at 0.13 um and run at 1.2 V, so their energy is about a ninth of ours for the swing alone. The isolation AND is timed from A with EN high, and the kit's `sg13g2_and2_1` from A with B high.

| cell | area (um2) | rise (ps) | fall (ps) | energy (fJ) | leakage (pW) | kit cell | area (um2) | rise (ps) | fall (ps) | energy (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ahv_inv_2 | 19.35 | 66.0 | 62.7 | 179.1 | 0.80 | sg13g2_inv_2 | 7.26 | 52.5 | 51.1 | 19.7 | 126.0 |
| ahv_inv_4 | 35.48 | 52.4 | 49.1 | 252.0 | 1.61 | sg13g2_inv_4 | 10.89 | 40.8 | 40.8 | 24.8 | 251.9 |
| ahv_buf_1 | 19.35 | 152.1 | 159.5 | 272.3 | 0.81 | sg13g2_buf_1 | 7.26 | 110.5 | 109.1 | 25.5 | 110.3 |
| ahv_buf_2 | 29.03 | 165.3 | 171.2 | 381.1 | 1.21 | sg13g2_buf_2 | 9.07 | 108.6 | 110.7 | 33.4 | 181.5 |
| ahv_buf_4 | 48.38 | 147.0 | 152.9 | 638.7 | 2.41 | sg13g2_buf_4 | 14.52 | 121.3 | 107.3 | 50.1 | 337.4 |
| ahv_tiehi_1 | 19.35 | | | | 0.0000 | sg13g2_tiehi | 7.26 | | | | 58.1 |
| ahv_tielo_1 | 12.90 | | | | 0.0000 | sg13g2_tielo | 7.26 | | | | 57.8 |
| ahv_isoand_1 | 32.26 | 188.8 | 214.8 | 271.4 | 0.82 | sg13g2_and2_1 | 9.07 | 127.5 | 113.9 | 26.3 | 137.6 |

Each figure was checked once by a second simulation in the same run, on our extracted netlist and the kit's schematic netlist. The simulated delays of our cells lie within 0.9 ps of the Liberty's, and the kit's within 14 %, because its netlist has no wiring. The simulated energy per cycle lies within 1.1 % of the Liberty's for our cells (177.4 against 179.1 fJ for `ahv_inv_2`). The simulated leakage, the mean of the two input states, lies within 1 % of the Liberty's (0.80 pW for `ahv_inv_2`, from 0.14 and 1.47 pW). The areas are the LEF sizes, for `ahv_inv_2` 6 sites of 0.48 um by 6.72 um. Our tie cells leak nothing that the Liberty's four decimals show (5.7e-6 pW simulated), because both devices are on with no voltage from drain to source.

## ahv_lsup_1

The up level shifter gives Y = A, with A on the VDDL swing and Y on VDD. An input inverter on VDDL, with its PMOS in a VDDL island, makes INB from A. A and INB drive two hv NMOS pull-downs under cross-coupled hv PMOS loads on VDD, and an inverter on VDD turns OUTB into Y. A keeper, MNK, holds OUTB from VSS while OUT is high.

| pin | direction | swing | function |
|---|---|---|---|
| A | input | VDDL | level-shifter data pin |
| Y | output | VDD | A |
| VDD, VDDL, VSS | supply | | |

| device | model | W (um) | L (um) | fingers | drain | gate | source | body |
|---|---|---|---|---|---|---|---|---|
| MPI | sg13_hv_pmos | 7.2 | 0.50 | 4 | INB | A | VDDL | VDDL (island) |
| MNI | sg13_hv_nmos | 1.2 | 0.60 | 1 | INB | A | VSS | VSS |
| MN1 | sg13_hv_nmos | 4.8 | 0.60 | 3 | OUTB | A | VSS | VSS |
| MN2 | sg13_hv_nmos | 4.8 | 0.60 | 3 | OUT | INB | VSS | VSS |
| MP1 | sg13_hv_pmos | 0.3 | 0.50 | 1 | OUTB | OUT | VDD | VDD |
| MP2 | sg13_hv_pmos | 0.3 | 0.50 | 1 | OUT | OUTB | VDD | VDD |
| MNK | sg13_hv_nmos | 1.2 | 0.60 | 1 | OUTB | OUT | VSS | VSS |
| MN3 | sg13_hv_nmos | 1.2 | 0.60 | 1 | Y | OUTB | VSS | VSS |
| MP3 | sg13_hv_pmos | 2.2 | 0.50 | 1 | Y | OUTB | VDD | VDD |

Every device is at the rated length of its model. The Liberty marks the cell with `is_level_shifter`, `level_shifter_type : LH` and the input and output voltage ranges of the library corners, and A with `level_shifter_data_pin`. A is related to VDDL and Y to VDD, so the characteriser drives A to VDDL and times it at VDDL/2. A carries 34.5 fF at typ (17.0 fF before the re-sizing), because MN1 and MPI have doubled.

### Layout

The cell is 37 sites wide (17.76 um) and has 14 gate columns. MN1's three fingers sit in the substrate gap at the left edge, where no PMOS may stand. The island with MPI's four fingers and its N+ tie follows, from 4.07 to 8.95 um. MN2's three fingers come next, then MNI and MN3, which share one diffusion on VSS. MN2's fingers (1.6 um) do not share with MNI (1.2 um), because the generator shares only equal widths. MP3, MP2 and MP1 stand in one full-height VDD NWell section that starts 4.43 um right of the island (NW.b1 asks 1.8) and runs out to the right edge, with its own N+ tie under the VDD rail. The VDDL jumper lands on the widening of the VDDL rail inside the cell (Row template, section "Second-supply islands"). MP2 stands in a column of its own, and MNK stands under MP1, whose gate (OUT) it shares, so the keeper adds no column. The router needs one rip-up for this cell.

### Sizing

The pull-downs must win against the loads where the pull-downs are weakest and the loads strongest, at VDD = 3.6 V and VDDL = 1.08 V (the specification, section "Up shifter at VDD = 3.6 V, VDDL = 1.08 V"). We sized the cell on its schematic over those 15 points with `bench/ls/ls_sizing.py lsup` (deck `bench/ls/lsup_sizing.sp`, 10 fF, 100 ps input edges, commit ca0f6db). Every width is simulated with the fewest fingers that fit its zone (NMOS up to 1.82 um, island PMOS up to 1.89 um, VDD PMOS up to 2.23 um), as the generator draws it, and the script refuses a swept length under the rated one. The loads are 0.3 um wide, MNI 1.2 um, MN3 1.2 um and MP3 2.2 um. The worst of the 15 points for each sizing, which was ss and 125 C in every case:

| pull-downs W (um) | loads L (um) | MPI W (um) | A rise to Y rise (ns) | A fall to Y fall (ns) |
|---|---|---|---|---|
| 3.6 | 0.5 | 5.4 | 0.959 | 1.559 |
| 3.6 | 0.5 | 7.2 | 0.969 | 1.460 |
| 3.6 | 0.6 | 5.4 | 0.892 | 1.597 |
| 3.6 | 0.6 | 7.2 | 0.897 | 1.502 |
| 3.6 | 0.8 | 5.4 | 0.798 | 1.747 |
| 3.6 | 0.8 | 7.2 | 0.799 | 1.659 |
| 4.8 | 0.5 | 5.4 | 0.698 | 1.513 |
| 4.8 | 0.5 | 7.2 | 0.700 | 1.406 |
| 4.8 | 0.6 | 5.4 | 0.654 | 1.592 |
| 4.8 | 0.6 | 7.2 | 0.655 | 1.488 |
| 4.8 | 0.8 | 5.4 | 0.607 | 1.789 |
| 4.8 | 0.8 | 7.2 | 0.607 | 1.690 |
| 6.0 | 0.5 | 5.4 | 0.547 | 1.515 |
| 6.0 | 0.5 | 7.2 | 0.547 | 1.397 |
| 6.0 | 0.6 | 5.4 | 0.525 | 1.608 |
| 6.0 | 0.6 | 7.2 | 0.525 | 1.492 |
| 6.0 | 0.8 | 5.4 | 0.501 | 1.822 |
| 6.0 | 0.8 | 7.2 | 0.501 | 1.712 |

Y settled to within 1.4e-7 of VDD of each rail at every point of every sizing. The falling delay is the longer one, because INB must rise through MPI, driven by only VDDL, before MN2 pulls OUT down against MP2, and only then does MP1 lift OUTB. At the rated lengths the falling delay is shortest with the shortest loads at every width, so the loads stay at 0.5 um, the rated length. The falling delay flattens from 4.8 um pull-downs on (1.406 ns, against 1.397 ns at 6.0 um), and the 7.2 um island PMOS gains about 0.1 ns over 5.4 um at every width. We chose 4.8 um pull-downs, 0.5 um loads and a 7.2 um island PMOS, which keep about 30 % of margin on the schematic, as the sizing at the old lengths did. Pull-downs of 3.6 um keep 27 %, and pull-downs of 6.0 um would add a quarter to MN1 on A and to MN2 on INB for 9 ps.

MNI, MN3 and MP3 keep their widths. A wider output inverter loads OUTB, whose rise through MP1 is the last step of the falling edge. With MN3 and MP3 at 1.8 and 3.3 um the worst delays became 0.831 and 1.552 ns, and MNI at 1.8 um gained nothing (1.423 ns), from `bench/ls/ls_sizing.py lsup --size wn=4.8 --size lp=0.5 --size wpi=7.2 --size wni="1.2 1.8" --size wn3="1.2 1.8" --size wp3="2.2 3.3"`. The plan's review found the 15-point rows met with every width 1.5 times the old one (1.02 and 1.73 ns at ss, 125 C). Our deck gives 1.081 and 1.796 ns for that sizing with 0.3 um loads and 1.441 and 2.043 ns with 0.45 um loads (`bench/ls/ls_sizing.py lsup --size wn=3.6 --size wp="0.3 0.45" --size lp=0.6 --size wpi=5.4 --size wni=1.8 --size wn3=1.8 --size wp3=3.3`). We did not find what the review's probe drew differently.

### Binding rows after extraction

`signoff run signoff/ls.toml` in `.ci/run` on a clean clone of 2b52d4f (pinned to 2 cores) holds the extracted cell, with its keeper MNK, to its rows at the same 15 points. The worst values are those of its report, and the other points come from its point logs (`build/signoff/ls/spec/lsup_levels`):

| point | A rise to Y rise (ns) | A fall to Y fall (ns) | Y high / VDD | Y low / VDD |
|---|---|---|---|---|
| tt, -40 C | 0.472 | 1.216 | 1.000 | 1.6e-11 |
| tt, 25 C | 0.594 | 1.395 | 1.000 | 1.5e-10 |
| tt, 125 C | 0.692 | 1.604 | 1.000 | 5.2e-08 |
| ss, -40 C | 0.620 | 1.607 | 1.000 | 1.4e-12 |
| ss, 25 C | 0.772 | 1.792 | 1.000 | 1.5e-11 |
| ss, 125 C | 0.867 | 1.962 | 1.000 | 2.6e-08 |
| ff, -40 C | 0.366 | 0.958 | 1.000 | 3.8e-10 |
| ff, 25 C | 0.460 | 1.119 | 1.000 | 1.4e-09 |
| ff, 125 C | 0.552 | 1.334 | 1.000 | 1.2e-07 |
| sf, -40 C | 0.593 | 1.288 | 1.000 | 8.4e-11 |
| sf, 25 C | 0.747 | 1.524 | 1.000 | 4.8e-10 |
| sf, 125 C | 0.836 | 1.719 | 1.000 | 8.4e-08 |
| fs, -40 C | 0.396 | 1.227 | 1.000 | 2.2e-12 |
| fs, 25 C | 0.496 | 1.369 | 1.000 | 3.5e-11 |
| fs, 125 C | 0.594 | 1.564 | 1.000 | 3.3e-08 |

Every row holds. The worst delays are 0.867 ns rising and 1.962 ns falling, both at ss and 125 C, so the falling edge there lies within 2 % of the 2 ns limit. The schematic figures of the sizing above were taken before the keeper was added and do not include it.

### Device voltages

`bench/ls/lsup_stress.sp` toggles A on the VDDL swing for two periods of 10 ns with 100 ps edges (10 fF on Y) and prints, for every device, the largest gate-source, gate-drain and drain-source voltage over the transient (`vgs_mpi` and so on), the largest of each over all devices (`vgs_max`, `vgd_max`, `vds_max`), and for every node its furthest excursion below VSS or above the higher supply (`rail_outb` and so on, and `rail_max`). The rows of `signoff/ls.toml` run it at every process, VDD 3.0, 3.3 and 3.6 V, VDDL 1.08 and 1.32 V and -40, 25 and 125 C (90 points). A device may see 3.4 V at VDD 3.0 and 3.3 V and 3.7 V at VDD 3.6 V, and no node may go more than 0.1 V past a rail. The worst of each row in the run above, with the device or node read from the worst point's log:

| row | limit (V) | worst (V) | where | point | points over |
|---|---|---|---|---|---|
| gate-source, VDD 3.0 and 3.3 V | 3.4 | 3.427 | MN3 (OUTB above VDD, to VSS) | ss, 125 C, 3.3 V, 1.32 V | 24 of 60, all at 3.3 V |
| gate-source, VDD 3.6 V | 3.7 | 3.724 | MN3 | ss, 125 C, 3.6 V, 1.32 V | 17 of 30 |
| gate-drain, VDD 3.0 and 3.3 V | 3.4 | 3.506 | MN2 (INB below VSS, to OUT near VDD) | ss, -40 C, 3.3 V, 1.32 V | 30 of 60, all at 3.3 V |
| gate-drain, VDD 3.6 V | 3.7 | 3.808 | MN2 | ss, -40 C, 3.6 V, 1.32 V | 30 of 30 |
| drain-source, VDD 3.0 and 3.3 V | 3.4 | 3.427 | MN1 and MNK (OUTB above VDD, to VSS) | ss, 125 C, 3.3 V, 1.32 V | 24 of 60, all at 3.3 V |
| drain-source, VDD 3.6 V | 3.7 | 3.724 | MN1 and MNK | ss, 125 C, 3.6 V, 1.32 V | 17 of 30 |
| past a rail | 0.1 | 0.261 | INB, below VSS | ss, -40 C, 3.6 V, 1.32 V | 90 of 90 |

At VDD 3.0 V every device row holds, with 3.204 V at most. Every row misses somewhere, and each miss is in `signoff/pending`. INB sets the rail row and MN2's gate-drain voltage. When A falls, its edge couples INB below VSS through the gates of MPI and MNI while MNI lets go and before MPI lifts it, and no keeper can hold INB, which must rise at that moment. OUTB goes up to 0.14 V past a rail, both above VDD and below VSS (66 of 90 points past 0.1 V), and above VDD it sets MN3's gate-source and MN1's and MNK's drain-source voltages. OUT goes up to 0.11 V past a rail at 8 of 90 points.

We checked the figures once against a second measure. `bench/ls/lsup_stress_check.sp` takes the minimum and maximum of every node with `meas` and derives the largest gate-source and drain-source voltage and the rail excursion from them, since every source sits on a supply. On the cell of commit ca0f6db, before the keeper, at ss, 125 C, VDD 3.6 V and VDDL 1.32 V (`signoff sim signoff/ls.toml lsup_stress lsup_stress_check --corner ss --at temp=125 --at vdd=3.6 --at vddl=1.32`) both decks gave 3.9956 V for vgs_max, 3.9956 V for vds_max and 0.39559 V for rail_max, with OUTB at -0.39559 V. The tests of both decks (`bench/ls/test_stress.py`) drive stand-in cells whose nodes have known excursions, in either order.

### Against the kit's sg13g2_LevelUp

The kit's up shifter (`sg13g2_LevelUp` in `sg13g2_io`) uses thin-oxide devices for its input inverter on the 1.2 V side, where ours uses hv devices only. Both cells were extracted by `signoff extract` and simulated at tt, 25 C, VDD = 3.3 V, VDDL = 1.2 V, with 10 fF on Y and 100 ps input edges (10 to 90 %), by `bench/kit/ls_compare.sh lsup` (branch audit at 808157d, pinned to 2 cores, on the cell with its keeper MNK):

| figure | ahv_lsup_1 | sg13g2_LevelUp |
|---|---|---|
| A rise to Y rise (ps) | 350.6 | 547.6 |
| A fall to Y fall (ps) | 1082.2 | 624.8 |
| energy per cycle from VDD (fJ) | 682.0 | 755.1 |
| energy per cycle from VDDL (fJ) | 30.7 | 20.5 |
| leakage with A low (pW) | 1.32 | 192.4 |
| leakage with A high (pW) | 0.93 | 186.6 |
| area (um2) | 119.35 (outline) | 66.0 (devices), 95.2 (outline) |

Our cell takes 1.81 times the kit cell's device extent and 1.25 times its outline. Its rising delay is shorter and its falling delay 73 % longer, because our input inverter is an hv device at its rated length on 1.2 V where the kit's is a thin-oxide one. It leaks less than a hundredth as much, for the same reason.

The re-sizing at the rated lengths, against the cell as drawn at 0.45 and 0.40 um (commit d5d4b18), at the same point:

| figure | before | after | run |
|---|---|---|---|
| width (sites) | 26 | 37 | `lef/ahv_lsup_1.lef` at d5d4b18, and `make` on commit ca0f6db (ahvgen) |
| area (um2) | 83.87 | 119.35 | the same LEF files, and `signoff run signoff/ls.toml` (`ahv_lsup_1.area_um2`) on commit ca0f6db |
| A rise to Y rise (ps) | 325.2 | 342.9 | `bench/kit/ls_compare.sh lsup` at d5d4b18, and as written into this note at ca0f6db, before the keeper MNK (b9acff2) |
| A fall to Y fall (ps) | 806.1 | 1011.2 | the same |
| energy per cycle, VDD and VDDL (fJ) | 522.2 | 645.3 | the same |
| leakage with A low / high (pW) | 2.09 / 1.80 | 1.23 / 0.93 | the same |
| leakage in the typical Liberty (pW) | 1.94 | 1.08 | `lib/ahv_typ_3p3V_1p2V_25C.lib` at d5d4b18, and `make views` on commit ca0f6db |

With the keeper MNK the same bench gives 350.6 ps, 1082.2 ps, 712.7 fJ and 1.32 / 0.93 pW (branch audit at 808157d, pinned to 2 cores). The falling delay grew by a quarter at the re-sizing, because the hv PMOS on VDDL lost 30 % of its current at 0.5 um (DR-23) and every node that it drives is now larger. The energy grew with the gate width on A and on INB.

We checked the figures against a second simulation. The typical Liberty, which the characteriser made with decks of its own, gives 350.6 ps and 1082.2 ps at the same point (a 20 to 80 % slew of 75 ps and 10 fF, read by `bench/kit/liberty_delay.py` in the same run). Its internal energies of both supplies plus the load's C x VDD^2 give 712.7 fJ per cycle, against 712.7 fJ drawn from both supplies in the simulation (682.0 and 30.7 fJ).

## ahv_lsdn_1

The down level shifter gives Y = A, with A on the VDD swing and Y on VDDL. An hv inverter on VDDL turns A into INB, and a second inverter on VDDL turns INB into Y. Both PMOS sit in one VDDL island and share their VDDL diffusion. A drives only hv gates, whose oxide takes the full VDD swing.

| pin | direction | swing | function |
|---|---|---|---|
| A | input | VDD | level-shifter data pin |
| Y | output | VDDL | A |
| VDD, VDDL, VSS | supply | | |

| device | model | W (um) | L (um) | fingers | drain | gate | source | body |
|---|---|---|---|---|---|---|---|---|
| MN1 | sg13_hv_nmos | 1.0 | 0.60 | 1 | INB | A | VSS | VSS |
| MP1 | sg13_hv_pmos | 3.6 | 0.50 | 2 | INB | A | VDDL | VDDL (island) |
| MP2 | sg13_hv_pmos | 5.4 | 0.50 | 3 | Y | INB | VDDL | VDDL (island) |
| MN2 | sg13_hv_nmos | 2.4 | 0.60 | 2 | Y | INB | VSS | VSS |

Y swings to VDDL only. Its Liberty pin is related to VDDL, the characteriser times it at VDDL/2, sign-off states its swing in `levels` as 0.1 and 0.9 of `vddl` (DR-1), and in a block it drives only inputs on the VDDL swing (the up shifter's A in the test block). The Liberty marks the cell `level_shifter_type : HL`.

The cell is 24 sites wide (11.52 um): MN1 in the substrate gap at the left edge, the island with MP1's two and MP2's three fingers and its tie (2.65 to 8.41 um), and MN2's two fingers at the right. Every device sits in the lower band, so the cell has no VDD PMOS and no NWell section.

### Sizing and drive

The hv devices on VDDL are slowest at VDDL = 1.08 V and -40 C, which no library corner pairs, so the cell was sized on its schematic at VDDL = 1.08 V with VDD at 3.0 V and 3.6 V, at every process corner and temperature (`bench/ls/ls_sizing.py lsdn`, deck `bench/ls/lsdn_sizing.sp`, 10 fF, 100 ps input edges, commit ca0f6db), with the same finger rule as the up shifter. With MN1 at 1.0 um, the worst of the 30 points:

| MP1 W (um) | MN2 W (um) | MP2 W (um) | A rise to Y rise (ns) | at | A fall to Y fall (ns) | at |
|---|---|---|---|---|---|---|
| 1.8 | 1.8 | 3.6 | 0.653 | ss, -40 C, 3.0 V | 1.814 | ss, -40 C, 3.6 V |
| 1.8 | 1.8 | 5.4 | 0.522 | ss, -40 C, 3.0 V | 2.180 | ss, -40 C, 3.6 V |
| 1.8 | 2.4 | 3.6 | 0.668 | ss, -40 C, 3.0 V | 1.847 | ss, -40 C, 3.6 V |
| 1.8 | 2.4 | 5.4 | 0.534 | ss, -40 C, 3.0 V | 2.204 | ss, -40 C, 3.6 V |
| 2.6 | 1.8 | 3.6 | 0.659 | ss, -40 C, 3.0 V | 1.373 | ss, -40 C, 3.6 V |
| 2.6 | 1.8 | 5.4 | 0.526 | ss, -40 C, 3.0 V | 1.634 | ss, -40 C, 3.6 V |
| 2.6 | 2.4 | 3.6 | 0.674 | ss, -40 C, 3.0 V | 1.384 | ss, -40 C, 3.6 V |
| 2.6 | 2.4 | 5.4 | 0.538 | ss, -40 C, 3.0 V | 1.638 | ss, -40 C, 3.6 V |
| 3.6 | 1.8 | 3.6 | 0.666 | ss, -40 C, 3.0 V | 1.143 | ss, 25 C, 3.6 V |
| 3.6 | 1.8 | 5.4 | 0.532 | ss, -40 C, 3.0 V | 1.341 | ss, -40 C, 3.6 V |
| 3.6 | 2.4 | 3.6 | 0.681 | ss, -40 C, 3.0 V | 1.139 | ss, -40 C, 3.6 V |
| 3.6 | 2.4 | 5.4 | 0.544 | ss, -40 C, 3.0 V | 1.332 | ss, -40 C, 3.6 V |

The falling delay is the longer one, because INB rises through MP1, driven by only VDDL, and MP2's gate is part of its load. As at the old lengths, the output devices were chosen for the drive of Y, which has VDDL as its only supply and is the weakest output of the library. MN2 at 2.4 um and MP2 at 5.4 um are the largest of the sweep. MP1 then sets the falling delay. At 1.8 um the large output breaks the 2 ns row (2.20 ns), at 2.6 um it keeps 18 % of margin, and at 3.6 um 33 %, so MP1 is 3.6 um. A wider MN1 only loads INB: 1.4 um made the falling delay 3 to 4 % longer (`bench/ls/ls_sizing.py lsdn --size wn1="1.0 1.4" --size wp1="1.8 2.6"`).

At the slow corner Y's slew reaches the 2 ns ceiling at about 93 fF, so the characteriser gives Y a `max_capacitance` of 0.0916 pF (Characterisation, section "Load limits"), a little more than the 0.0869 pF of the old sizing. That is two and a half inputs of the up shifter, whose A has doubled.

### Binding rows after extraction

`signoff run signoff/ls.toml` (commit ca0f6db) holds the extracted cell at VDDL = 1.08 V, both VDD values and all 15 process and temperature points. The worst of each row: 0.575 ns for A rising to Y rising (ss, -40 C, 3.0 V), 1.418 ns for A falling to Y falling (ss, -40 C, 3.6 V), Y within 1e-6 of VDDL after A rises and within 1.6e-6 of VDDL from VSS after A falls, against limits of 2 ns and 10 %. The extracted delays lie 6 % above the schematic's.

### Device voltages

`bench/ls/lsdn_stress.sp` is the up shifter's stress bench with A on the VDD swing, and its rows run at the same 90 points. The worst of each row in the run above:

| row | limit (V) | worst (V) | where | point | points over |
|---|---|---|---|---|---|
| gate-source, VDD 3.0 and 3.3 V | 3.4 | 3.300 | MN1 (A to VSS) | every point at 3.3 V | none |
| gate-source, VDD 3.6 V | 3.7 | 3.600 | MN1 | every point | none |
| gate-drain, VDD 3.0 and 3.3 V | 3.4 | 3.300 | MN1 and MP1 (A to INB) | every point at 3.3 V | none |
| gate-drain, VDD 3.6 V | 3.7 | 3.600 | MN1 and MP1 | every point | none |
| drain-source, VDD 3.0 and 3.3 V | 3.4 | 1.625 | MP1 (INB to VDDL) | ss, 125 C, 3.3 V, 1.32 V | none |
| drain-source, VDD 3.6 V | 3.7 | 1.646 | MP1 | ss, 125 C, 3.6 V, 1.32 V | none |
| past a rail | 0.1 | 0.330 | INB, below VSS | ss, 125 C, 3.6 V, 1.08 V | 90 of 90 |

Only A's own swing reaches VDD across a device. The rail row misses at every point, and the miss is in `signoff/pending`. When A falls, its 100 ps edge on the VDD swing pulls INB down through the gates of MP1 and MN1 faster than MN1 holds it, and MP1, with only VDDL of drive, lifts INB after the edge. Y goes up to 0.20 V below VSS as well. The schematic gives 0.31 V at the worst point (`signoff sim signoff/ls.toml lsdn_stress --schematic --corner ss --at temp=125 --at vdd=3.6 --at vddl=1.08`), and one-off runs of the deck on the twelve sizings of the table at that point, not kept, gave 0.25 to 0.38 V. A narrower MP1 lowers it, to 0.25 V at 1.8 um, but breaks the delay row with the chosen output, so the circuit must change, which is not part of this re-sizing.

### Against the kit's sg13g2_LevelDown

`bench/kit/ls_compare.sh lsdn` simulates our extracted cell and the kit's schematic (`sg13g2_io.spi`) side by side at tt, 25 C, 10 fF and 0 to 3.3 V input edges of 100 ps (10 to 90 %), at commit 63e6e89. `signoff extract` refuses the kit cell, because its vss and iovss both tap the substrate, so the kit side is its schematic without wiring.

The kit cell's supplies differ from ours. Its `vdd` is the 1.2 V core supply and `iovdd` is 3.3 V, and its first inverter (hv devices at 0.45 um) runs from `vdd`, like our MN1 and MP1 from VDDL. Its output inverter is a thin-oxide lv inverter on `vdd`. The pad reaches the first inverter through the secondary protection, a 2 um rppd resistor with a dantenna diode to `iovss` and a dpantenna diode to `iovdd`. The rppd resistor's substrate node `sub!` is made global in the deck and tied to ground.

The kit's schematic needs one model change to simulate. The area part of the `dantenna` diode (model card `darea`) has breakdown parameters for which ngspice's fitted breakdown voltage comes out negative, so its current jumps where the forward and the breakdown formulas meet. The card's transit time (`tt` of 0.7 us) turns that jump into a charge step that the series resistance cannot supply, and the transient stops with "Timestep too small". The script therefore writes a copy of the kit's `diodes.lib` under `build/kit/lsdn_compare/` with `tt=0` on `darea` alone, and the deck includes that copy.

Our side, from `bench/kit/ls_compare.sh lsdn` on the extracted cell at tt, 25 C, VDD = 3.3 V, VDDL = 1.2 V, 10 fF and 100 ps input edges (branch audit at 808157d, pinned to 2 cores, which gave the figures of the earlier run again):

| figure | ahv_lsdn_1 | sg13g2_LevelDown (1.2 V core, 3.3 V I/O devices) |
|---|---|---|
| A rise to Y rise (ps) | 337.6 | 62.4 |
| A fall to Y fall (ps) | 750.0 | 404.6 |
| energy per cycle (fJ) | 58.3 from VDDL, 0.0001 from VDD | 63.5 from `vdd`, 0.02 from `iovdd` |
| leakage with A low / high (pW) | 0.24 / 0.10 | 333.5 / 203.9 |
| area (um2) | 77.41 | 181.6 (devices), 221.4 (outline) |

The kit cell is faster on both edges, by 5.4 times rising and 1.9 times falling. Our schematic explains both. When A rises, MN1 pulls INB down with the full VDD swing on its gate, and then MP2, an hv PMOS with only VDDL (1.2 V) across its gate, must lift Y. The kit does that step with a thin-oxide PMOS, which is fully on at 1.2 V. When A falls, INB must rise through MP1, again an hv PMOS with VDDL on its gate, before MN2 pulls Y down. The kit's first inverter has the same weakness, so its falling edge is the slower one too, but its hv PMOS is 4.65 um at 0.45 um against our 3.6 um at the rated 0.50 um, and it drives a thin-oxide gate instead of MP2 and MN2. The kit's leakage is a thousand times ours, almost all from the lv inverter and the diodes. The typical Liberty gives 337.3 ps and 749.9 ps at the same point, and its internal energies plus the load's C x VDDL^2 give 58.4 fJ per cycle, against 58.3 fJ in the simulation.

The kit cell takes 181.6 um2 of devices and 221.4 um2 of outline, most of it in its ESD protection. The typical Liberty gives 337.3 ps and 749.9 ps at the same point, and its internal energies of both supplies plus the load's C x VDDL^2 give 58.4 fJ per cycle (`bench/kit/liberty_delay.py` in the same run), against 58.3 fJ in the simulation.

The re-sizing at the rated lengths, against the cell as drawn at 0.45 and 0.40 um (commit d5d4b18), at the same point:

| figure | before | after | run |
|---|---|---|---|
| width (sites) | 18 | 24 | `lef/ahv_lsdn_1.lef` at d5d4b18, and `make` on commit ca0f6db (ahvgen) |
| area (um2) | 58.06 | 77.41 | the same LEF files, and `signoff run signoff/ls.toml` (`ahv_lsdn_1.area_um2`) on commit ca0f6db |
| A rise to Y rise (ps) | 253.8 | 337.6 | `bench/kit/ls_compare.sh lsdn` at d5d4b18 and on commit ca0f6db |
| A fall to Y fall (ps) | 603.6 | 750.0 | the same |
| energy per cycle from VDDL (fJ) | 41.1 | 58.3 | the same |
| leakage with A low / high (pW) | 0.29 / 0.12 | 0.24 / 0.10 | the same |
| leakage in the typical Liberty (pW) | 0.21 | 0.17 | `lib/ahv_typ_3p3V_1p2V_25C.lib` at d5d4b18, and `make views` on commit ca0f6db |

## ahv_rx_1

The receiver gives Y = PAD, with hysteresis, for a pad that swings between VSS and VDDL (1.08 to 3.6 V). Its circuit, sizing and study rows are described in the receiver study (ahv_rx_1 receiver study), and the specification gives the role of each device (sections "Front end" and "Restore stage"). The front end clamps its own supplies to s1 and s2 through n2 and n4, whose gates are on VDD, and the PAD through npass, whose gate is on VDD too. p1 and p3 sit in one island on s1. A split restore stage on VDD, driven by in1, out1 and out2, and two inverters give Y on the full VDD swing.

| pin | direction | swing | function |
|---|---|---|---|
| PAD | input | VDDL | level-shifter data pin |
| Y | output | VDD | PAD |
| VDD, VDDL, VSS | supply | | |

| device | model | W (um) | L (um) | fingers | drain | gate | source | body |
|---|---|---|---|---|---|---|---|---|
| npass | sg13_hv_nmos | 1.82 | 0.60 | 1 | in1 | VDD | PAD | VSS |
| n2 | sg13_hv_nmos | 1.82 | 0.60 | 1 | VDDL | VDD | s1 | VSS |
| p1 | sg13_hv_pmos | 2.5 | 0.50 | 2 | out1 | in1 | s1 | s1 (island) |
| n1 | sg13_hv_nmos | 9.1 | 0.60 | 5 | out1 | in1 | x | VSS |
| n1b | sg13_hv_nmos | 12.74 | 0.60 | 7 | x | in1 | VSS | VSS |
| nhyst | sg13_hv_nmos | 2.8 | 0.60 | 2 | s2 | out1 | x | VSS |
| n4 | sg13_hv_nmos | 1.82 | 0.60 | 1 | VDDL | VDD | s2 | VSS |
| p3 | sg13_hv_pmos | 0.5 | 0.50 | 1 | out2 | out1 | s1 | s1 (island) |
| n3 | sg13_hv_nmos | 0.3 | 0.60 | 1 | out2 | out1 | VSS | VSS |
| nra | sg13_hv_nmos | 1.82 | 0.60 | 1 | a | in1 | VSS | VSS |
| nrc | sg13_hv_nmos | 1.82 | 0.60 | 1 | a | out2 | VSS | VSS |
| nrb | sg13_hv_nmos | 3.63 | 0.60 | 2 | b | out1 | VSS | VSS |
| pra | sg13_hv_pmos | 0.3 | 1.0 | 1 | a | b | VDD | VDD |
| prb | sg13_hv_pmos | 0.3 | 0.8 | 1 | b | a | VDD | VDD |
| nka | sg13_hv_nmos | 1.0 | 0.60 | 1 | a | Y | VSS | VSS |
| nyb | sg13_hv_nmos | 0.5 | 0.60 | 1 | yb | b | VSS | VSS |
| pyb | sg13_hv_pmos | 1.0 | 0.50 | 1 | yb | b | VDD | VDD |
| ny | sg13_hv_nmos | 1.82 | 0.60 | 1 | Y | yb | VSS | VSS |
| py | sg13_hv_pmos | 1.44 | 0.50 | 1 | Y | yb | VDD | VDD |

The Liberty marks the cell `is_level_shifter` with `level_shifter_type : LH` and the library's input and output voltage ranges, and PAD with `level_shifter_data_pin`. PAD is related to VDDL and Y to VDD, so the characteriser drives PAD from 0 to VDDL and times it at VDDL/2. The Liberty covers PAD at the library corners' VDDL (1.08 to 1.32 V), and its input voltage range says so. The wider swings, the thresholds v01 and v10 and the hysteresis are study rows (`signoff/rx.toml`).

### Layout

The cell is 78 sites wide (37.44 um), with every gate at the rated length or longer. From the left: npass, n2 and n1b (7 fingers) in the substrate gap at the left edge, the island on s1 with p1's two fingers, p3 and its N+ tie on s1, n1 (5 fingers), nhyst (2), n4, nrb (2), nrc and nra, then pra with n3 under it and prb with nka under it, each a split gate column, and the two inverters. pra, prb, pyb and py stand in one full-height VDD NWell section with its own N+ tie. p3 shares p1's island, where the differential stage had an island of its own on s2 for it, and the router needed one rip-up for this cell.

The order keeps out1 short, because out1's rise through p1 is the slowest edge of the receiver. With n1b between n1 and nhyst, as first drawn at the layout rules' lengths, out1 ran across n1b and carried 8.9 fF of wiring in the extracted netlist, against 6.4 fF with n1b left of the island, and the delay from PAD falling at ss_3p6 and the 1.2 V swing was 0.15 to 0.2 ns longer (`signoff sim signoff/rx.toml tran --corner ss_3p6 --at temp=25,125 --at vddl=1.08,1.2` on both layouts, at that time). As drawn now, in1 carries 14.2 fF, out1 8.2 fF, out2 5.2 fF, b 3.6 fF and a 2.5 fF (the capacitors of `build/extracted/ahv_rx_1.spice` on each net, commit 72a1618). in1 now also drives nra, and out1 also drives n3 under pra, so both cross the cell from the front end to the restore stage. Two other orders of the same columns gave out1 10.7 and 11.1 fF, with the router's detours, and the order drawn was the best of five that fit 78 sites (`ahvgen` and `signoff extract signoff/ahv.toml ahv_rx_1` on each, not kept). n3 in a column of its own beside p3 would keep out1 short but widens the cell to 81 sites. x crosses the island on s1 on Metal1.

Every device has the schematic's fingers as drawn. No two devices share a diffusion, because the symbolic file names no pair to share, so x is joined on Metal1 although the fingers of n1 and n1b are both 1.82 um wide. nhyst's drain on s2 is a diffusion of its own between its two fingers, and the symbolic file marks nhyst `own_drains`, so that the generator refuses any placement that shares it (DR-6). The VDDL drains of n2 and n4 reach the VDDL rail, and the VDD gates of npass, n2 and n4 the VDD rail, through the router (`ahvgen` prints the rip-ups of every cell). In a split gate column the NMOS zone is 1.58 um high, not 1.82 um, so only a narrow device such as nka or n3 can stand under a PMOS of another gate.

The block must hold the receiver between two tap columns. The longest tap pitch that keeps every Activ within 20 um of a tie (LU.a and LU.b) is 83 sites (39.84 um) for the ties of `ahv_tap_1`, which leaves 79 sites for a cell beside the 4-site tap. The receiver's sizing sweep refuses any variant wider than that (ahv_rx_1 receiver study, section "Chosen sizes").

### Area

| cell | area (um2) | run |
|---|---|---|
| ahv_rx_1 | 251.60 (outline) | `signoff run signoff/ahv.toml --only drc,abutment,lvs,pex,lef,original,logic,liberty,arcs,spec,rebuilt`, figure `ahv_rx_1.area_um2`, commit 60ac8ed |
| sg13g2_LevelUp | 66.0 (devices), 95.2 (outline) | `bench/kit/ls_compare.sh lsup` (section "Against the kit's sg13g2_LevelUp") |

The receiver takes 2.6 times the outline of the kit's up shifter, which has no hysteresis, no clamps for a pad above VDD and a thin-oxide input stage. The paper gives no area for its receiver ("Wide Voltage Input Receiver with Hysteresis Characteristic to Reduce Input Signal Noise Effect", section IV says only that one circuit in place of a Schmitt trigger and a buffer saves area).

The plan gives no width for the receiver. Its review counts about 37 um of logic for the release-1 block, which after the inverter and both shifters (23.04 um at the layout rules' lengths) leaves about 14 um (29 sites). The drawn cell is 2.7 times that. Its 26 lower-band fingers are the cause, with the gaps that each island needs from its neighbours (0.62 um from an NMOS diffusion on its left, 1.06 um on its right). At the layout rules' lengths the same cell, with one finger of n1 fewer, was 68 sites (219.34 um2). The longer gates add 0.15 um to every column with an NMOS finger and 0.10 um to every PMOS-only column, and the added finger of n1 about 1 um.

## ahv_tap_1

The tap is 4 sites wide, for the via stacks of the block's power grid (Test block, section "Taps"), and has no signal pins. It ties the VDD NWell to VDD with an N+ tie under the VDD rail, and the substrate to VSS with a raised P+ tie joined to the VSS rail by a Metal1 tab. The tie positions and the tap spacing are given in the row template note (Row template, section "Taps and fill"). The schematic has no devices, because the ties are connections for LVS.

## Fill cells

`ahv_fill_1`, `_2`, `_4` and `_8` contain the three rails, the VDD NWell band from y = 2.52 up, ThickGateOx, DigiBnd and prBoundary. They fill every gap in a row so that the rails, the NWell and the ThickGateOx stay continuous. Note that `ahv_fill_1` is narrower (0.48) than the minimum NWell width of NW.a (0.62), so its band is legal only where it merges with the bands of its neighbours.

The tap and fill cells have no logic. Their Liberty entries give area and supply pins only, marked `dont_use` and `dont_touch`, and their Verilog modules are empty.
