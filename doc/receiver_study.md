# ahv_rx_1 receiver study

ahv_rx_1 is the front end of "Wide Voltage Input Receiver with Hysteresis Characteristic to Reduce Input Signal Noise Effect" (section II, Fig. 3) on the kit's hv devices, followed by a differential restore stage on VDD and an output inverter. This note gives the sizing chosen on the hand-written schematic, the sweep behind it, the signed-off figures at every study point and the paper's tables beside ours. The cell has no layout yet, so every figure here is from the schematic, `cells/ahv_rx_1/ahv_rx_1.spice`, which the generator and the characteriser pass over until its symbolic layout exists.

## Chosen sizes

| device | W/L (um) | fingers | body | role |
|---|---|---|---|---|
| npass | 1.0/0.45 | 1 | VSS | clamps in1 |
| n2, n4 | 2.0/0.45 | 1 | VSS | clamp s1 and s2 |
| p1 | 6.0/0.40 | 2 | s1, own island | first inverter |
| n1 | 3.0/0.45 | 2 | VSS | first inverter |
| nhyst | 0.3/1.5 | 1 | VSS | hysteresis feedback from out2 |
| p3 | 4.0/0.40 | 2 | s2, own island | second inverter |
| n3 | 2.0/0.45 | 1 | VSS | second inverter |
| nr1, nr2 | 3.6/0.45 | 2 | VSS | restore pull-downs, gates out1 and out2 |
| pr1, pr2 | 0.4/0.60 | 1 | VDD | cross-coupled loads |
| ny, py | 1.2/0.45, 2.2/0.40 | 1 | VSS, VDD | output inverter |

We chose these sizes for the following reasons:

- p1 and p3 sit on their own sources. On the VDDL island, p1 is back-biased by VDDL - s1 (about 1.3 V at ss, VDD = 3.0 V and the 3.3 V swing), and v10 fell to 0.33 V at the 3.3 V swing (ss_3p0, -40 C). On its own source v10 stays at 0.76 V or more at every point, and the worst delay drops from 1.94 ns to 1.79 ns. The price is two own NWell islands in the layout, about 6 sites.
- p1 and n1 are sized for delay. The reviewers' first stage (p1 8/0.45, n1 0.5/1) gave a rising delay of 3.9 ns at the 1.08 V swing (tt, 125 C), mostly while n1 discharged out1. At low swings both devices are near threshold, so their ratio hardly moves v01 (p1 1.5 times wider raises the worst v01 at 1.08 V by 14 mV), and n1 could be made short and wide.
- nhyst 0.3/1.5 balances two rows that no sizing holds together, v10 at -40 C and the hysteresis at 125 C. The section "Sizing sweep" gives the trade.
- The restore stage has the up shifter's core with pull-downs 3.6 um instead of 2.4 um and loads 0.4 um instead of 0.3 um wide. This is 0.1 ns faster at the 1.08 V swing (ss, 125 C), and the pull-downs still win at sf, -40 C and VDD = 3.6 V.

## Benches

| bench | what it does |
|---|---|
| `bench/rx/dc.sp` | PAD (an ideal source at a share of VDDL) swept from 0 to VDDL and back in 1000 steps each way. v01 and v10 are the PAD voltages where Y crosses VDD/2. The falling sweep starts from the high state, so a receiver that never returns has no falling crossing, and its run is void. |
| `bench/rx/tran.sp` | 77 MHz square wave with 125 ps ramps (100 ps from 10 to 90 %). Delays and the rise and fall times are taken in the second period, power over one whole period. |
| `bench/rx/impulse.sp` | Impulses of half the swing and of 1.65 V, 375 ps flat, so 500 ps wide at half height, each after 5 ns of steady level. |
| `bench/rx/fmax.sp` | One burst of 28 cycles from 80 MHz, each 10 % faster, up to 1.05 GHz. Cycle k counts as followed when Y's k-th rise past 90 % of VDD and its k-th fall below 10 % come after PAD's k-th edges, before PAD's edges two cycles later, and in turn. fmax is the rate of the last cycle before the first one missed. |
| `bench/rx/dc_ramp.sp` | A slow ramp of PAD up and down (10 us each way), the second measure of the dc bench's thresholds. No row uses it. |

The dc and delay rows run at 11 corners (tt at 3.0, 3.3 and 3.6 V, and ss, ff, sf and fs at 3.0 and 3.6 V), at -40, 25 and 125 C and at the six swings, which gives 198 points. The other rows run at each process at its own VDD (tt, sf and fs at 3.3 V, ss at 3.0 V, ff at 3.6 V), at the three temperatures and the swings from 1.2 V to 3.3 V, which gives 75 points. VDD is set by named corners rather than by `at`, so the transient runs of the delay rows and of the rise, fall and power rows are shared where their points meet.

### DC sweep against a slow ramp

Before the sweep, the dc bench was compared with `bench/rx/dc_ramp.sp` (`signoff sim signoff/rx.toml dc dc_ramp --schematic --corner tt_3p3,ss_3p0 --at vddl=1.2,3.3 --at temp=25 --samples 0`).

| point | dc v01 (V) | ramp v01 (V) | dc v10 (V) | ramp v10 (V) |
|---|---|---|---|---|
| tt_3p3, 25 C, 1.2 V swing | 0.6018 | 0.6062 | 0.5034 | 0.4995 |
| tt_3p3, 25 C, 3.3 V swing | 0.9356 | 0.9386 | 0.8894 | 0.8846 |
| ss_3p0, 25 C, 1.2 V swing | 0.6090 | 0.6225 | 0.4470 | 0.4434 |
| ss_3p0, 25 C, 3.3 V swing | 0.8696 | 0.8717 | 0.8036 | 0.7739 |

At tt the two agree within 4.7 mV, and the ramp crosses upward on its rising half and downward on its falling half, in the same order as the sweep. At ss and the 3.3 V swing, v10 of the ramp is 30 mV lower, and a ten times slower ramp still gives 0.775 V. In the transient the clamped supplies s1 and s2 sit 27 mV and 42 mV lower at the falling crossing than in the dc solution, because they recharge only through n2 and n4 in weak inversion. A dc v10 at the high swings can therefore be up to about 30 mV higher than that of a pad that toggles.

## Sizing sweep

`python3 study/sweep.py` writes each variant of the schematic under `build/study/sweep/` and runs the dc and tran benches on it at all 198 points (`signoff sim ... --schematic --samples 0`). Every variant changes one thing against the chosen sizing. The table gives the worst v10 and the worst hysteresis at each swing in volts, then the worst delay. The sweep ran with 2000 dc steps each way, which changes no threshold by more than 1 mV against the signed-off run. Y returned on every falling sweep of every variant, to at most 2e-7 of VDD at PAD = 0, so none of them latched. The script's own table, with the point of each worst value and Y's level after each falling sweep, is `build/study/sweep/summary.md`.

| variant | change | 1.08 V | 1.2 V | 1.5 V | 1.8 V | 2.5 V | 3.3 V | delay (ns) |
|---|---|---|---|---|---|---|---|---|
| chosen | | 0.296 / 0.028 | 0.378 / 0.026 | 0.591 / 0.025 | 0.719 / 0.026 | 0.756 / 0.034 | 0.763 / 0.033 | 1.79 |
| chosen_island | p1, p3 on the VDDL island | 0.295 / 0.029 | 0.377 / 0.026 | 0.584 / 0.025 | 0.705 / 0.029 | 0.552 / 0.043 | 0.328 / 0.051 | 1.94 |
| nhyst_weaker | nhyst 0.3/3.0 | 0.332 / 0.013 | 0.423 / 0.013 | 0.642 / 0.011 | 0.747 / 0.012 | 0.787 / 0.015 | 0.794 / 0.015 | 1.78 |
| nhyst_stronger | nhyst 0.6/1.5 | 0.238 / 0.055 | 0.309 / 0.050 | 0.486 / 0.049 | 0.607 / 0.053 | 0.611 / 0.070 | 0.628 / 0.069 | 1.85 |
| nhyst_strongest | nhyst 1.0/1.0 | 0.128 / 0.138 | 0.171 / 0.134 | 0.276 / 0.133 | 0.265 / 0.147 | 0.213 / 0.206 | 0.227 / 0.206 | 2.72 |
| nhyst_stronger_island | nhyst 0.6/1.5, VDDL island | 0.236 / 0.056 | 0.305 / 0.052 | 0.471 / 0.052 | 0.553 / 0.059 | 0.317 / 0.086 | 0.092 / 0.104 | 2.59 |
| p1_n1_smaller | p1 4.0/0.40, n1 2.0/0.45 | 0.296 / 0.033 | 0.378 / 0.031 | 0.591 / 0.030 | 0.733 / 0.032 | 0.777 / 0.043 | 0.786 / 0.043 | 1.87 |
| p1_wider | p1 9.0/0.40 | 0.319 / 0.023 | 0.406 / 0.020 | 0.629 / 0.021 | 0.746 / 0.022 | 0.784 / 0.030 | 0.794 / 0.030 | 1.80 |
| clamps_wider | n2, n4 4.0/0.45 | 0.297 / 0.027 | 0.381 / 0.025 | 0.599 / 0.023 | 0.735 / 0.023 | 0.784 / 0.031 | 0.793 / 0.030 | 1.69 |
| restore_as_shifter | nr 2.4/0.45, pr 0.3/0.60 | 0.296 / 0.028 | 0.378 / 0.026 | 0.591 / 0.025 | 0.719 / 0.026 | 0.756 / 0.034 | 0.763 / 0.033 | 1.89 |

Counted over the 198 points against the final limits, v10 misses at 15 points and the hysteresis at 167 with the chosen sizing, 43 and 133 with nhyst 0.6/1.5, and 152 and 7 with nhyst 1.0/1.0 (which also misses the delay at 4 points).

The worst v10 is always at -40 C (ss or fs) and the worst hysteresis always at 125 C (ff). On the falling sweep p1 works near its threshold, so its current grows steeply with temperature, while nhyst, with out2 at VDDL on its gate, is in strong inversion and changes little. The hysteresis at 125 C is therefore a small fraction of that at -40 C, and the feedback that gives 0.1 x VDDL at ff and 125 C pushes v10 far below VIL at ss and -40 C. No sizing in the sweep meets the v10 and hysteresis rows together. Taken alone, v10 at 1.08 V and the hysteresis at 1.5 V and 1.8 V were met by no variant at all (best 0.332 V, 0.133 V and 0.147 V).

Among the sizings that leave at least 0.2 ns of the delay row for the layout's wiring, we chose the one with the smallest worst shortfall as a share of the swing. It misses v10 by 0.08 V at 1.08 V and the hysteresis by 0.15 V at 1.8 V (0.076 and 0.086 of the swing), where nhyst 0.6/1.5 misses v10 at 1.08 V by 0.14 V (0.13 of the swing). A weaker nhyst buys little v10 for half the hysteresis. This keeps the VIL side, because a v10 below VIL reads a valid low as a high, while a small hysteresis only narrows the noise margin. p1_n1_smaller has a slightly smaller worst shortfall (0.082 of the swing) but leaves only 0.13 ns of delay, and clamps_wider gives 0.1 ns less delay for wider clamps with nearly the same shortfall (0.087). Neither changes which rows fail.

### Floors

The fixed floors at the 2.5 V and 3.3 V swings were set before the sweep: v10 at least 0.5 V and the hysteresis at least 0.05 x VDDL (0.125 V and 0.165 V).

- v10 at 2.5 V and 3.3 V is raised to 0.7 V. The worst values are 0.756 V and 0.764 V (fs_3p0, -40 C), and the 56 mV left covers the dc-against-ramp difference above. At 2.5 V this is the JEDEC VIL.
- The hysteresis floors stay at 0.05 x VDDL. The chosen sizing reaches 0.034 V and 0.033 V, under the fixed floor at every point, and no sizing that keeps v10 reached them.

## Results at the study points

From `signoff run signoff/rx.toml` on the chosen schematic with the limits of this note (report in build/signoff/rx).

| swing (V) | worst v01 (V) | worst v10 (V) | worst hysteresis (V) |
|---|---|---|---|
| 1.08 | 0.597, sf_3p0, 125 C | 0.295, ss_3p0, -40 C (miss, at least 0.378) | 0.028, ff_3p0, 125 C (miss, at least 0.108) |
| 1.2 | 0.650, sf_3p6, 125 C | 0.379, ss_3p0, -40 C (miss, at least 0.42) | 0.025, ff_3p6, 125 C (miss, at least 0.12) |
| 1.5 | 0.776, sf_3p6, 125 C | 0.590, ss_3p0, -40 C | 0.024, ff_3p6, 125 C (miss, at least 0.15) |
| 1.8 | 0.892, sf_3p6, 125 C | 0.719, fs_3p0, -40 C | 0.027, ff_3p6, 125 C (miss, at least 0.18) |
| 2.5 | 1.041, sf_3p6, 125 C | 0.756, fs_3p0, -40 C | 0.035, ff_3p0, 125 C (miss, at least 0.125) |
| 3.3 | 1.058, sf_3p6, 125 C | 0.764, fs_3p0, -40 C | 0.033, ff_3p0, 125 C (miss, at least 0.165) |

| row | worst | point |
|---|---|---|
| delay, PAD rising to Y rising | 1.73 ns | ss_3p6, 125 C, 1.08 V |
| delay, PAD falling to Y falling | 1.79 ns | ss_3p0, 125 C, 1.08 V |
| impulse on a steady 1 | 2.6e-5 of VDD | sf_3p3, 125 C, 1.5 V |
| impulse on a steady 0, 1.2 V to 1.8 V | 3.2e-5 of VDD | ff_3p6, -40 C, 1.8 V |
| fmax | 404 MHz | ss_3p0, 125 C, 2.5 V |
| v01, 30 samples, 1.2 V and 3.3 V | 0.610 V and 0.949 V | tt_3p3, 25 C |
| v10, 30 samples, 1.2 V and 3.3 V | 0.494 V and 0.879 V | tt_3p3, 25 C |
| hysteresis, 30 samples, 1.2 V and 3.3 V | 0.086 V and 0.043 V (both miss) | tt_3p3, 25 C |

The mismatch spread is small (sigma of 4 mV to 6 mV on v01 and v10), and the hysteresis rows miss in every sample because their nominal values already do (0.098 V and 0.046 V). Of the stretch rows, v10 at least 0.7 V at 2.5 V is met, and v10 at least 0.8 V at 3.3 V is missed at 5 points (0.764 V). The half-swing impulse on a steady 0 flips Y at 23 of the 30 points at 2.5 V and 3.3 V, as expected for an impulse above v01, and the 1.65 V impulse flips it at every point on a steady 0 and at 38 of the 75 points on a steady 1, all at the 1.8 V swing and below, where it takes PAD down to 0.15 V or under.

The power from VDD was checked by hand at tt_3p3, 25 C and the 1.2 V swing. Charging 50 fF to 3.3 V at 77 MHz takes 50 fF x (3.3 V)^2 x 77 MHz = 42 uW of the 70 uW measured, and the rest charges rb, r, the output inverter's gates and the contention in the restore stage, so the figure is neither halved nor doubled.

A burst check of fmax against a steady square wave at tt_3p3, 25 C and 1.2 V: the burst gives 788 MHz, and a steady wave keeps Y within 10 % of both rails at 750 MHz (low level 0.18 V) but not at 830 MHz (0.55 V).

### Rows not met

Every binding row stands on the schematic and is listed in `signoff/pending` until the layout exists. These schematic items miss and are listed with their worst value and point:

- v10 at 1.08 V and 1.2 V, at ss_3p0 and -40 C.
- The hysteresis at every swing, at ff and 125 C, and at 1.5 V and above at every point.
- The hysteresis mismatch rows at 1.2 V and 3.3 V, in every sample.

## Run time

`signoff run signoff/rx.toml` pinned to 2 cores (`taskset -c 0,1`) took 6 min 35 s, of which the spec check took 394 s and every other check under a second. A second run, with a sweep of ours running on a third core, took 7 min 13 s (spec 432 s). In a whole CI run of a clean clone pinned to 3 cores, the stage `signoff rx` took 261 s, and pinned to 2 cores, with the study merged into the library, 456 s. CI allows the stage 8 minutes. The first version of the dc bench, with 2000 steps each way, took 9 min 14 s (spec 552 s), so the steps were halved, and no point was dropped. The run holds 258 dc runs (60 of them mismatch samples), 228 transient, 75 impulse and 75 burst runs. The burst runs cost about 3.3 s each, the dc runs about 1 s.

## The paper beside ours

`make study` turns the values of the last sign-off run into the tables below (`build/study/paper_tables.md`) and draws the hysteresis loop at every swing at tt, 3.3 V and 25 C (`build/study/loop_swing_*.svg`). The tables are from the run named in "Results at the study points". They are not pass marks. Our figures are at tt, VDD = 3.3 V and 25 C, at the swing nearest the paper's (1.08 V beside 0.9 V, 3.3 V beside 5 V), and Tables 5 to 7 take each process at the VDD nearest 3.3 V, the lower on a tie. The paper's power is in mW and without its comparator, ours in uW for the whole cell.

Table 1 of the paper, rise and fall time and average power at 77 MHz and 50 fF:

| paper swing (V) | paper rise (ps) | paper fall (ps) | paper power (mW) | our swing (V) | our rise (ps) | our fall (ps) | our power from VDD (uW) | our power from VDDL (uW) |
|---|---|---|---|---|---|---|---|---|
| 0.9 | 447.82 | 558.72 | 4.6 | 1.2 | 382 | 361 | 70.3 | 4.82 |
| 1.2 | 344.41 | 378.86 | 7.9 | 1.2 | 382 | 361 | 70.3 | 4.82 |
| 1.5 | 260.05 | 263.62 | 8.4 | 1.5 | 364 | 361 | 68.1 | 7.72 |
| 1.8 | 251.56 | 244.72 | 8.6 | 1.8 | 361 | 360 | 68.2 | 11.6 |
| 2.5 | 244.05 | 239.94 | 9.07 | 2.5 | 361 | 361 | 70.4 | 25.2 |
| 3.3 | 231.42 | 224.63 | 9.2 | 3.3 | 361 | 361 | 70.3 | 33.6 |
| 5.0 | 223.16 | 217.27 | 9.4 | 3.3 | 361 | 361 | 70.3 | 33.6 |

Table 2 of the paper, highest frequency:

| paper swing (V) | paper (MHz) | our swing (V) | ours (MHz) |
|---|---|---|---|
| 0.9 | 143 | 1.2 | 788 |
| 1.2 | 344 | 1.2 | 788 |
| 1.5 | 500 | 1.5 | 716 |
| 1.8 | 500 | 1.8 | 651 |
| 2.5 | 500 | 2.5 | 651 |
| 3.3 | 500 | 3.3 | 592 |
| 5.0 | 500 | 3.3 | 592 |

Table 3 of the paper, hysteresis:

| paper swing (V) | paper (V) | our swing (V) | ours (V) |
|---|---|---|---|
| 0.9 | 0.37 | 1.08 | 0.13 |
| 1.2 | 0.406 | 1.2 | 0.0984 |
| 1.5 | 0.459 | 1.5 | 0.0465 |
| 1.8 | 0.544 | 1.8 | 0.0396 |
| 2.5 | 0.98 | 2.5 | 0.045 |
| 3.3 | 1.045 | 3.3 | 0.0462 |
| 5.0 | 1.06 | 3.3 | 0.0462 |

Table 4 of the paper, noise margins:

| paper swing (V) | paper NML (V) | paper NMH (V) | our swing (V) | our NML (V) | our NMH (V) |
|---|---|---|---|---|---|
| 0.9 | 0.474 | 0.796 | 1.08 | 0.547 | 0.663 |
| 1.2 | 0.622 | 0.984 | 1.2 | 0.602 | 0.697 |
| 1.5 | 0.785 | 1.174 | 1.5 | 0.724 | 0.823 |
| 1.8 | 0.958 | 1.386 | 1.8 | 0.831 | 1.01 |
| 2.5 | 1.256 | 2.224 | 2.5 | 0.926 | 1.62 |
| 3.3 | 1.285 | 3.06 | 3.3 | 0.936 | 2.41 |
| 5.0 | 1.3 | 4.76 | 3.3 | 0.936 | 2.41 |

Table 5 of the paper, hysteresis (V) at five corners, 25 C (NC: not created):

| paper swing (V) | paper FF | paper FS | paper TT | paper SS | paper SF | our swing (V) | our FF | our FS | our TT | our SS | our SF |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.9 | 0.344 | NC | 0.37 | 0.389 | 0.303 | 1.08 | 0.0713 (ff_3p0) | 0.138 (fs_3p0) | 0.13 (tt_3p3) | 0.191 (ss_3p0) | 0.123 (sf_3p0) |
| 3.3 | 0.892 | 1.07 | 1.045 | 1.176 | 0.995 | 3.3 | 0.0396 (ff_3p0) | 0.0495 (fs_3p0) | 0.0462 (tt_3p3) | 0.066 (ss_3p0) | 0.0462 (sf_3p0) |
| 5.0 | 0.828 | 1.002 | 1.06 | 1.131 | 0.951 | 3.3 | 0.0396 (ff_3p0) | 0.0495 (fs_3p0) | 0.0462 (tt_3p3) | 0.066 (ss_3p0) | 0.0462 (sf_3p0) |

Table 6 of the paper, NML (V) at five corners, 25 C (X: no value):

| paper swing (V) | paper FF | paper FS | paper TT | paper SS | paper SF | our swing (V) | our FF | our FS | our TT | our SS | our SF |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.9 | 0.477 | X | 0.474 | 0.474 | 0.532 | 1.08 | 0.539 (ff_3p0) | 0.512 (fs_3p0) | 0.547 (tt_3p3) | 0.553 (ss_3p0) | 0.583 (sf_3p0) |
| 3.3 | 1.323 | 1.23 | 1.285 | 1.26 | 1.343 | 3.3 | 0.853 (ff_3p0) | 0.833 (fs_3p0) | 0.936 (tt_3p3) | 0.87 (ss_3p0) | 0.886 (sf_3p0) |
| 5.0 | 1.345 | 1.248 | 1.3 | 1.271 | 1.358 | 3.3 | 0.853 (ff_3p0) | 0.833 (fs_3p0) | 0.936 (tt_3p3) | 0.87 (ss_3p0) | 0.886 (sf_3p0) |

Table 7 of the paper, NMH (V) at five corners, 25 C:

| paper swing (V) | paper FF | paper FS | paper TT | paper SS | paper SF | our swing (V) | our FF | our FS | our TT | our SS | our SF |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.9 | 0.767 | X | 0.796 | 0.815 | 0.671 | 1.08 | 0.612 (ff_3p0) | 0.706 (fs_3p0) | 0.663 (tt_3p3) | 0.718 (ss_3p0) | 0.62 (sf_3p0) |
| 3.3 | 2.869 | 3.14 | 3.06 | 3.216 | 2.952 | 3.3 | 2.49 (ff_3p0) | 2.52 (fs_3p0) | 2.41 (tt_3p3) | 2.5 (ss_3p0) | 2.46 (sf_3p0) |
| 5.0 | 4.483 | 4.754 | 4.76 | 4.86 | 4.593 | 3.3 | 2.49 (ff_3p0) | 2.52 (fs_3p0) | 2.41 (tt_3p3) | 2.5 (ss_3p0) | 2.46 (sf_3p0) |

Table 8 of the paper, the proposed receiver at the 3.3 V swing:

| figure | paper | ours (tt, 3.3 V, 25 C) |
|---|---|---|
| hysteresis (V) | 1.045 | 0.0462 |
| NML (V) | 1.285 | 0.936 |
| NMH (V) | 3.06 | 2.41 |
| highest frequency (MHz) | 500 | 592 |
| average power | 9.2 mW | 70.3 uW from VDD, 33.6 uW from VDDL |

Our hysteresis is far below the paper's because our v10 must stay above the JEDEC VIL (the paper's v10 at 3.3 V is 0.24 V, from its Table 4), and because the paper gives its loops at its five process corners without the -40 C and 125 C extremes that set our worst cases. Our v01 stays near 0.9 V to 1.06 V at the 2.5 V and 3.3 V swings, as the clamp holds s1 near VDD - Vtn.

## Locking

The sweep has set the floors, and the run ends `SIGNOFF OPEN`, with every miss on the pending list. The limits file `signoff/rx.limits.toml` is ready to be locked with these rows still binding. The v10 rows at 1.08 V and 1.2 V and every hysteresis row stay open until the front end is changed, which the delayed-threshold receiver of step 9 may do.
