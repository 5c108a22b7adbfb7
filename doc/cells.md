# Step-1 cells

The first step of the library contains the inverter, the tap and four fill cells. None of them uses VDDL, whose rail runs through each cell as a feed-through. Every cell has the supply ports VDD, VDDL and VSS, and every cell is drawn on the row template (Row template).

| cell | sites | size (um) | area (um2) | contents |
|---|---|---|---|---|
| ahv_inv_1 | 4 | 1.92 x 6.72 | 12.90 | one hv NMOS, one hv PMOS |
| ahv_tap_1 | 2 | 0.96 x 6.72 | 6.45 | N+ well tie, P+ substrate tie |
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

## ahv_tap_1

The tap is 2 sites wide and has no signal pins. It ties the VDD NWell to VDD with an N+ tie under the VDD rail, and the substrate to VSS with a raised P+ tie joined to the VSS rail by a Metal1 tab. The tie positions and the tap spacing are given in the row template note (Row template, section "Taps and fill"). The schematic has no devices, because the ties are connections for LVS.

## Fill cells

`ahv_fill_1`, `_2`, `_4` and `_8` contain the three rails, the VDD NWell band from y = 2.52 up, ThickGateOx, DigiBnd and prBoundary. They fill every gap in a row so that the rails, the NWell and the ThickGateOx stay continuous. Note that `ahv_fill_1` is narrower (0.48) than the minimum NWell width of NW.a (0.62), so its band is legal only where it merges with the bands of its neighbours.

The tap and fill cells have no logic. Their Liberty entries give area and supply pins only, marked `dont_use` and `dont_touch`, and their Verilog modules are empty.
