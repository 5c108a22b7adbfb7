# across-hyst specification

across-hyst is a thick-oxide (3.3 V) standard-cell library for IHP SG13G2, built only from `sg13_hv_nmos` and `sg13_hv_pmos`, and its central cell is a wide-swing input receiver with hysteresis for a receiver test chip. The receiver front end is the circuit of "Wide Voltage Input Receiver with Hysteresis Characteristic to Reduce Input Signal Noise Effect" (section II, Fig. 3), moved to the kit's hv devices and re-sized for pad swings from 1.08 V to 3.3 V. Every cell is drawn by our generator on one row template (Row template), signed off with the kit's DRC and LVS, characterised on its extracted netlist and placed and routed by OpenROAD in a block.

## Supplies

| pin | nominal | use |
|---|---|---|
| VDD | 3.3 V | main supply of every cell, the receiver's fixed supply |
| VDDL | 1.2 V, or the pad swing | second supply, on its own rail. Low side of both level shifters, and the pad-swing supply of the receiver (1.08 V to 3.3 V) |
| VSS | 0 V | ground and substrate |

Every cell has all three ports. The paper names the supplies the other way round (its VCC is our VDD and its VDD is our VDDL). Where we quote one of its formulas, we write our name and give the paper's in parentheses.

## Library corners

The corners follow the kit's I/O library, whose Liberty files pair a 3.3 V and a 1.2 V supply.

| corner | process | VDD | VDDL | temp | Liberty |
|---|---|---|---|---|---|
| typ | tt | 3.3 V | 1.2 V | 25 C | `ahv_typ_3p3V_1p2V_25C.lib` |
| slow | ss | 3.0 V | 1.08 V | 125 C | `ahv_slow_3p0V_1p08V_125C.lib` |
| fast | ff | 3.6 V | 1.32 V | -40 C | `ahv_fast_3p6V_1p32V_m40C.lib` |

The Liberty holds NLDM delay and slew tables on one grid of input slew and load for the whole library (Characterisation, section "Table grid"), pin capacitance, leakage per state and internal energy, and for the flip-flop setup, hold and clock-to-Q. Delays are measured at 50 % and slews from 20 to 80 %, with a straight input ramp.

## Cells

| cell | function | pins | uses VDDL | step |
|---|---|---|---|---|
| ahv_inv_1 | Y = !A | A, Y | no | 1 |
| ahv_tap_1 | well and substrate ties | none | no | 1 |
| ahv_fill_1, _2, _4, _8 | filler | none | no | 1 |
| ahv_lsup_1 | Y = A, A on VDDL, Y on VDD | A, Y | yes, island | 4 |
| ahv_lsdn_1 | Y = A, A on VDD, Y on VDDL | A, Y | yes, island | 4 |
| ahv_rx_1 | Y = PAD, Schmitt, PAD swing VDDL, Y on VDD | PAD, Y | yes, islands | 5 |
| ahv_dff_1 | Q <= D on CLK rising | D, CLK, Q | no | 7 |
| ahv_buf_1, _2, _4 | Y = A | A, Y | no | 8 |
| ahv_inv_2, _4 | Y = !A | A, Y | no | 8 |
| ahv_tiehi_1, ahv_tielo_1 | constant 1, 0 | Y | no | 8 |
| ahv_isoand_1 | Y = A & EN, isolation cell | A, EN, Y | no | 8 |
| ahv_rxdt_1 | receiver with delayed threshold control | PAD, Y | yes, island | 9 |

The first release contains the receiver, both level shifters and the inverter, placed and routed in one block. The delayed-threshold receiver of step 9 follows "Low-Voltage-Signaling CMOS Receiver with Dynamic Threshold Control".

## Level shifters

`ahv_lsup_1` takes A on the VDDL swing and gives Y on VDD. An input inverter on VDDL (its PMOS in an island) makes INB from IN = A. IN and INB drive two hv NMOS pull-downs under cross-coupled hv PMOS loads on VDD, and an output inverter on VDD gives Y. When A falls, MN1 lets go of OUTB before OUT has fallen and turned MP1 on, so a keeper (MNK, an hv NMOS from OUTB to VSS with its gate on OUT) holds OUTB from VSS until then. Sign-off states the swing of A in `levels`, as it does for PAD of `ahv_rx_1`.

`ahv_lsdn_1` takes A on the VDD swing and gives Y on VDDL. An hv inverter on VDDL makes INB from A, and a second inverter on VDDL gives Y. Both PMOS sit in one island, and the internal nets are also named IN and INB. Y swings to VDDL only. Its Liberty pin is related to VDDL, the characteriser measures it against VDDL, sign-off states its swing in `levels` in terms of `vddl`, and in a block it drives only inputs on the VDDL swing.

### Up shifter at VDD = 3.6 V, VDDL = 1.08 V

`ahv_lsup_1` must switch with VDD = 3.6 V and VDDL = 1.08 V at every process corner (tt, ss, ff, sf, fs) and at -40, 25 and 125 C. The three library corners never pair these two supplies, yet this pair is the hardest case for the shifter. At sf and -40 C the pull-downs, with 1.08 V of gate drive, are at their weakest while the PMOS loads, with 3.6 V of gate drive, are at their strongest, so a shifter that passes the library corners can still stick.

The binding rows run on the extracted netlist at this supply pair, for all five process corners at the three temperatures (15 points). At every point Y must reach both output levels, within 10 % of VDD from each rail, and both delays (A rising to Y rising, A falling to Y falling), with 10 fF on Y and 100 ps input edges (10 to 90 %), must be at most 2 ns. The receiver's restore stage has the same kind of core, pull-downs driven by about 1 V under cross-coupled loads on VDD, and the receiver allows 2 ns from PAD to Y, so the shifter alone may not take more. A missing crossing fails the row.

## Isolation AND

`ahv_isoand_1` gives Y = A & EN on VDD. Its input A may come from a domain that is switched off, and while EN is low A can float at any level. With EN low, and with A held at VSS, VDD/2 or VDD, Y must stay below 10 % of VDD, and the current drawn from VDD must be at most 1 nA. The rows run on the extracted cell at the three library corners, each at -40, 25 and 125 C (`signoff/iso.toml`).

The 1 nA limit is leakage, with no path through the cell. A NAND input stage that A holds half on draws microamperes when nothing blocks it, so the limit catches a missing or misplaced series EN device by three orders of magnitude. At 1 nA a thousand isolated inputs stay under 1 uA. A further row, with EN and A high, must find Y within 10 % of VDD, so that a cell whose Y never rises cannot pass the others.

## Receiver

### Front end

The front end keeps the elements of the paper's circuit and its device names: the protecting pass NMOS, two inverter stages on clamped sources and one feedback device, nhyst. nhyst drives the source of the first stage's pull-down rather than its output, as in a six-transistor Schmitt trigger, so that the hysteresis holds from -40 to 125 C.

| device | type | drain | gate | source | body |
|---|---|---|---|---|---|
| npass | hv nmos | PAD | VDD | in1 | VSS |
| n2 | hv nmos | VDDL | VDD | s1 | VSS |
| p1 | hv pmos | out1 | in1 | s1 | s1, in an island of its own |
| n1 | hv nmos | out1 | in1 | x | VSS |
| n1b | hv nmos | x | in1 | VSS | VSS |
| nhyst | hv nmos | s2 | out1 | x | VSS |
| n4 | hv nmos | VDDL | VDD | s2 | VSS |
| p3 | hv pmos | out2 | out1 | s1 | s1, in p1's island |
| n3 | hv nmos | out2 | out1 | VSS | VSS |

npass clamps the inverter gate (in1), and n2 and n4 clamp the supply of both inverters (s1) and nhyst's drain (s2), to about VDD - Vtn. Both inverters therefore switch on the pad's own swing. v10 is the trip point of p1 against the stack of n1 and n1b. While out1 is high, nhyst lifts x and raises v01. nhyst and n1b are both NMOS near their threshold, so the hysteresis follows temperature far less than with the paper's nhyst on out1. The second inverter (p3 and n3) only drives nrc of the restore stage, so it is drawn small.

nhyst's drain is on s2, a clamped supply of its own. On VDDL it would hold 3.3 V from drain to gate and to source at the 3.3 V swing, and any undershoot of out1 or x would exceed the device rating. On s1 its current would load the clamp of p1 and cost more than half the hysteresis at the swings from 1.5 V up (ahv_rx_1 receiver study, section "Sizing sweep"). p3, which draws no current from s1 once out2 has settled, shares p1's source and island. The body of p1 sits on its own source, in an island of its own, because the sizing sweep of the paper's front end found v10 at the 3.3 V swing down to 0.33 V with the body on the VDDL island.

### Restore stage

The paper's second stage, an HBT comparator, is later work. In its place a split restore stage on VDD restores the swing. nra, driven by in1, and nrc, driven by out2, pull a down, and nrb, driven by out1, pulls b down, under cross-coupled hv PMOS loads on VDD. Two inverters on VDD take b to Y, which swings rail to rail on VDD whatever the pad swing, so the receiver is an ordinary row cell for static timing.

| device | type | drain | gate | source | body |
|---|---|---|---|---|---|
| nra | hv nmos | a | in1 | VSS | VSS |
| nrc | hv nmos | a | out2 | VSS | VSS |
| nrb | hv nmos | b | out1 | VSS | VSS |
| pra | hv pmos | a | b | VDD | VDD |
| prb | hv pmos | b | a | VDD | VDD |
| nka | hv nmos | a | Y | VSS | VSS |
| nyb, pyb | hv nmos, hv pmos | yb | b | VSS, VDD | VSS, VDD |
| ny, py | hv nmos, hv pmos | Y | yb | VSS, VDD | VSS, VDD |

When PAD rises, in1 turns nra on at once, so a falls without waiting for the first stage, and prb lifts b as soon as out1 has turned nrb off. When PAD falls, b falls through nrb once out1 has risen, without waiting for the second inverter. The loads are 0.3 um wide and 1.0 um (pra) and 0.8 um (prb) long, so that pull-downs driven by about 1 V win at VDDL = 1.08 V.

nrc makes the dc thresholds those of the front end. At v01 in1 is only about 0.7 V, and nra alone pulls a below VDD - 1 V against pra only from 0.73 to 0.90 V of in1, so without nrc b would float once out1 has turned nrb off, until the latch of pra and prb flipped on the currents of devices that are off. On the extracted netlist of the split form without nrc, v01 at 1.08 V missed its limit at one point in 198 (ahv_rx_1 receiver study, section "Restore stage"). out2 rises with out1's fall, and nrc then pulls a down as nr2 did in the differential stage.

Between PAD falling and b falling, in1 has already turned nra off and pra is still off, and nrc lets go when out2 falls, so a would be held by no device of the stage while b falls and couples it below VSS through pra's gate. nka holds a from VSS until Y has fallen, which happens only once b has passed both inverters, and pra then lifts a. A keeper with its gate on b lets go while b is still falling. nka is off while PAD is low, so it plays no part in the rising edge or in v01, and it does not add to the dc hysteresis.

### Device voltages

The process specification rates both thick-oxide devices at a V_GS of at most 3.3 V at 27 C, "for L_G >= 0,6 um" for the HV-NMOS (section 2.4) and "for L_G >= 0,5 um" for the HV-PMOS (section 2.5) ("SG13G2 Process Specification", Rev. 1.2). It gives no rating at shorter gates and no separate V_DS or V_GD maximum (its BVDSS of at least 5.3 V is a breakdown voltage, not a rating). Every device of every cell is therefore drawn at 0.60 um (NMOS) and 0.50 um (PMOS) or longer. The row template holds these lengths as the least that the generator draws (Row template, section "Device zones"), and the layout rules' minimum lengths of 0.45 and 0.40 um (Gat.a3, Gat.a4) are never used.

The rating is a maximum at the nominal 3.3 V supply, and we read it this way for real circuits:

- At every VDD, no device may see more than the larger of 3.3 V and VDD, plus 0.1 V, across any pair of its terminals, transients included. That is 3.4 V at VDD 3.0 and 3.3 V, and 3.7 V at VDD 3.6 V.
- No node may go past a rail, below VSS or above the highest supply, by more than 0.1 V.

The rail row catches a node that is left floating or coupled hard, and also a static stage whose output a fast input edge couples past a rail. The library's fast corner runs VDD at 3.6 V, as the kit's own I/O library does (`sg13g2_io_fast_1p32V_3p6V_m40C`), so every gate that swings on VDD sees 3.6 V there whatever the circuit. The hv model cards carry safe-operating-area parameters of 3.0 V (VGS_MAX, VGD_MAX, VDS_MAX), which are switched off (SWSOA = 0) and lie below the nominal supply. They are not limits of ours.

The stress benches toggle the input and report the largest gate-source, gate-drain and drain-source voltage of every device and the furthest excursion of every node past a rail, transients included. They run on the receiver (`bench/rx/tran.sp`, which also times it, `signoff/rx.toml`) and on both level shifters (`bench/ls/`, `signoff/ls.toml`) at every process at VDD 3.0, 3.3 and 3.6 V, and on the isolation AND (`bench/iso/iso_stress.sp`, `signoff/iso.toml`) at the library corners, and on the flip-flop when it is drawn. The inverters and buffers (`ahv_inv_1`, `_2` and `_4`, `ahv_buf_1`, `_2` and `_4`) have no stress bench of their own, so sign-off does not measure them. Driven by a library cell with a 100 ps input edge, they fail the rail row at every VDD and the device-voltage rows at VDD 3.3 and 3.6 V, and the miss is listed in `signoff/pending`.

## Receiver study

### Figures

We use the paper's definitions (section I, equations 3 and 4, and section III, Tables 3 to 7). The DC bench sweeps PAD from 0 to VDDL and back.

| figure | definition |
|---|---|
| v01 | PAD voltage where Y crosses VDD/2 on the rising sweep |
| v10 | PAD voltage where Y crosses VDD/2 on the falling sweep |
| hysteresis | v01 - v10 |
| nml | VIL - VOL, with VIL = v01 and VOL = 0 |
| nmh | VOH - VIH, with VIH = v10 and VOH = VDDL |

With these definitions the paper's 3.3 V figures agree with each other (1.285 - (3.3 - 3.06) = 1.045 V of hysteresis). A missing crossing is reported as a failed row, never as a zero.

### Benches

Every bench runs on the extracted netlist with 50 fF on Y and 100 ps input edges (10 to 90 %).

| bench | figures |
|---|---|
| `bench/rx/dc.sp` | v01, v10, hysteresis, nml, nmh |
| `bench/rx/tran.sp` | delays, rise and fall times of Y, average power from VDDL and from VDD, at 77 MHz |
| `bench/rx/fmax.sp` | highest toggle rate at which Y still reaches both rails within 10 %, from one run with a burst of rising rate |
| `bench/rx/impulse.sp` | an impulse of half the pad swing, 500 ps wide with 100 ps edges, on a steady 0 and on a steady 1, and the largest excursion of Y as a share of VDD |

The paper sizes the impulse as half of its pad-swing supply in section III.3 and as half of its fixed supply in its abstract. The binding rows use half the pad swing, and a second run at 1.65 V (half of our VDD) is a stretch row.

### Study points

VDD is not tied to the process in the study. The dc and delay rows run at both VDD = 3.0 V and VDD = 3.6 V at every process corner, so that each process meets both ends of the supply range.

| rows | process | VDD | temp | pad swing (VDDL) |
|---|---|---|---|---|
| dc, delay, device voltages | tt, ss, ff, sf, fs | 3.0 V and 3.6 V, and 3.3 V at tt | -40, 25, 125 C | 1.08, 1.2, 1.5, 1.8, 2.5, 3.3 V |
| rise and fall, power, fmax, impulse | tt, ss, ff, sf, fs | 3.3 V (tt, sf, fs), 3.0 V (ss), 3.6 V (ff) | -40, 25, 125 C | 1.2, 1.5, 1.8, 2.5, 3.3 V |
| mismatch (30 samples) | tt | 3.3 V | 25 C | 1.2 and 3.3 V, dc rows only |

Two cases need the wider dc and delay points.

- At fs, -40 C, VDD = 3.0 V and a 3.3 V swing, p1 has little gate drive and is back-biased from its VDDL island, while nhyst is fast. The front end can then latch, with Y never returning on the falling sweep.
- At sf, -40 C, VDD = 3.6 V and VDDL = 1.08 V, the slow NMOS of the restore stage, driven by about 1 V, must overcome fast PMOS loads with 3.6 V of gate drive.

### Binding limits

These hold at every study point of the row.

| row | swings | limit |
|---|---|---|
| v01 | all | at most VIH of the JEDEC level for that swing (0.65 x VDDL up to 1.8 V, 1.7 V at 2.5 V, 2.0 V at 3.3 V) |
| v10 | 1.08 to 1.8 V | at least VIL of that level (0.35 x VDDL) |
| v10 | 2.5, 3.3 V | at least 0.7 V, the floor set by the sizing sweep over the fixed 0.5 V |
| hysteresis | 1.08 to 1.8 V | at least 0.1 x VDDL |
| hysteresis | 2.5, 3.3 V | at least 0.05 x VDDL, raised to the floor set by the sizing sweep |
| impulse excursion on a steady 1 | all | at most 0.1 of VDD |
| impulse excursion on a steady 0 | 1.2, 1.5, 1.8 V | at most 0.1 of VDD |
| delay PAD to Y | all | at most 2 ns |
| fmax | all | at least 100 MHz |
| largest gate-source, gate-drain and drain-source voltage of any device, PAD toggling | all, at every process at VDD 3.0 and 3.6 V and at tt at 3.3 V | at most the larger of 3.3 V and VDD, plus 0.1 V (3.4 V at VDD 3.0 and 3.3 V, 3.7 V at VDD 3.6 V) |
| furthest excursion of any node below VSS or above the higher of VDD and VDDL, PAD toggling | all, at the same points | at most 0.1 V |

The mismatch rows hold the limits of the rows at their swing. v10 of the 3.3 V mismatch row is held at 0.7 V by a row of `signoff/rx.toml`, because the locked limits still give it the fixed 0.5 V.

The two fixed floors at 2.5 V and 3.3 V are set before the sizing sweep, and the sweep may only raise them. The v10 floor is a driver's 0.4 V low output level plus 0.1 V of margin, at every corner. The hysteresis floor of 0.05 x VDDL (0.125 V at 2.5 V, 0.165 V at 3.3 V) keeps a non-zero hysteresis at every swing. The first sizing sweep, on the paper's front end, raised the v10 floor to 0.7 V at both swings and found no sizing that kept the hysteresis floor together with v10, so the hysteresis floor stays at 0.05 x VDDL ("ahv_rx_1 receiver study", section "Floors").

Stretch rows are printed and do not gate the result:

- v10 at least 0.7 V at the 2.5 V swing and at least 0.8 V at the 3.3 V swing
- the impulse on a steady 0 at the 2.5 V and 3.3 V swings
- the 1.65 V impulse

The stretch rows cannot bind yet. At 2.5 V and 3.3 V the clamp holds the first stage's supply near VDD - Vtn (about 2.0 V at ss, 3.0 V and -40 C), so v01 stays between about 1.0 V and 1.2 V whatever the sizing, and an impulse of 1.25 V or 1.65 V on a steady 0 crosses it. v10 at fs and 125 C is the plain trip point of the first stage, about 0.74 V, below the 0.8 V of the stretch row. The delayed-threshold receiver of step 9 is meant to make the steady-0 impulse rows bind at every swing.

### Sizing sweep

The sizing sweep runs variants of the schematic at the same points as the dc and delay rows, and reads every floor from the locked limits. Its first variant is the paper's own front end, so that the study shows what the source feedback bought, and it also runs the other topologies tried for the pull-up of out1 and for the restore stage. It writes only fingers that fit the template, as the layout will draw them, and it checks that Y returns on the falling sweep at every point, because a feedback too strong for p1 leaves the receiver latched. The first sweep, on the paper's front end, set the v10 floors at 2.5 V and 3.3 V, never below the fixed floors above, and the limits were locked after it.

The paper's own tables are printed beside our figures in the receiver study note (ahv_rx_1 receiver study). They are not pass marks. The paper's thresholds (v10 = 0.24 V at 3.3 V, from section III.2, Table 4) lie below the JEDEC VIL, so our sizing trades some hysteresis for standard input levels.
