Design review
=============

Each row is a way the library or the receiver could fail, found by reading, hand calculation, short pre-layout ngspice runs or a trial run of the block flow. The fix of every row is now part of the specification, and no requirement was eased to make it. The last column names the test or sign-off item that covers the case. Where that item belongs to a part not built yet, the part stands in ``signoff/pending`` with its reason, and CI prints that list on every run.

.. list-table::
   :header-rows: 1
   :widths: 6 32 7 30 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Y of ``ahv_lsdn_1`` settles at VDDL (1.2 V at typ, 1.08 V at slow). With no stated swing, the logic check expects Y within 10 % of a VDD rail, and arcs measures at VDD/2, which Y never reaches. ``bias`` was also limited to cells with a second supply, although every cell has a VDDL port.
     - high
     - ``levels`` gives the swing of Y of ``ahv_lsdn_1`` in terms of ``vddl``, and ``bias = {VDDL = "vddl"}`` is set once in ``[library]``. The characteriser measures that Y against VDDL, its Liberty pin is related to VDDL, and in a block it drives only inputs on the VDDL swing.
     - ``[library] bias = {VDDL = "vddl"}`` is in ``signoff/ahv.toml``. The characteriser measures a pin against its related supply (``cargo test``, test ``rc_stage_on_vddl_is_measured_against_vddl``) and writes ``related_power_pin : VDDL`` for a pin on VDDL, input or output (``cargo test``, test ``each_pin_is_related_to_its_own_supply`` on the written Liberty, and ``the_committed_liberty_carries_every_attribute`` on the committed files against each cell's symbolic pins). ``ahv_lsdn_1`` has ``levels = {Y = ["0.1 * vddl", "0.9 * vddl"]}`` and passes logic, liberty and arcs in ``signoff run signoff/ahv.toml``, as the island test cell does in ``signoff run signoff/island.toml``. Its own load limit keeps Y within the slew ceiling (``cargo test``, tests ``unequal_load_limits_of_two_outputs_in_either_order`` and ``a_slew_just_past_the_ceiling_at_the_last_load_lowers_the_limit``).
   * - DR-2
     - A half-swing impulse on a steady 0 is 1.65 V at the 3.3 V swing. The clamp (n2) holds the first stage's supply near VDD - Vtn, so v01 stays below about 1.45 V even at extreme p1/n1 ratios. A pre-layout front end (p1 4 um, n1 1 um) flipped out2 to 2.1 to 2.8 V at tt, ss, ff and sf, and also at the 2.5 V swing. Slowing n1 enough to reject the impulse costs up to 1.65 ns of front-end delay at the 1.2 V swing, ss, 125 C, against the 2 ns delay row.
     - high
     - The steady-0 impulse row binds up to the 1.8 V swing and is a stretch row at 2.5 V and 3.3 V. The steady-1 row binds at every swing. The delayed-threshold receiver is meant to make the steady-0 rows bind everywhere.
     - The impulse rows of ``signoff run signoff/rx.toml`` (``bench/rx/impulse.sp``): the steady-1 row at every swing and the steady-0 row up to 1.8 V bind, the steady-0 rows at 2.5 V and 3.3 V are stretch rows. They hold the schematic now and the layout with the receiver cell.
   * - DR-3
     - The JEDEC window cannot be reached at the 2.5 V and 3.3 V swings. On the rising sweep nhyst is off, so v01 is the p1/n1 trip point. At ss, VDD = 3.0 V, -40 C the clamp gives s1 of about 2.0 V and p1 is back-biased by 1.3 V from its island. Every p1:n1 ratio that reached v01 = 1.13 V at the 3.3 V swing broke the v01 limit at 1.2 V (0.87 V against 0.78 V) and at 1.8 V (1.32 V against 1.17 V). With v10 at least 0.8 V, about 0.1 V of hysteresis would be left at 3.3 V. A rerun of the front-end deck at that corner also left the receiver latched at the 3.3 V swing, with no falling crossing.
     - high
     - JEDEC VIL and 0.1 x VDDL of hysteresis bind at 1.2, 1.5 and 1.8 V. v01 at most VIH binds at every swing. At 2.5 V and 3.3 V the v10 and hysteresis floors come from the sizing sweep, and the JEDEC VIL values there are stretch rows. The sweep checks that Y returns at every point, the dc bench reports a missing crossing as a failed row, and the limits are locked only after the sweep.
     - The sizing sweep (``study/sweep.py``, ahv_rx_1 receiver study, section "Sizing sweep") and the dc rows of ``signoff run signoff/rx.toml``, on the schematic. Y returned on every falling sweep at all 198 points of every variant but ``p_feedback``, which latched at 30 points and is counted so, and the dc bench fails a run with no crossing. With the source-feedback front end every v01, v10 and hysteresis row holds at all 198 points on the schematic, and on the extracted netlist with the same values (ahv_rx_1 receiver study, section "DC rows").
   * - DR-4
     - Power straps on Metal2 cross every row on the same 0.48 tracks the cells use, and the placer does not keep cells from under them. An island cell's VDDL jumper under a VDD strap gets the strap's Via1 and shorts VDD to VDDL, and other cell Metal2 within 0.21 breaks M2.b. The kit platform's power grid script would also put VDD on the top edge of R0 rows, where our VDDL rail runs.
     - high
     - No straps on Metal2 to Metal4 over the rows. Taps in fixed columns carry the via stacks, and vertical straps run on TopMetal1 over the tap columns only. VDDL is the primary power of the followpins (VSS and VDDL boundary rails), and VDD is the cells' own inner rail, continuous by abutment.
     - The routed item (the kit's DRC, main and maximal decks, and LVS of the block) of ``signoff run signoff/ahv.toml``, on the test block of ``make block``.
   * - DR-5
     - With 30 mismatch samples on every row and the full grid of points, each receiver bench runs 525 times. From measured pre-layout run times this is about 2,860 core-seconds, 24 min on 2 cores against 12 min planned, and CI would take about 67 min.
     - medium
     - Mismatch runs only on the dc rows, at 25 C and the 1.2 V and 3.3 V swings. tran, impulse and fmax run over the 75 corner points, and fmax comes from one run with a burst of rising rate, about 400 core-seconds in all. A whole run on 2 cores is timed before any limits file is locked, and CI prints each stage's time.
     - The stage times CI prints. ``signoff run signoff/rx.toml`` took 6 min 35 s pinned to 2 cores on the schematic, against 8 min planned, and 14 min 52 s, 15 min 9 s and 15 min 51 s in three CI runs on the extracted netlist with the nhyst fault, against 15 min (ahv_rx_1 receiver study, section "Run time", with the cut we propose).
   * - DR-6
     - n1 and nhyst share drain (out1) and source (VSS). With shared diffusion, deleting nhyst's drain contact either cuts n1's drain as well (out1 stuck high, Y never switches, v01 is not measured, and the run is void) or leaves a second contact that keeps nhyst connected (nothing fails).
     - medium
     - nhyst's drain diffusions are its own and carry their own contacts, and the patch removes exactly those contacts. In the source-feedback front end (DR-18) nhyst's drain is on s2 and its source on x, which it may share with n1 and n1b, and its drains are never shared with n4's source on s2. A test checks that the faulted receiver still switches and that its hysteresis falls below 0.1 x VDDL. The fault names the 1.2 V hysteresis row, which the clean design must pass.
     - ``study/test_schematic.py`` (``make study``): with nhyst removed from a copy of the schematic, v01 and v10 are still measured at tt_3p3, 25 C and the 1.2 V and 3.3 V swings, and the hysteresis falls below 0.1 x VDDL. In ``cells/ahv_rx_1/ahv_rx_1.toml`` nhyst is marked ``own_drains``, and ``ahvgen`` refuses a placement that shares one of its drains: generator tests ``a_drain_of_its_own_is_shared_only_when_not_marked`` and ``a_device_with_drains_of_its_own_shares_its_source`` (``cargo test``). The nhyst ``[[fault]]`` of ``signoff/rx.toml`` (``tests/faults/rx_nhyst_contact.patch``, DR-20) names the 1.2 V hysteresis row and is caught by the faults item of ``signoff run signoff/rx.toml``.
   * - DR-7
     - If the fault's ``build`` reruns the whole make, the characteriser meets an inverting ``ahv_lsup_1`` described as Y = A. Its A-rising to Y-rising measurement never completes and the build fails, which counts as no catch.
     - medium
     - A fault's ``build`` remakes only that cell's GDS and LEF with ``ahvgen``. The IN/INB swap is made in both the symbolic layout and the schematic, so LVS passes and logic fails.
     - The IN/INB ``[[fault]]`` of ``signoff/ahv.toml`` (``tests/faults/lsup_in_inb_swap.patch``), caught by the logic item. Its build runs ``ahvgen ahv_lsup_1`` alone. LVS of the patched cell passes (a copy of the tree at commit 808157d with the patch applied, ``target/release/ahvgen ahv_lsup_1``, then ``signoff run signoff/ahv.toml --only lvs``: 18 of 18 lvs items passed, pinned to 2 cores).
   * - DR-8
     - With the VDD band starting only at y = 5.04 in island cells, P+ Activ must lie within 5.35 to 6.41 while the VDD rail covers 5.66 to 6.10, and no 0.16 drain contact fits with 0.18 to the rail. A wire on track 1, 13 or 15 also sits 0.12 from a 0.44 rail, below M1.b, so only 11 tracks carry signals.
     - medium
     - The band in island cells starts at y = 4.62. VDD PMOS of island cells sit in full-height VDD NWell sections at least 1.8 from the island. The template states 11 signal tracks (2 to 12), and the generator's grid leaves out tracks 1, 13 and 15.
     - Generator test ``signal_tracks_skip_rail_neighbours`` (``cargo test``). The drc, lvs and lef items of ``ahv_lsup_1`` (VDD PMOS in a section beside its island) in ``signoff run signoff/ahv.toml``, and of the island test cell in ``signoff run signoff/island.toml``. Generator tests ``a_section_beside_the_island_lies_exactly_nw_b1_away_on_either_side`` and ``a_section_just_inside_nw_b1_of_the_island_is_refused``.
   * - DR-9
     - An island cell had no VDD NWell low at its side edges. A neighbour's P+ Activ 0.11 from the shared edge then loses its NWell enclosure (NW.c1 inside DigiBnd, 0.31), and the island cell's NMOS near the edge face the neighbour's band (NW.d1 inside DigiBnd). Sign-off also runs the kit's maximal deck, which tests both. Row ends fail the same way.
     - high
     - Every cell keeps the VDD NWell at both side edges from y = 2.52 up, at least 0.62 wide (NW.a). Islands lie at least 2.42 from both side edges. P+ Activ, and in our generator every Activ, keeps 0.31 from the side edges.
     - Generator tests ``side_edge_profile`` and ``island_cell_abuts_the_inverter`` (``cargo test``), on every cell and the island test cell (``tests/cases/ahv_test_island``) in both orders and mirrorings. The abutment items of ``signoff run signoff/ahv.toml`` (library cells, ``ahv_lsup_1`` included) and ``signoff run signoff/island.toml`` (the island test cell beside every library cell).
   * - DR-10
     - The three library corners never pair VDDL = 1.08 V with VDD = 3.6 V. At sf and -40 C the pull-downs of ``ahv_lsup_1``, with 1.08 V of gate drive, are at their weakest while its PMOS loads, with 3.6 V of gate drive, are at their strongest. A shifter that passes the three library corners can therefore stick.
     - high
     - ``ahv_lsup_1`` must switch at VDD = 3.6 V and VDDL = 1.08 V at tt, ss, ff, sf and fs and at -40, 25 and 125 C. Binding rows on the extracted netlist check both output levels and both delays at that supply pair for all 15 points (the specification, section "Up shifter at VDD = 3.6 V, VDDL = 1.08 V").
     - The 15-point rows of ``signoff run signoff/ls.toml`` on the extracted ``ahv_lsup_1``. The worst point is ss and 125 C, not sf and -40 C (Cells, section "ahv_lsup_1", "Binding rows after extraction").
   * - DR-11
     - The receiver study tied VDD to the process (3.0 V only at ss, 3.6 V only at ff) and started the swings at 1.2 V. At fs, -40 C, VDD = 3.0 V and the 3.3 V swing, p1 loses gate drive and gains back-bias against a fast nhyst, and the front end can latch. At sf, -40 C, VDD = 3.6 V and VDDL = 1.08 V, the slow NMOS of the restore stage, driven by about 1 V, must overcome fast PMOS at 3.6 V. Neither point was in the study.
     - high
     - The dc and delay rows run at VDD = 3.0 V and 3.6 V for every process corner, and a 1.08 V pad swing is added. The sizing sweep uses the same points (the specification, section "Study points"). The extra points count in the whole-run timing of DR-5.
     - The dc and delay rows of ``signoff run signoff/rx.toml``, which run at VDD = 3.0 V and 3.6 V at every process corner (and 3.3 V at tt), at -40, 25 and 125 C and at six swings from 1.08 V, on the schematic.
   * - DR-12
     - The v10 and hysteresis floors at the 2.5 V and 3.3 V swings were left wholly to the sizing sweep. A sweep could then lock a v10 at or below the 0.4 V low level of a driver, or a hysteresis near zero, and every row would still pass.
     - high
     - Fixed floors are set before the sweep, and the sweep may only raise them. v10 is at least 0.5 V (0.4 V plus 0.1 V of margin) at the 2.5 V and 3.3 V swings at every corner, and the hysteresis is at least 0.05 x VDDL at both swings. The stretch rows stay (the specification, section "Binding limits").
     - The v10 and hysteresis rows of ``signoff run signoff/rx.toml``. The sweep raised the v10 floor at 2.5 V and 3.3 V to 0.7 V. The hysteresis floors stay at 0.05 x VDDL, which no sizing that kept v10 reached.
   * - DR-13
     - Rows alternate R0 and MX, so a cell's top and bottom edges meet cells of the next row at any offset, and abutment pairs only side edges. The pSD band of ``ahv_inv_1`` reached the top edge over the full width. An inverter at R0 with its left edge at x and one in the row above with its right edge at x touched pSD at one corner, and the kit's DRC gave pSD.a and pSD.b there. A random abutted arrangement of the cells and an OpenROAD placement of a chain of 40 inverters both showed it.
     - high
     - Within half its space rule of the top or bottom edge, every layer is either a band drawn identically over the full width by every cell (rails, the VDD NWell at the top, ThickGateOx, DigiBnd, prBoundary) or absent. The pSD band ends at y = 6.565 (half of pSD.b below the top edge). ``ahvgen`` checks every cell against the rule before it writes a view (Row template, section "Shared top and bottom edges").
     - Generator tests ``every_cell_keeps_the_row_edge_rule``, ``psd_exactly_at_the_limit_passes_and_just_past_it_fails`` and ``cells_across_a_shared_edge_keep_their_space_at_every_offset`` (``cargo test``), the last over every pair of cells at every site offset across both edges. The routed items of ``signoff run signoff/ahv.toml`` and ``signoff run signoff/island.toml``, whose blocks place cells of neighbouring rows at the placer's own offsets.
   * - DR-14
     - The VDDL jumper of an island cell had its Via1 and Metal2 pad on the row edge, 0.145 into the row above. That is legal only where the mirrored copy of the same cell lands on it exactly. An island cell in the next row at another offset puts its jumper within V1.b (0.22) and M2.b (0.21), and the LEF obstruction reached past the outline.
     - medium
     - The Via1 and its Metal2 pad move onto a local widening of the VDDL rail inside the cell: Via1 at y = 6.42 to 6.61, Metal2 up to 6.615, Metal1 down to 6.41, which is 0.31 above the VDD rail. Across the edge this gives exactly V1.b and M2.b, and the obstruction stays inside the outline.
     - Generator tests ``jumper_via_and_metal2_exactly_at_the_limit_pass_and_just_past_fail`` and ``the_jumper_and_its_obstruction_stay_inside_the_outline`` (``cargo test``). The drc, abutment, lvs and lef items of the island test cell in ``signoff run signoff/island.toml``. The routed item of ``signoff run signoff/island.toml``, on a block of two island test cells and the up shifter among inverters (``make island-block``).
   * - DR-15
     - With one strap per tap column, the nets in turn and the columns 28 um apart, a narrow block gets too few columns. A block of 2 rows and 40 um has two columns, VSS and VDD straps, and no VDDL strap, so VDDL never reaches the grid.
     - high
     - Every block has at least three tap columns, spread evenly from the row start to the row end at most 28 um apart and at least 5.28 um apart, and the nets take them in turn. A core that cannot hold three columns stops the flow with "net VDDL would have no strap", which happens below 12.48 um. After the grid is built the flow checks that each net has straps exactly over its own columns (Test block, section "Taps").
     - Block flow tests ``narrow_block`` (3 rows, 20.16 um, the whole flow), ``three_columns`` (12.48 um) and ``too_narrow`` (12.00 um stops with that message), run by ``make block-test``. The routed item of ``signoff run signoff/ahv.toml`` on the 6-row block with four columns.
   * - DR-17
     - The VSS and VDDL stacks on the core's top and bottom rails reach 0.63 um past the core on TopMetal1 (half of TopVia1 and its TopMetal1 enclosure). A die that ends at the core puts TopMetal1 outside the die, where a neighbour on the test die would not see it.
     - low
     - The die leaves one row (6.72 um) above and below the core. The flow checks that margin against 0.63 um after the floorplan, and that every power shape lies inside the die after the grid is built.
     - Block flow test ``die_margin`` (no row of margin stops the flow), run by ``make block-test``, and the DRC of the routed items.
   * - DR-18
     - The delay row at the 1.08 V swing is out of reach of buffering. At ss, VDD = 3.0 V, VDDL = 1.08 V and -40 C with 50 fF, the trial front end of the source-feedback receiver took 3.23 ns from PAD falling, with out1 at half swing after 1.50 ns. The restore stage and output inverter alone took 0.71 ns, and even an ideal buffer switching at out1's half swing left 2.07 ns. A wider p1 was faster but lost the hysteresis at ff and 125 C, and the nhyst that restored it broke v01 at sf and -40 C.
     - high
     - The sizing sweep carries the delay rows beside the dc rows, and the pull-up of out1 and the restore stage were changed and swept as topologies (ahv_rx_1 receiver study, section "Topologies"). Where nothing meets v01, the hysteresis and the delay together, the delay rows stay binding and stand in ``signoff/pending`` with their best values.
     - ``study/sweep.py`` over 20 variants at the 198 points of the dc and delay rows, and the delay rows of ``signoff run signoff/rx.toml`` on the schematic. No topology or sizing met the delay at 1.08 V together with v01 and the hysteresis: the chosen sizing misses it on the schematic at 7 of 198 points, all at 1.08 V (2.41 ns at ss_3p6), and holds it at 1.2 V with 1.89 ns. On the extracted netlist the wiring of out1 and in1 adds about 0.3 ns at 1.2 V and 0.5 ns at 1.08 V: 25 points miss, 3 of them at 1.2 V (2.18 ns), worst 2.91 ns at ss_3p6. The delay rows stand in ``signoff/pending`` with the extracted values (ahv_rx_1 receiver study, sections "Topologies", "Delay and the other rows" and "Extracted against schematic").
   * - DR-20
     - The nhyst fault relied on one drain diffusion. The generator alternates source and drain per finger, so nhyst with three or more fingers has two drain diffusions, and removing the contacts of one of them left enough of nhyst for every hysteresis row to pass.
     - medium
     - The patch ``tests/faults/rx_nhyst_contact.patch`` leaves out the contacts of every drain diffusion of nhyst, by a change to the generator's contact drawing for that device in the copy, and opens nhyst's drain in the schematic alike, so that lvs still matches. nhyst is marked ``own_drains``, so its drains are never shared with n4's source on s2. The ``[[fault]]`` of ``signoff/rx.toml`` rebuilds ``ahvgen``, remakes only ``ahv_rx_1`` and names the 1.2 V hysteresis row.
     - The fault's own test ``tests/faults/test_rx_nhyst_contact.py`` (``make test``): on a patched copy, a KLayout XOR of the receiver's GDS against the clean one finds removed contacts and nothing else, in whole columns; the extracted netlist differs from the clean one only in nhyst's drain, which is on a net of its own; and at tt_3p3, 25 C and the 1.2 V swing v01 and v10 are measured and the hysteresis falls below 0.1 x VDDL. The faults item of ``signoff run signoff/rx.toml``.
   * - DR-22
     - The trial sizing of the review did not fit the template's fingers: n1 (3.0 um fingers), n1b (2.0), p1 (2.5), p3 (2.0) and the one-finger n2, n4 and n3 (2.0) are wider than the zones allow, so its thin margins were measured on devices that would be drawn differently. The review gave 1.91 um for NMOS fingers. In a cell with VDD PMOS, as the receiver is, ``ahvgen`` allows only 1.82 um, because the NMOS gates keep pSD.j1 from the pSD band, and a VDD PMOS in a section of an island cell at most 2.23 um, below its well tie.
     - low
     - The sweep writes only finger widths that the template allows (NMOS 1.82 um, island PMOS 1.89 um, VDD PMOS 2.23 um), computed from ``tech/ahv_template.toml`` as ``ahvgen`` draws them, with the schematic's fingers as the layout will draw them. Its variant writer refuses a wider finger, and the chosen schematic has no finger wider.
     - Study tests ``test_the_template_gives_the_generators_finger_limits``, ``test_a_finger_at_each_limit_fits_and_one_just_past_it_fails`` and ``test_every_variant_of_the_chosen_schematic_fits_the_template`` (``make study``). Generator test ``fingers_of_an_island_cell_at_each_limit_are_drawn_and_just_past_it_refused`` (``cargo test``) builds copies of ``ahv_lsup_1`` at each limit and just past it: NMOS fingers of 1.82 um, island PMOS fingers of 1.89 um and a VDD PMOS of 2.23 um are drawn, and 1.825 um, 1.90 um and 2.235 um are refused.
   * - DR-23
     - The process specification rates V_GS at 3.3 V at 27 C "for L_G >= 0,6 um" (HV-NMOS, section 2.4) and "for L_G >= 0,5 um" (HV-PMOS, section 2.5), and gives no rating at shorter gates. Every cell was drawn at the layout rules' 0.45 and 0.40 um, so no device of the library was inside its rating. At V_GS = V_DS = 3.3 V and 125 C a 1 um NMOS at 0.6 um carries 75 % of its current at 0.45 um, so cells grow and slow down.
     - high
     - ``tech/ahv_template.toml`` holds 0.60 um (``sg13_hv_nmos``) and 0.50 um (``sg13_hv_pmos``) as the least lengths, with the specification's sections, and ``ahvgen`` refuses a shorter gate with the cell and device named. Every library cell, the island test cell and the generator's test cells are drawn at these lengths or longer, and the cells are re-sized at them.
     - Generator test ``rated_lengths_are_drawn_and_shorter_gates_are_refused_in_either_device_order`` (0.60 and 0.50 um drawn, 0.595 and 0.495 um refused, with either device listed first) and ``rated_lengths_below_the_layout_rules_or_missing_are_refused`` (``cargo test``). Every sign-off run of ``signoff/ahv.toml``, ``island.toml``, ``ls.toml`` and ``rx.toml``, on cells drawn at the rated lengths.
   * - DR-24
     - The stress rows held every device at 3.3 V, but at VDD 3.6 V any gate that swings on VDD sees 3.6 V, and output stages couple a few tens of millivolts past their rails at every edge (the receiver's rb at 3.344 V at tt, VDD 3.3 V). The rows could never pass, and they said nothing of a node coupled past a rail: the receiver's r went to -0.58 V and the up shifter's OUT to -0.228 V (typ).
     - high
     - At every VDD no device may see more than the larger of 3.3 V and VDD, plus 0.1 V, across any pair of its terminals, transients included, and no node may go past a rail by more than 0.1 V (specification, section "Device voltages"). The receiver's rows run at VDD 3.0, 3.3 and 3.6 V and every swing, and both shifters get the same bench and rows at every process, VDD 3.0, 3.3 and 3.6 V, VDDL 1.08 and 1.32 V and -40, 25 and 125 C.
     - The stress and rail rows of ``signoff run signoff/rx.toml`` (figures of ``bench/rx/tran.sp``, 198 points) and of ``signoff run signoff/ls.toml`` (``bench/ls/lsup_stress.sp`` and ``lsdn_stress.sp``, 90 points each), with the shifters' bench tests ``bench/ls/test_stress.py``. The receiver's floating node is gone: the split restore stage drives a from in1 and out2 and b from out1, and the keeper nka holds a, which stays within 0.03 V of VSS, where r of the differential stage went to -0.52 V (ahv_rx_1 receiver study, section "Restore stage"). The up shifter's keeper MNK holds OUTB to 0.14 V below VSS, from 0.40 V. The rows still miss, on nodes that must move at the edge: x and out1 of the receiver's front end (0.49 and 0.41 V below VSS) and b (0.25 V), which put up to 3.93 V on nrb at VDD 3.6 V, INB of both shifters (0.26 and 0.33 V) and OUTB of the up shifter (0.13 V above VDD). Every miss stands in ``signoff/pending`` with its worst value, node or device and point.
   * - DR-26
     - At the rated lengths the receiver grew from 68 to 76 sites before any re-sizing, and the block flow needed the widest cell plus the 4-site tap within the template's tap pitch of 36 um (75 sites), so it would fit between no two tap columns.
     - high
     - The tap pitch is derived from LU.a and LU.b (20 um from any Activ to its tie, layout rules section 7.2.2) and the ties' place in ``ahv_tap_1`` (``[taps] tie`` of the template, x = 0.81 to 1.11 um, where ``ahvgen`` draws them). The point midway between two columns lies furthest from both ties, so the columns stand at most 83 sites (39.84 um) apart, where that point lies 19.77 um from a tie, and no cell may be wider than 79 sites. The flow derives the same bound, states the midway distance of its widest gap, and stops with the cell named where the widest cell does not fit. The receiver's sizing sweep bounds its width by the same rule.
     - Generator test ``the_tap_pitch_keeps_the_point_midway_between_ties_within_lu`` (the pitch at the rule and one site past it, the ties where the template puts them, and the lesser of LU.a and LU.b). Block flow tests ``wide_cell_at_lu`` (LU.a and LU.b moved to the midway distance of the receiver's least column gap: the flow runs), ``wide_cell_past_lu`` (0.005 um less: "fits between no two tap columns"), ``wide_cell_core`` and ``latchup_pitch`` (``make block-test``). The routed items of ``signoff/ahv.toml`` and ``signoff/island.toml``, whose blocks (81.60 um) place the 78-site receiver between tap columns 83 sites apart.
   * - DR-27
     - The CI budget did not add up. The receiver's sign-off stage took 14.9 to 15.9 min on 2 cores against the 10 min that the plan gives it, and more once the stress rows ran at all 198 points (1109 s pinned to 2 loaded cores). The dc sweep (1000 steps each way) and the fmax burst past the receiver's fmax were most of it.
     - medium
     - The dc sweeps stop a few steps past their crossing, and the falling one starts 0.02 of the swing above v01, where only the high state exists. The stress figures come from the tran bench, which has the same stimulus. The full sweep stays as a second measure. An fmax burst that stopped at the first missed cycle saved about 1 % on the split-stage cell and moved fmax by one step at one point, so the whole burst stays.
     - Study test ``test_the_shortened_sweeps_give_the_full_sweeps_thresholds`` (``make study``, tt_3p3, 25 C, 3.3 V, within one step), and the whole run at the 198 points, whose dc figures agree with the full sweeps' within 8.5 uV and whose tran and device-voltage figures are identical (ahv_rx_1 receiver study, section "Run time"). CI prints the stage's time. It still misses: 880 s in ``.ci/run`` on 2 cores (clean clone of 6b8b6f1), and ``ci:rx_run_time`` stays in ``signoff/pending``. The characteriser's time per table was measured job by job (``char/tools/job_times.py``): 96 % is transient analysis at the largest allowed step. No change tried halved it with every Liberty value within 1 % or 1 ps by ``ahvchar compare`` (characterisation note, section "Run time"), and ``ci:ahvchar_time`` stands in ``signoff/pending``.
   * - DR-34
     - The specification said its 0.1 V covers what an output stage couples past a rail. Inverters and buffers go further at a 100 ps edge.
     - medium
     - Sentence withdrawn, miss listed in ``signoff/pending``.
     - No stress bench runs on these cells.
