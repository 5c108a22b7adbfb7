# ahv_rx_1 receiver study

ahv_rx_1 keeps the front end of "Wide Voltage Input Receiver with Hysteresis Characteristic to Reduce Input Signal Noise Effect" (section II, Fig. 3) on the kit's hv devices, with its feedback device moved to the source of the first stage's pull-down, and follows it with a differential restore stage on VDD and an output inverter. This note gives the front end, the sizing chosen on the hand-written schematic, the sweep behind it, the signed-off figures at every study point on the extracted netlist beside the schematic's, the nhyst fault and the paper's tables beside ours. The layout is described in the cell note (Cells, section "ahv_rx_1").

Unless a section names another run, the figures are from `signoff run signoff/rx.toml` of this change, on the netlist that `signoff` extracts from the cell's layout (report in `build/signoff/rx`). The schematic's figures beside them are from `signoff sim signoff/rx.toml dc tran impulse fmax stress --schematic --out build/rx_schematic` on the same points, and the sweep's from `python3 study/sweep.py -j 8` (table in `build/study/sweep/summary.md`), which runs on the schematic.

## Front end

The paper's nhyst pulls out1 down while out2 is high. Swept over the 198 study points, no sizing of it held v10 at -40 C and the hysteresis at 125 C together (variant "paper" below). On the falling sweep p1 works near its threshold and its current rises steeply with temperature, while nhyst, with the out2 level on its gate, is in strong inversion and hardly changes. The hysteresis at ff and 125 C was a tenth of that at ss and -40 C.

nhyst now feeds the source of the first stage's pull-down, as in a six-transistor Schmitt trigger. n1 is split into n1 over n1b with the node x between them, and nhyst (gate out1) lifts x while out1 is high. This raises v01 and leaves v10 at the trip point of p1 against the plain stack.

- nhyst and n1b are both NMOS near their threshold at the rising trip point, so the hysteresis follows temperature far less than the paper's. At the 1.08 V swing it falls from 0.144 V at -40 C to 0.120 V at 125 C at ff, and from 0.141 V to 0.113 V at sf, where the paper's front end fell to about a tenth. A stronger nhyst against n1b gives more hysteresis at 125 C but raises v01 past its limit at sf (variants "nhyst_stronger" and "n1b_narrower").
- nhyst's drain is on s2, the clamped supply of the second stage. On VDDL it would hold 3.3 V from drain to gate at the 3.3 V swing, and out1 and x undershoot ground when PAD falls, so it would see 3.3 V plus up to 0.44 V (x at -0.44 V at ss_3p0 and -40 C). On s1 its current loads the clamp of p1 and takes more than half the hysteresis at the swings from 1.5 V up (variant "nhyst_on_s1"). s2 feeds only p3, whose trip point hardly matters, and costs 0.03 V of hysteresis at 3.3 V against VDDL.
- p1 and p3 sit on their own sources, each in an island of its own, because on the VDDL island p1 is back-biased by up to 1.3 V and v10 of the paper's front end fell to 0.33 V at the 3.3 V swing.

## Chosen sizes

| device | W/L (um) | fingers | net at drain, gate, source |
|---|---|---|---|
| npass | 1.0/0.45 | 1 | in1, VDD, PAD |
| n2, n4 | 1.8/0.45 | 1 | VDDL, VDD, s1 and s2 |
| p1 | 2.0/0.40 | 2 | out1, in1, s1 (body s1) |
| n1 | 6.6/0.45 | 4 | out1, in1, x |
| n1b | 11.69/0.45 | 7 | x, in1, VSS |
| nhyst | 2.7/0.45 | 2 | s2, out1, x |
| p3 | 1.3/0.40 | 1 | out2, out1, s2 (body s2) |
| n3 | 0.7/0.45 | 1 | out2, out1, VSS |
| nr1, nr2 | 2.72/0.45, 2.54/0.45 | 2 | r and rb, out1 and out2, VSS |
| pr1, pr2 | 0.3/0.40 | 1 | rb and r, r and rb, VDD |
| ny, py | 1.44/0.45, 1.15/0.40 | 1 | Y, rb, VSS and VDD |

Every finger fits the template of a cell with islands and VDD PMOS: NMOS fingers up to 1.82 um (the NMOS gates keep pSD.j1 from the pSD band), island PMOS up to 1.89 um and VDD PMOS up to 2.23 um (below the well tie of their section). The sweep computes these from `tech/ahv_template.toml` as `ahvgen` draws them and refuses a wider finger.

We chose these sizes for the following reasons:

- At the 1.08 V and 1.2 V swings every device is near its threshold, so the trip point of the first stage moves only about 18 mV for each factor of e in the p1/n ratio (a hand estimate: nkT/2q, with n of about 1.4). The sweep agrees: p1 1.5 times wider raises the worst v10 at 1.08 V by 7 mV (variant "p1_wider"). The trip point is therefore set by the process rather than by the sizing, from 0.484 V at fs_3p0 and 125 C to 0.561 V at sf_3p6 and 25 C, and the hysteresis needed on top of it leaves a few mV under the v01 limit at sf. p1 and the stack were set for that room, and the rest of the sizing for delay.
- n1 carries out1's drain, so the stack's strength comes from n1b (11.69 um), which loads only x.
- p3, n3 and nhyst are kept small because out1 drives them. nr1 and nr2 are sized for the restore stage at 1.08 V, with loads of 0.3/0.40 that driven pull-downs overcome quickly.
- The sizes came from a coordinate search of our own on the schematic at the sweep's critical points (the dc rows at sf, fs, ff, ss and tt, the delay rows at ss and at sf_3p6, -40 C), checked at all 198 points by the sweep. The search script is not in the repository. The sweep's variants around the chosen point show the trade it found.

## Benches

| bench | what it does |
|---|---|
| `bench/rx/dc.sp` | PAD (an ideal source at a share of VDDL) swept from 0 to VDDL and back in 1000 steps each way. v01 and v10 are the PAD voltages where Y crosses VDD/2. The falling sweep starts from the high state, so a receiver that never returns has no falling crossing, and its run is void. |
| `bench/rx/tran.sp` | 77 MHz square wave with 125 ps ramps (100 ps from 10 to 90 %). Delays and the rise and fall times are taken in the second period, power over one whole period. |
| `bench/rx/impulse.sp` | Impulses of half the swing and of 1.65 V, 375 ps flat, so 500 ps wide at half height, each after 5 ns of steady level. |
| `bench/rx/fmax.sp` | One burst of 28 cycles from 80 MHz, each 10 % faster, up to 1.05 GHz. fmax is the rate of the last cycle before the first one that Y does not follow to within 10 % of both rails. |
| `bench/rx/stress.sp` | Two periods of PAD at 77 MHz on the 3.3 V swing. For every device, the largest gate-source, gate-drain and drain-source voltage over the transient, and the lowest levels of out1, x and r. |
| `bench/rx/dc_ramp.sp` | A slow ramp of PAD up and down (10 us each way), the second measure of the dc bench's thresholds. No row uses it. |

The dc and delay rows run at 11 corners (tt at 3.0, 3.3 and 3.6 V, and ss, ff, sf and fs at 3.0 and 3.6 V), at -40, 25 and 125 C and at the six swings, which gives 198 points. The stress rows run at the ten corners at 3.0 and 3.6 V and the three temperatures on the 3.3 V swing. The other rows run at each process at its own VDD (tt, sf and fs at 3.3 V, ss at 3.0 V, ff at 3.6 V), at the three temperatures and the swings from 1.2 V to 3.3 V, which gives 75 points.

### DC sweep against a slow ramp

The dc bench was compared with `bench/rx/dc_ramp.sp` on the paper's front end, before the source feedback (`signoff sim signoff/rx.toml dc dc_ramp --schematic --corner tt_3p3,ss_3p0 --at vddl=1.2,3.3 --at temp=25 --samples 0`). At tt the two agreed within 4.7 mV and crossed in the same order. At ss and the 3.3 V swing, v10 of the ramp was 30 mV lower, because the clamped supplies s1 and s2 recharge only through n2 and n4 in weak inversion. A dc v10 at the high swings can therefore be up to about 30 mV higher than that of a pad that toggles. The comparison was not repeated on the chosen front end.

## Sizing sweep

`python3 study/sweep.py` writes each variant of the schematic under `build/study/sweep/` and runs the dc and tran benches on it at all 198 points (`signoff sim ... --schematic --samples 0`). It reads every floor from `signoff/rx.limits.toml`. A variant is a set of changes to the chosen schematic: new sizes, new nets or devices. The first is the paper's own front end at the sizes of the earlier study, with its fingers split to fit the template (p1 6.0 um in 4, p3 4.0 um in 3, n2, n3 and n4 2.0 um in 2).

### Topologies

| variant | change against the chosen schematic | points missed of 198 (v01, v10, hysteresis, delay) | worst at 1.08 V: v01, v10, hysteresis (V), delay (ns) | worst delay at 1.2 V (ns) | worst hysteresis at 3.3 V (V) |
|---|---|---|---|---|---|
| paper | the paper's front end, nhyst on out1 | 0, 14, 167, 0 | 0.600, **0.296**, **0.026**, 1.78 | 1.56 | **0.033** |
| trial | the review's trial sizing, fingers split, nhyst 3.6/0.90 on VDDL | 0, 0, 0, 39 | 0.699, 0.496, 0.108, **3.08** | **2.49** | 0.267 |
| chosen | | 0, 0, 0, 7 | 0.699, 0.484, 0.112, **2.41** | 1.89 | 0.224 |
| nhyst_on_vddl | nhyst's drain on VDDL | 0, 0, 0, 7 | 0.699, 0.484, 0.112, **2.41** | 1.89 | 0.257 |
| nhyst_on_s1 | nhyst's drain on s1 | 0, 0, 135, 7 | 0.697, 0.484, **0.099**, **2.44** | 1.93 | **0.059** |
| p_feedback | p1 split over p1b with the node y, and a PMOS from y to VSS on out1, as in the other half of a six-transistor Schmitt trigger | 54, 38, 198, 198 | latched at 10 of 33 points | none | none |
| restore_in1_stack | nr2 in series with an NMOS on in1, so that rb is released as soon as PAD falls | 2, 0, 0, 45 | **0.718**, 0.484, 0.112, **6.51** | **2.88** | 0.224 |
| output_from_r | Y from r through two inverters | 0, 0, 0, 11 | 0.699, 0.484, 0.112, **2.52** | **2.08** | 0.224 |
| restore_weaker_loads | pr1 and pr2 0.3/0.60 | 0, 0, 0, 8 | 0.699, 0.484, 0.112, **2.44** | **2.05** | 0.224 |
| r_capacitor | an NMOS of 1.0/1.0 um from r to VSS, against the undershoot of r | 0, 0, 0, 15 | 0.699, 0.484, 0.112, **2.65** | **2.03** | 0.224 |
| r_keeper | an NMOS keeper of 0.3/1.0 um from r to VSS, its gate on rb | 0, 0, 0, 11 | 0.699, 0.484, 0.112, **2.79** | 1.96 | 0.224 |

Bold values miss their limits. The delay is the larger of the two edges. Y returned on every falling sweep of every variant but p_feedback, to at most 2e-7 of VDD at PAD = 0.

- The source feedback bought the hysteresis. The paper's front end misses it at 167 points and v10 at 14, and is the fastest (1.78 ns), because its p1 is three times wider against a plain n1.
- The trial sizing of the review meets every dc row but is 0.7 ns slower at 1.08 V than the chosen one. Its nhyst (3.6/0.90, 3.2 um2 of gate against 1.2 um2) and its n1 (9.0 um against 6.6 um) load out1 more.
- The pull-up of out1 was changed twice. A PMOS feedback on the pull-up side lowers v10 as nhyst raises v01, but it holds y about a threshold above ground while out1 is low, which leaves p1b almost no gate drive at the low swings, and the receiver latches at 30 points. nhyst on s1 shares p1's clamp and loses the hysteresis at the high swings.
- The restore stage was changed twice. Releasing rb from in1 makes the stage wait for in1 at the rising threshold, which moves v01 past its limit and slows the delay at 1.08 V to 6.5 ns. Taking Y from r moves the slow edge from the rise of rb to the rise of r and is 0.1 ns slower at 1.08 V.

### Sizes

| variant | change | points missed of 198 (v01, v10, hysteresis, delay) | worst at 1.08 V: v01, hysteresis (V), delay (ns) | worst delay at 1.2 V (ns) |
|---|---|---|---|---|
| p1_wider | p1 3.0 um | 0, 0, 13, 8 | 0.701, **0.105**, **2.43** | 1.88 |
| p1_narrower | p1 1.4 um | 0, 0, 0, 27 | 0.698, 0.118, **2.95** | **2.19** |
| n1_narrower | n1 4.8 um | 2, 0, 2, 7 | **0.703**, 0.109, **2.41** | 1.86 |
| n1b_narrower | n1b 8.4 um | 2, 0, 0, 7 | **0.705**, 0.121, **2.42** | 1.88 |
| nhyst_stronger | nhyst 3.4 um | 2, 0, 0, 7 | **0.704**, 0.121, **2.45** | 1.92 |
| nhyst_weaker | nhyst 2.0 um | 0, 0, 28, 7 | 0.694, **0.100**, **2.40** | 1.86 |
| nhyst_long | nhyst 5.4/0.90, the same W/L | 0, 0, 12, 28 | 0.690, **0.104**, **2.88** | **2.21** |

Every change of p1, the stack or nhyst that gains delay breaks v01 or the hysteresis at 1.08 V, and every change that gains dc margin costs delay. v10 keeps at least 0.47 V at 1.08 V in every variant of the source feedback, so its floor never binds. No variant, topology or sizing meets the delay at 1.08 V together with v01 and the hysteresis. The delay rows therefore stay binding and stand in `signoff/pending` with their best values. At 1.2 V the chosen sizing meets them with 0.11 ns to spare.

### Floors

The fixed floors at the 2.5 V and 3.3 V swings were set before the first sweep: v10 at least 0.5 V and the hysteresis at least 0.05 x VDDL (0.125 V and 0.165 V). That sweep, on the paper's front end, raised v10 there to 0.7 V, and the locked limits hold it. The hysteresis floors stay at 0.05 x VDDL. The chosen front end reaches 0.223 V and 0.224 V there, and v10 0.734 V and 0.741 V (fs_3p0, 125 C), 34 mV and 41 mV above the floor. The v10 floor of the 3.3 V mismatch row is still the fixed 0.5 V in the locked limits, so a row of `signoff/rx.toml` holds its samples at 0.7 V too.

## Results at the study points

### DC rows

Worst value of every dc row and its margin to the limit (`build/study/margins.md`):

| swing (V) | v01 (V), point, margin | v10 (V), point, margin | hysteresis (V), point, margin |
|---|---|---|---|
| 1.08 | 0.699, sf_3p0, -40 C, +3 mV | 0.484, fs_3p0, 125 C, +106 mV | 0.112, sf_3p6, 125 C, +4 mV |
| 1.2 | 0.764, sf_3p0, -40 C, +16 mV | 0.527, fs_3p0, 125 C, +107 mV | 0.127, sf_3p6, 125 C, +7 mV |
| 1.5 | 0.904, sf_3p0, -40 C, +71 mV | 0.622, fs_3p0, 125 C, +97 mV | 0.159, sf_3p6, 125 C, +9 mV |
| 1.8 | 1.022, ss_3p6, -40 C, +148 mV | 0.696, fs_3p0, 125 C, +66 mV | 0.185, sf_3p6, 125 C, +5 mV |
| 2.5 | 1.184, ss_3p6, 25 C, +516 mV | 0.734, fs_3p0, 125 C, +34 mV | 0.223, ff_3p0, 125 C, +98 mV |
| 3.3 | 1.193, ss_3p6, 25 C, +807 mV | 0.741, fs_3p0, 125 C, +41 mV | 0.224, ff_3p0, 125 C, +59 mV |

The extracted netlist adds capacitance and two resistors of the wiring, which a dc sweep does not see, and every dc row keeps the schematic's worst value within 1 uV.

The mismatch rows (30 samples at tt_3p3 and 25 C) all pass.

| swing (V) | v01 mean, sigma | v10 mean, sigma | hysteresis mean, sigma |
|---|---|---|---|
| 1.2 | 0.729 V, 2.5 mV | 0.575 V, 2.7 mV | 0.154 V, 1.5 mV |
| 3.3 | 1.100 V, 3.1 mV | 0.836 V, 3.3 mV | 0.264 V, 2.3 mV |

On the schematic the same rows gave sigmas of 3.6, 3.2 and 1.9 mV at 1.2 V and 4.9, 4.3 and 3.7 mV at 3.3 V (the run of the schematic named above). The extracted netlist holds every finger as a device of its own, and mismatch is drawn for each device, so its samples are other draws, and 30 samples give a sigma to about 13 %.

The margins at the low swings are thinner than three sigma of the mismatch at tt and 25 C: v01 at 1.08 V has 3 mV against 7.5 mV (three times 2.5 mV at 1.2 V), the hysteresis at 1.08 V and 1.8 V has 4 mV and 5 mV against 4.5 mV. No sizing of the sweep that meets every dc row has low-swing margins above three sigma, and the trial sizing of the review had 3 mV and 0 mV. A receiver at sf and a corner temperature with an unlucky pair of devices can therefore miss v01 or the hysteresis at 1.08 V by a few mV. Mismatch runs only at tt and 25 C, where the margins are 30 mV and more.

The operating point of 13 of the 258 dc runs converged only through ngspice's transient fallback, which sign-off notes. With PAD at 0, the clamp nodes s1 and s2 and the node x are held only by subthreshold current. Nine of those points were run again with 2000 steps each way, in a deck of ours outside the repository, and gave the same v01 and v10 within 1 mV.

### Delay and the other rows

| row | extracted worst | point | schematic worst | limit |
|---|---|---|---|---|
| delay, PAD rising to Y rising | 2.89 ns (miss, 19 points: 17 at 1.08 V, 2 at 1.2 V) | ss_3p6, 125 C, 1.08 V | 2.41 ns (7 points, all at 1.08 V) | 2 ns |
| delay, PAD falling to Y falling | 2.91 ns (miss, 25 points: 22 at 1.08 V, 3 at 1.2 V) | ss_3p6, 25 C, 1.08 V | 2.40 ns (6 points, all at 1.08 V) | 2 ns |
| delay at 1.2 V, either edge | 2.18 ns (PAD falling, 2.16 ns rising) | ss_3p0, 125 C, 1.2 V | 1.89 ns | 2 ns |
| impulse on a steady 1 | 7.0e-4 of VDD | ss_3p0, 125 C, 1.2 V | 2.9e-4 | 0.1 |
| impulse on a steady 0, 1.2 V to 1.8 V | 8.9e-6 of VDD | ss_3p0, 125 C, 1.5 V | 8.4e-6 | 0.1 |
| fmax | 368 MHz | ss_3p0, -40 C, 1.2 V | 404 MHz | 100 MHz |

At 1.08 V most of the delay lies after out1. out2 follows out1 through a second stage near its threshold, and the pull-downs of the restore stage, driven by about 1 V, must overcome its PMOS loads before the output inverter switches. The layout adds about 0.3 ns at 1.2 V and 0.5 ns at 1.08 V (section "Extracted against schematic"), so the delay rows now miss at 1.2 V as well. Of the stretch rows, v10 of at least 0.8 V at 3.3 V is missed at 10 of 33 points (0.741 V). The half-swing impulse on a steady 0 flips Y at 15 of the 30 points at 2.5 V and 3.3 V, because it reaches above v01 (at most 1.19 V there), and the 1.65 V impulse flips it at 70 of 75 points on a steady 0 and at 17 on a steady 1.

### Extracted against schematic

`python3 study/tables.py --schematic build/rx_schematic/spec/values.csv` pairs the two runs point by point (`build/study/points.csv`, every row at every study point) and gives, for each binding row, the largest shift and its share of the schematic's margin (`build/study/extraction.md`):

| row | schematic worst | extracted worst | largest shift, point | share of the margin |
|---|---|---|---|---|
| delay_rise | 2.409 ns | 2.888 ns | +0.488 ns, ss_3p6, 25 C, 1.08 V | 119 % |
| delay_fall | 2.401 ns | 2.908 ns | +0.511 ns, ss_3p6, -40 C, 1.08 V | 127 % |
| fmax | 404 MHz | 368 MHz | -166 MHz, tt_3p3, -40 C, 2.5 V | 54 % |
| stress_vgs, stress_vds | 4.181 V | 4.071 V | -0.153 V, sf_3p0, -40 C, 3.3 V | 17 % |
| stress_vgd | 4.115 V | 3.888 V | -0.236 V, ss_3p6, -40 C, 3.3 V | 29 % |
| every dc row (v01, v10, hysteresis) | | | within 1 uV | 0 % |
| impulse rows | | | +4.2e-4 of VDD at most | 0 % |
| mismatch rows, worst against worst | | | 3.3 mV at most (hysteresis_3p3_mismatch) | 4 % at most |

The shifts of more than 10 % of the margin have two causes.

- Delay and fmax: the wiring of out1 (6.4 fF in the extracted netlist) and in1 (7.4 fF). out1 rises through the weak p1 from a clamped supply, so its extra load adds directly to the slowest edge, and in1 charges through npass. With n1b between n1 and nhyst, as the cell was first drawn, out1 carried 8.9 fF and the delay at 1.2 V was 0.1 to 0.2 ns longer (Cells, section "ahv_rx_1").
- Device voltages: the same capacitance slows the edges of r and rb, so r undershoots less when rb falls (-0.43 V against -0.57 V on the schematic), and pr1 and pr2 see up to 0.24 V less. The rows still miss.

The mismatch rows are compared worst against worst, because a sample of one netlist is no sample of the other.

### Device voltages

| row | worst at VDD 3.0 V | worst at VDD 3.6 V | limit |
|---|---|---|---|
| largest gate-source voltage | 3.43 V, pr1 and pr2, fs_3p0, -40 C | 4.07 V, pr1 and pr2, ss_3p6, 25 C | 3.3 V |
| largest gate-drain voltage | 3.27 V, fs_3p0, -40 C (holds) | 3.89 V, pr1 and pr2, ss_3p6, 25 C | 3.3 V |
| largest drain-source voltage | 3.43 V, pr1 and pr2, fs_3p0, -40 C | 4.07 V, pr1 and pr2, ss_3p6, 25 C | 3.3 V |

The gate-source and drain-source rows miss at every point, the gate-drain row at the 15 points at VDD 3.6 V. The paragraphs below were measured on the schematic before the layout, and the extracted figures differ as the previous section gives.

- At VDD 3.6 V every device whose gate swings rail to rail on VDD sees 3.6 V (npass, nr1, nr2, pr1, pr2, ny and py), because the library's fast corner sets VDD to 3.6 V, as the kit's own I/O library does. No sizing of the receiver changes that.
- At VDD 3.0 V only pr1 and pr2 exceed 3.3 V. When PAD rises on the 3.3 V swing, out1 falls fast and turns nr1 off, so r is held by no device when rb falls a moment later, and rb couples r below ground through the gate of pr1, down to -0.57 V at ss_3p0 and -40 C. Two fixes were swept (variants "r_capacitor" and "r_keeper", with the stress bench run on each by `signoff sim signoff/rx.toml stress --schematic --samples 0 --corner tt_3p0,ss_3p0,ff_3p0,sf_3p0,fs_3p0 --at temp=-40,25,125 --at vddl=3.3`). An NMOS of 1.0/1.0 um from r to VSS brings the worst at VDD 3.0 V to 3.38 V and the delay at 1.2 V to 2.03 ns, a miss. An NMOS keeper of 0.3/1.0 um from r to VSS with its gate on rb holds r near ground while rb falls and keeps every device within 3.26 V at VDD 3.0 V, but the delay at 1.2 V becomes 1.96 ns and at 1.08 V 2.79 ns. The keeper would leave 40 ps at 1.2 V for the layout's wiring, so we kept the 0.11 ns of the chosen sizing and left the stress rows open at VDD 3.0 V. `ahv_lsup_1` has the same core and was not measured for this.
- Every other device stays within 3.3 V at VDD 3.0 V, nr1 closest with 3.26 V (out1 undershoots to -0.28 V while r is high). nhyst sees at most 2.60 V on s2, where on VDDL it would see 3.3 V less the undershoot of x.

The bench agrees with two hand checks at tt_3p0 and 25 C: npass reports exactly VDD (gate on VDD, source on PAD at 0 V), and pr1 reports 3.494 V, which is VDD less the lowest level of r that the same run measures on its own (-0.494 V).

A hand calculation of the power from VDD at tt_3p3, 25 C and the 1.2 V swing: charging 50 fF to 3.3 V at 77 MHz takes 50 fF x (3.3 V)^2 x 77 MHz = 42 uW of the 72.4 uW measured on the extracted netlist (66.9 uW on the schematic), and the rest charges r, rb, the wiring and the gates of the output inverter and feeds the contention in the restore stage, so the figure is neither halved nor doubled.

### The front end without nhyst

`study/test_schematic.py` removes nhyst from a copy of the schematic and runs the dc bench at tt_3p3, 25 C and the 1.2 V and 3.3 V swings. v01 and v10 are still measured and the hysteresis falls below 0.1 x VDDL at both swings, while the chosen schematic keeps the floors there.

## The nhyst contact fault

`tests/faults/rx_nhyst_contact.patch` is a deliberate test bug. In a copy of the project it makes the generator draw every drain column of nhyst without its contacts and opens nhyst's drain in the schematic, so that lvs still matches (DR-20 in the project's review table). nhyst's two fingers share one drain diffusion on s2, so its 4 contacts go.

- The faults item of the run of this change rebuilt `ahvgen` in the copy, remade `ahv_rx_1` and ran `hysteresis_1p2` alone: every one of its 33 points missed, with 0 to 2.3 mV against the floor of 0.12 V.
- Its own test (`tests/faults/test_rx_nhyst_contact.py`, `make test`) found that a KLayout XOR of the two layouts shows the 4 contacts of that column removed and nothing else, that the extracted netlists differ only in nhyst's drain, which is on a net of its own, and that at tt_3p3, 25 C and the 1.2 V swing v01 and v10 are both 0.573 V, a hysteresis of 0 against 0.155 V of the clean cell.

Without the tap in the configuration, `signoff` left the substrate of the extracted receiver on a node of its own (`well_0_0_dw`), which only capacitance held. At tt_3p3, 25 C and 1.2 V v10 fell to 0.418 V and the hysteresis rose to 0.278 V, and the faulted cell kept 0.138 V of hysteresis, so the fault would have passed its row there. `signoff/rx.toml` now names `ahv_tap_1`, as `signoff/ls.toml` does, and the extracted dc rows equal the schematic's.

## Run time

In the CI run of ffe761f on a clean clone pinned to 2 cores, the stage `signoff rx` took 892 s: 829 s for the spec rows on the extracted netlist, 61 s for the fault (the build of `ahvgen` in the copy and the 33 dc runs of `hysteresis_1p2`) and 23 s for drc. With the same benches it took 909 s in the CI run of 6444340 and 951 s in that of 39ad795, 9 s and 51 s over the 15 minutes allowed. `make test` took 1789, 1816 and 1950 s. The schematic's run took 521 s in CI before the layout. By the run folders' times in the second run, the spec rows took these core-seconds:

| bench | runs | core-seconds |
|---|---|---|
| dc | 258 (60 of them mismatch samples) | 584 |
| fmax | 75 | 456 |
| tran | 228 | 378 |
| impulse | 75 | 181 |
| stress | 30 | 47 |

So the run sits at the limit. We tried two cuts that drop no point and took neither.

- A burst of 26 cycles from 96.8 MHz (just below the 100 MHz limit) in place of 28 from 80 MHz shortens the fmax transient by 18 %, but it saved only 2 % of the bench's core-seconds (445 against 456, `signoff sim signoff/rx.toml fmax --samples 0` on 6 cores), because the fast cycles at the end of the burst take the time, and it moved fmax at two points (953 to 788 MHz at sf_3p3, -40 C, 2.5 V).
- The dc sweep at 500 steps each way in place of 1000 saved 42 % of the dc bench (338 core-seconds against 584 for its 198 runs without mismatch, `signoff sim signoff/rx.toml dc --samples 0`), but it moved v01, v10 and the hysteresis by up to one step (3.3 mV at the 3.3 V swing), because Y jumps between two points of the sweep. At 1.08 V that would be up to 2.2 mV against margins of 3 and 4 mV.

The cut we propose is to end the fmax transient once Y has missed a cycle, since the cycles past the receiver's fmax (368 to 1049 MHz) are the costly part of the bench and decide nothing. It needs a stop condition in the deck that ngspice can evaluate during the transient, which we have not written. Until then the run time stands in `signoff/pending`. The study tests of `make study` add about 7 s for their two simulations, and the fault's own test 37 s, most of it the build of `ahvgen` in its copy.

## The paper beside ours

`make study` turns the values of the last sign-off run, on the extracted netlist, into the tables below (`build/study/paper_tables.md`) and draws the hysteresis loop at every swing at tt, 3.3 V and 25 C (`build/study/loop_swing_*.svg`). The tables are from the run named at the top of this note. They are not pass marks. Our figures are at tt, VDD = 3.3 V and 25 C, at the swing nearest the paper's (1.08 V beside 0.9 V, 3.3 V beside 5 V), and Tables 5 to 7 take each process at the VDD nearest 3.3 V, the lower on a tie. The paper's power is in mW and without its comparator, ours in uW for the whole cell.

### Table 1: rise and fall time and average power (77 MHz, 50 fF)

| paper swing (V) | paper rise (ps) | paper fall (ps) | paper power (mW) | our swing (V) | our rise (ps) | our fall (ps) | our power from VDD (uW) | our power from VDDL (uW) |
|---|---|---|---|---|---|---|---|---|
| 0.9 | 447.82 | 558.72 | 4.6 | 1.2 | 673 | 290 | 72.4 | 5.43 |
| 1.2 | 344.41 | 378.86 | 7.9 | 1.2 | 673 | 290 | 72.4 | 5.43 |
| 1.5 | 260.05 | 263.62 | 8.4 | 1.5 | 665 | 289 | 67.5 | 9 |
| 1.8 | 251.56 | 244.72 | 8.6 | 1.8 | 663 | 288 | 67 | 13.9 |
| 2.5 | 244.05 | 239.94 | 9.07 | 2.5 | 663 | 288 | 68 | 31.7 |
| 3.3 | 231.42 | 224.63 | 9.2 | 3.3 | 663 | 288 | 67.9 | 42.1 |
| 5.0 | 223.16 | 217.27 | 9.4 | 3.3 | 663 | 288 | 67.9 | 42.1 |

### Table 2: highest frequency

| paper swing (V) | paper (MHz) | our swing (V) | ours (MHz) |
|---|---|---|---|
| 0.9 | 143 | 1.2 | 489 |
| 1.2 | 344 | 1.2 | 489 |
| 1.5 | 500 | 1.5 | 651 |
| 1.8 | 500 | 1.8 | 716 |
| 2.5 | 500 | 2.5 | 716 |
| 3.3 | 500 | 3.3 | 716 |
| 5.0 | 500 | 3.3 | 716 |

### Table 3: hysteresis

| paper swing (V) | paper (V) | our swing (V) | ours (V) |
|---|---|---|---|
| 0.9 | 0.37 | 1.08 | 0.14 |
| 1.2 | 0.406 | 1.2 | 0.155 |
| 1.5 | 0.459 | 1.5 | 0.194 |
| 1.8 | 0.544 | 1.8 | 0.221 |
| 2.5 | 0.98 | 2.5 | 0.263 |
| 3.3 | 1.045 | 3.3 | 0.264 |
| 5.0 | 1.06 | 3.3 | 0.264 |

### Table 4: noise margins

| paper swing (V) | paper NML (V) | paper NMH (V) | our swing (V) | our NML (V) | our NMH (V) |
|---|---|---|---|---|---|
| 0.9 | 0.474 | 0.796 | 1.08 | 0.666 | 0.555 |
| 1.2 | 0.622 | 0.984 | 1.2 | 0.729 | 0.626 |
| 1.5 | 0.785 | 1.174 | 1.5 | 0.866 | 0.827 |
| 1.8 | 0.958 | 1.386 | 1.8 | 0.975 | 1.05 |
| 2.5 | 1.256 | 2.224 | 2.5 | 1.09 | 1.67 |
| 3.3 | 1.285 | 3.06 | 3.3 | 1.1 | 2.47 |
| 5.0 | 1.3 | 4.76 | 3.3 | 1.1 | 2.47 |

### Table 5: hysteresis (V) at five corners, 25 C

| paper swing (V) | paper FF | paper FS | paper TT | paper SS | paper SF | our swing (V) | our FF | our FS | our TT | our SS | our SF |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.9 | 0.344 | NC | 0.37 | 0.389 | 0.303 | 1.08 | 0.136 (ff_3p0) | 0.15 (fs_3p0) | 0.14 (tt_3p3) | 0.147 (ss_3p0) | 0.13 (sf_3p0) |
| 3.3 | 0.892 | 1.07 | 1.045 | 1.176 | 0.995 | 3.3 | 0.241 (ff_3p0) | 0.264 (fs_3p0) | 0.264 (tt_3p3) | 0.261 (ss_3p0) | 0.241 (sf_3p0) |
| 5.0 | 0.828 | 1.002 | 1.06 | 1.131 | 0.951 | 3.3 | 0.241 (ff_3p0) | 0.264 (fs_3p0) | 0.264 (tt_3p3) | 0.261 (ss_3p0) | 0.241 (sf_3p0) |

### Table 6: NML (V) at five corners, 25 C

| paper swing (V) | paper FF | paper FS | paper TT | paper SS | paper SF | our swing (V) | our FF | our FS | our TT | our SS | our SF |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.9 | 0.477 | X | 0.474 | 0.474 | 0.532 | 1.08 | 0.65 (ff_3p0) | 0.64 (fs_3p0) | 0.666 (tt_3p3) | 0.678 (ss_3p0) | 0.691 (sf_3p0) |
| 3.3 | 1.323 | 1.23 | 1.285 | 1.26 | 1.343 | 3.3 | 0.998 (ff_3p0) | 1.01 (fs_3p0) | 1.1 (tt_3p3) | 1.06 (ss_3p0) | 1.05 (sf_3p0) |
| 5.0 | 1.345 | 1.248 | 1.3 | 1.271 | 1.358 | 3.3 | 0.998 (ff_3p0) | 1.01 (fs_3p0) | 1.1 (tt_3p3) | 1.06 (ss_3p0) | 1.05 (sf_3p0) |

### Table 7: NMH (V) at five corners, 25 C

| paper swing (V) | paper FF | paper FS | paper TT | paper SS | paper SF | our swing (V) | our FF | our FS | our TT | our SS | our SF |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.9 | 0.767 | X | 0.796 | 0.815 | 0.671 | 1.08 | 0.566 (ff_3p0) | 0.59 (fs_3p0) | 0.555 (tt_3p3) | 0.549 (ss_3p0) | 0.519 (sf_3p0) |
| 3.3 | 2.869 | 3.14 | 3.06 | 3.216 | 2.952 | 3.3 | 2.54 (ff_3p0) | 2.55 (fs_3p0) | 2.47 (tt_3p3) | 2.5 (ss_3p0) | 2.49 (sf_3p0) |
| 5.0 | 4.483 | 4.754 | 4.76 | 4.86 | 4.593 | 3.3 | 2.54 (ff_3p0) | 2.55 (fs_3p0) | 2.47 (tt_3p3) | 2.5 (ss_3p0) | 2.49 (sf_3p0) |

### Table 8: the proposed receiver at the 3.3 V swing

| figure | paper | ours (tt, 3.3 V, 25 C) | JEDEC window at 3.3 V |
|---|---|---|---|
| hysteresis (V) | 1.045 | 0.264 | at most 1.2 |
| v01 (V) | 1.285 | 1.1 | at most VIH, 2 |
| v10 (V) | 0.24 | 0.833 | at least VIL, 0.8 |
| NML (V) | 1.285 | 1.1 |  |
| NMH (V) | 3.06 | 2.47 |  |
| highest frequency (MHz) | 500 | 716 |  |
| average power | 9.2 mW | 67.9 uW from VDD, 42.1 uW from VDDL |  |

At the 3.3 V swing our hysteresis is 0.264 V against the paper's 1.045 V. Both our thresholds stay inside the JEDEC window: v01 is 1.10 V against a VIH of 2.0 V and v10 0.833 V against a VIL of 0.8 V. The paper's v10 there is 0.24 V (from its Table 4), below the VIL. Our hysteresis at the high swings is bounded by v10 above VIL at fs and 125 C, and by v01, which the clamp of the first stage holds near 1.2 V. The paper also gives its loops at its five process corners without the -40 C and 125 C extremes that set our worst cases.

## Locking

`signoff/rx.limits.toml` is locked. The run ends `SIGNOFF OPEN`, with the delay rows, the device-voltage rows and the tap's lvs (a row of the tool's) on the pending list.
