Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification and the plan.
A second reading of the plan added R1 and R2. The first cut was then read as at a design review, which
added R3 to R8, and the plan for the drawn core was reviewed once more, which added P1 to P5. The
specification as built was read and measured again, which added V1 to V12, and the plan for the drawn
receiver, the drawn macro and the pair was reviewed, which added Q1 to Q5. The drawn macro and the pair
were read and measured again, which added W1 to W7, and the plan for the pins and the termination trim
was reviewed, which added X1 to X5 (X2 and X3 concern the termination trim, which is not built yet).
The datasheet was read against the results once more, which added Y1.
Each finding below names the test or run that covers it.
Where the part it concerns is not built yet, the row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - Fast corner (cap bcs), 3.6 nH bond, code 111: 11 x 11 um units give about 1.32 pF against 1.44 pF.
     - high
     - 12 x 12 um units with 14 um switches.
     - Rows ``bank_range_long`` and ``bank_range_short`` (``bank_cv``) at every corner.
   * - DR2
     - An 80 ohm termination read against a VTERM-centred incident wave gives half the true reflected step.
     - high
     - The reflected step is taken less its value just before the step arrives.
     - ``tests/test_reflect.py``: 75 ohm reads 20 %, 50 ohm reads 0, 33 ohm reads 20 %.
   * - DR3
     - Slow corner, 1 mm bond: every code settles to the same 4 to 5 % level, so codes tie.
     - high
     - One trim procedure (``measure/reflect.py``): within 0.05 points of the smallest peak, the smallest dynamic peak wins.
     - ``tests/test_reflect.py`` tie rule in both orders; ``trim_1mm`` at the slow corner; row ``model_trim_choice`` (``model`` bench, ``code_error_steps`` at 1, 2 and 3 mm) at every corner, which uses the same ``choose()`` on the model and on the transistors.
   * - DR4
     - Code 000 at the slow corner: ESD drains and the receiver gate overrun the shunt budget.
     - medium
     - Budget re-split; clamp drains stated in the netlist; clamps cut to 16 um each.
     - Row ``bank_range_short`` at every corner.
   * - DR5
     - Fast corner: a typical gain of 2 gives about 145 mV; a source set once at typical gives the fast pad less swing.
     - medium
     - Gain at 1.25 GHz of 2.2 or more at typical and 1.6 or more at fast; the link source is set per corner and the run fails outside 2 %.
     - Rows ``main_function`` at every corner; ``rx_gain`` bench; ``measure/link.py`` fails on a pad swing off by more than 2 %.
   * - DR6
     - Reset, shift and commit at 50 MHz end after a 60 ns run, so the serial load is never shown.
     - medium
     - ``link`` runs about 130 ns and loads code 101, which differs from the reset code 100.
     - ``link`` at every corner, with the committed code printed.
   * - DR7
     - Swapped outputs read +200 mV if the delay is taken to the next output edge of the same direction.
     - medium
     - A bit whose pad-to-output delay is outside 0 to 200 ps reads negative.
     - ``tests/test_link.py``: swapped, late and flipped outputs read negative.
   * - DR8
     - The load stage on the macro's supply doubles the power reading.
     - medium
     - The load stage has its own supply and bias.
     - Row ``power``; supplies of ``link``.
   * - DR9
     - After reset, sdo comes from a register that reset does not clear.
     - medium
     - Reset clears the shift register, the working code, the sweep state and the strobe edge detector, and sets the shadow register to 100. Entering sweep mode loads 000.
     - Row ``loader_reset`` (``benches/loader_reset.sv``: resets from power-up, mid-shift, after a commit, in sweep mode and with strobe held high, other inputs unknown). Row ``loader_bench`` (``benches/loader_tester.py``): reset in the middle of a shift and in sweep mode, a second sweep after leaving the first, which must start from 000.
   * - DR10
     - A full CI run takes about 175 CPU-minutes, not 70.
     - medium
     - Budget restated; faults aim at short benches.
     - The CI wall time recorded in the README.
   * - DR11
     - Magic gives no N-well to substrate junction, so an extracted pad reads far too low.
     - high
     - ``fp_pad`` exposes its N-well; ``fp_padwell`` adds ddnwpsub.
     - ``pad_cap`` on the extracted pad; ``tests/test_padwell_size.py`` holds ``fp_padwell`` and ``fp_corewell`` to the well that ``make layout`` prints.
   * - DR12
     - The reference pad has no device, and signoff's LVS refuses it.
     - medium
     - Its LVS stays pending with a 'tool:' reason; the layout script checks that the stack is one net.
     - ``layout/draw_all.py`` stops unless ``fp_refpad`` is one net; ``core:lvs:fp_refpad`` stands pending.
   * - DR13
     - Recommended pad rules (Pad.jR, Pad.kR, Pad.d1R) fail a careless floorplan.
     - medium
     - Devices and MIMs kept 11.2 um from the opening; no TopVia2 under it.
     - DRC of every drawn cell in ``signoff/core.toml``; the layout script's own Pad.d1R distance (12.0 um in ``fp_core``).
   * - R1
     - The routed core is never extracted or checked in LVS, only its leaf cells. A top cell that swaps code[0] and code[2] passes every bench, and the routing of the pad node is in no netlist.
     - high
     - The routed top cell gets its own entry with a flat schematic, its own DRC and LVS, and its extracted netlist feeds the reflection, return-loss and range benches.
     - LVS of ``fp_core`` in ``signoff/core.toml``, with the fault ``swapped_code_wires``; ``fp_core`` is listed with its layout in both configurations.
   * - R2
     - In sweep mode, "the code held during the last measurement" is undefined, since the loader has no input that marks a measurement.
     - medium
     - A commit in sweep mode stores the working code present just before that clock edge, whether or not it was measured. Strobes wrap from 111 to 000.
     - Row ``loader_bench`` (``benches/loader_tester.py``): commits in sweep mode without and with a strobe in the same cycle, nine strobes that wrap past 111, checked every cycle against a reference of this rule. The fault ``sweep_commit_after_strobe`` (a commit that takes the code after the strobe) fails that row.
   * - R3
     - The clamps' comment claims 3.5 um ballast drains while ad and pd fit about 1.6 um. With 3.5 um the clamps read about 103 fF and c000 at slow rises to about 301 fF against 320 fF.
     - medium
     - No ballast, because the kit's models have no snapback: the clamps are drawn with the PCell's 0.38 um inner drains, and netlist, drawing and comment agree.
     - Row ``bank_range_short`` on the extracted ``fp_core`` at every corner; LVS of ``fp_clamps``.
   * - R4
     - Slow: the mirror's reference at Vds = Vgs against tail units at 0.18 to 0.26 V gives 404 to 433 uA, not 500 uA; the next stage's tail keeps 18 mV at balance. ff MOS with res wcs, 1.32 V, 85 C: the pair leaves saturation with the pad high.
     - medium
     - The reference sits under a copy of the input device at the pair's current density, closed through a PMOS level shift, so its drain follows the tail node; 1.07 kohm loads and 5 x 64 um tail units kept the next stage's tail saturated (sizes since changed, see V6). The bias loop is compensated by 1 pF.
     - Rows ``rx_saturation``, ``rx_next_saturation``, ``rx_tail_accuracy`` at every corner, ``rx_next_saturation_low_supply`` and ``rx_saturation_high_supply`` at their crossings, ``rx_bias_startup``, ``rx_bias_settled`` and ``rx_bias_overshoot`` (``rx_bias``); the process crossings in ``doc/crossings.md``.
   * - R5
     - ff, 1.08 V, 85 C: the link reads 206.8 mV nominal and 183.4 mV in the worst of 8 mismatch samples, below CI's worst.
     - medium
     - Kept as project rows at the fast corner with vdd = 1.08 V and vterm = 0.88 V, nominal and with 8 samples.
     - Rows ``main_function_low_supply`` and ``main_function_low_supply_mismatch`` in ``signoff/faintpad.toml``.
   * - R6
     - With plate and well at AC ground the schematic pad read 56.7 fF instead of 46.3 fF, so the documents credited the junctions with far more than their share.
     - low
     - ``pad_cap`` prints both figures on the same pad; four drawn patterns were tried (``doc/design_notes.md``).
     - ``pad_cap`` on the extracted pad: 57.5 fF floating, 63.2 fF at AC ground (tt).
   * - R7
     - ``bank_flatness`` reads exactly 0 at every corner, because the MIM model is linear and on switches hold the bottom plates.
     - low
     - ``bank_cv`` also prints the spread of the whole pad node at code 111.
     - ``bank_cv`` figure ``node_spread_pct`` on the extracted core.
   * - R8
     - The receiver's thin-oxide gate sits directly on the pad.
     - medium
     - A 50 ohm rppd and a 2 um grounded-gate NMOS in front of each gate of the pair, inside ``fp_rx``; no HBM or CDM figure is claimed, because the kit's models have no snapback.
     - Reflection and link rows with the new input stage, every corner.
   * - P1
     - A circuit fault written into a drawn block's schematic changes no simulation, since the extraction is simulated.
     - high
     - Circuit faults go into ``fp_rx``, which stays a schematic, or into the layout script and the schematics together, rebuilt with ``make layout``.
     - The faults check of ``signoff/faintpad.toml``: ``tail_mirror_one_to_one`` (``fp_rx``) and ``termination_bar_left_out`` (drawing and schematics).
   * - P2
     - The model's fault "one switch at a tenth of its width" stays inside every model row, because the model is characterised from the same netlist.
     - high
     - The model's fault is one termination bar left out.
     - The fault ``termination_bar_left_out`` (drawing, ``fp_term`` and ``fp_core`` schematics together, so LVS stays clean) fails row ``model_trim_proof``.
   * - P3
     - With the range rows judged on leaves only, a drawn routing of 50 fF could pass at 271 fF while the silicon has 321 fF.
     - high
     - The flat, drawn ``fp_core`` is listed with its layout in ``signoff/faintpad.toml`` too.
     - Rows ``bank_range_short`` and ``bank_range_long`` on the extracted ``fp_core``.
   * - P4
     - The pad's N-well reaches only 3.1 um past the opening, so its N+ tie has nowhere legal to go under Pad.d1R.
     - medium
     - The tie sits on a tab of the well, 12.0 um from the opening; the script prints the well's area and perimeter.
     - DRC of ``fp_pad`` and ``fp_core``; ``tests/test_padwell_size.py``.
   * - P5
     - ``signoff/core.toml`` does not list ``fp_rx``, so the reflection decks would stop on an unknown subcircuit.
     - medium
     - ``cells/faintpad.spice`` includes ``fp_rx.spice`` itself.
     - The reflection rows of ``signoff/core.toml``.
   * - V1
     - The clamps hang off a 0.5 um Metal2 strap with one Via1 per drain strip, and the termination's 4 mA peak passes one Via1 onto a 0.5 um Metal1 bus.
     - high
     - Each clamp has an 8 um stack from Metal2 to TopMetal1 over its drains, as wide as its two drain strips together, with vias filling every overlap; the termination's heads land on a 2.27 um Metal2 bus with 16 Via1 each, within the process specification's figures (Process Specification, section 2.15).
     - ``layout/measure_rules.py --paths`` in ``make layout`` prints and holds each path's narrowest width and via counts; ``tests/test_layout_rules.py``.
   * - V2
     - The two clamps' diffusions sit 3.4 um apart with one small tap each and no guard ring.
     - medium
     - A closed P+ ring to vss round the NMOS clamp and a closed N+ ring in N-well to vdd round the PMOS clamp, 4.26 um apart.
     - The ring check of ``layout/measure_rules.py`` (closure, implant, well, contacts, distance); DRC and LVS of ``fp_clamps``, ``fp_core`` and ``faintpad``.
   * - V3
     - No dummy units: the end units read about 2.4 % higher off, and the bank's comment allows 8.4 fF of off load per unit against about 16 fF extracted.
     - low
     - A dummy MIM at each end of the row, both plates on vss; the comment states the extracted 18.4 to 18.7 fF per unit.
     - ``bank_cv`` (``min_step_ff``, ``c000_ff``) on the extracted macro; LVS of ``fp_bank``.
   * - V4
     - The pad is compared only with the solid reference pad, not with the kit's own bondpad that an integrator would use.
     - medium
     - The layout script draws the kit's bondpad PCell at its defaults with the same opening as ``fp_kitpad``; its LVS carries the reference pad's 'tool:' reason, and the script checks that its stack is one net.
     - ``pad_cap`` prints ``kit_pad_ff`` and ``pad_kit_ratio``; the datasheet gives both ratios.
   * - V5
     - The bias loop's stability is shown only by a step's overshoot, which measures feed-through in the 1 pF.
     - medium
     - ``rx_loop``: loop gain by double injection at the loop's break, which ``fp_rx`` brings out as ``bias_drive`` and ``bias_gate``; the overshoot row says what it measures.
     - Rows ``rx_loop_phase_margin`` (60 degrees) and ``rx_loop_gain`` (10 dB) at every corner, on the extracted receiver.
   * - V6
     - The receiver's margins are thin before drawing, and the next stage's headroom is -2.0 mV at ff with wcs passives, 1.08 V, 85 C.
     - medium
     - Resized first (shorter, wider tail fingers, a narrower pair, longer loads), which closed the ff case, but the drawn plain stage missed the typical gain and input capacitance rows. A cross-coupled pair across the outputs, each device on its own tail, the sources joined by 200 fF and 4 kohm, now adds gain at 1.25 GHz without a larger drop in the loads and without raising the DC gain, so the pair narrowed to 10.8 um: both rows are met on the extraction, the next stage keeps 28 mV at slow and 17 mV at ff with wcs passives, 1.08 V, 85 C (``doc/design_notes.md``, "Receiver's cross-coupled pair" and "Next stage at ff MOS with wcs passives").
     - ``rx_gain`` rows on the extracted receiver at every corner; ``make crossings`` (``doc/crossings.md``), which includes the ff case.
   * - V7
     - The link rows judge 1010 only.
     - low
     - ``link_prbs7``: the link deck with PRBS7 at ff, 1.08 V, 85 C; ``measure/link.py`` judges the pattern that the deck writes.
     - Row ``main_function_prbs7``; ``tests/test_link.py``.
   * - V8
     - The loader's SDC gives its inputs 4 ns of minimum delay; the flow skips the repair after the clock tree and times both corners with one parasitics file, with no clock uncertainty.
     - medium
     - Zero minimum input delay, 0.25 ns setup and 0.1 ns hold uncertainty, timing repair after the tree against the SDC read again (``flow/fp_loader/post_cts.tcl``), and each corner extracted on its own with the RC scaled 11 % up at slow and down at fast.
     - Rows ``loader_routed``, ``loader_setup_*`` and ``loader_hold_*``; ``loader_flow`` prints the routed cell count and area.
   * - V9
     - A commit on the edge where sweep mode begins or ends is stated nowhere, and the reset test always releases reset with sweep low.
     - low
     - The datasheet states both edges; ``loader_bench`` commits on each; ``loader_reset`` releases reset with sweep and strobe high.
     - Rows ``loader_bench`` and ``loader_reset``.
   * - V10
     - At slow with a 1.955 nH bond the procedure picks a code whose bank dip cancels the settled level of the 54 ohm termination rather than the bond.
     - medium
     - Open: the termination trim of the plan is not built. The return loss at the code chosen for that case is recorded in the datasheet.
     - Not covered yet; ``signoff sim signoff/faintpad.toml return_loss --corner slow --samples 0 --at bond_mm=1.955`` records code 011, a 5.21 % peak, 7.68 % less its settled level (4.80 % at code 001) and 26.3 dB of return loss (datasheet, Bond range).
   * - V11
     - The model copies the deck's source and line as constants, and its agreement is judged at 3 mm only.
     - low
     - The model bench reads the source and line from the reflection deck's parameters and writes them into the model's parameter file; it prints the agreement at 1 mm too.
     - ``model`` bench (``icarus_agree_1mm_pp``); ``tests/test_model.py`` runs the model with another source and line against ngspice, and garbled source or line keys must fail.
   * - V12
     - The receiver's rhigh resistors raise the kit model's vmax warning in every run.
     - low
     - The warning comes from ngspice's first direct Newton attempt at each operating point and disappears with ``noopiter``; the netlist says why it is harmless.
     - The bench logs of ``rx_gain``.
   * - Q1
     - With the macro listed in ``signoff/core.toml``, a reflection deck that places it holds only the macro, and the locked rows about ``fp_core`` fail.
     - high
     - ``signoff/core.toml``'s reflection and return-loss decks (``benches/core/``) place ``fp_corewell`` and ``fp_rx``; only ``signoff/faintpad.toml``'s decks and the macro's own row place the macro.
     - The locked rows of ``signoff/core.toml``.
   * - Q2
     - Extracted devices are renumbered, so the receiver benches' device probes run only on the schematic, and a loop inside a flat extraction cannot be broken.
     - high
     - ``rx_gain`` finds the input pair, the cross-coupled pair and their tails by their terminals (``measure/devices.py``) and reads the tail current from the supply pin; ``rx_bias`` reads pins; the loop's break is two pins of ``fp_rx``.
     - ``tests/test_rx_benches.py`` on a renumbered, renamed copy of ``fp_rx``; the receiver rows on the extraction; the receiver fault fails ``rx_gain`` as a figure.
   * - Q3
     - A LEF obstructing only the drawn shapes lets a router fill the gaps under the pad's sparse lower metals.
     - medium
     - ``layout/write_lef.py`` obstructs the whole macro on Metal1 to TopMetal2; the datasheet states the keep-out.
     - signoff's lef item on ``faintpad``; ``tests/test_write_lef.py``.
   * - Q4
     - A flat top with no well port extracts with the pad's N-well floating, 35 to 40 fF light.
     - medium
     - ``faintpad`` brings the well out as ``nwell``, and ``fp_macrowell`` adds ddnwpsub with the drawn size; the LEF marks the pin to leave open.
     - ``tests/test_padwell_size.py`` (``faintpad`` against ``fp_macrowell``); ``bank_cv`` on the extracted macro.
   * - Q5
     - Two unchanged loaders steered by side clear the other pad's code on every commit.
     - medium
     - ``fp_pair_loader`` reads side on the edge where sweep begins and, from that edge to the edge where sweep ends, lets commit and strobe reach the swept pad's ``fp_loader`` alone; a commit outside sweep mode reaches both.
     - Row ``pair_loader_bench``: ``pair_loader_sim`` trims pad_p and then pad_n, reads both codes back, and trims both again with 111 111 waiting in the shift register; the planted fault ``pair_sweep_commit_both`` (a sweep commit reaching both loaders) fails it.
   * - W1
     - A 2 kV HBM discharge (1.33 A, about 150 ns) meets an 8 um TopMetal1 lead, 0.6 um Metal1 and two Via1 cuts behind each clamp, and drain junctions a tenth of the kit's 2 kV diode cells'.
     - high
     - The clamps' drains are the kit's 2 kV diode strip scaled to the design level, in closed guard rings; every forward and return path carries the kit cell's width on each metal and cuts at each change of layer per ampere; the PMOS clamps return to vdd pins on the top edge above them. The pad-node budget set the level (see X1).
     - ``layout/measure_rules.py`` in ``make layout`` holds every forward and return path of ``faintpad`` and both pads of ``faintpad_pair``, and both junctions, to the kit's ``diodevss_2kv`` and ``diodevdd_2kv`` drawn by its esd PCell and measured by the same code, and stops when one is short; ``tests/test_layout_rules.py``; ``esd_drop`` (pad voltage in the datasheet's ESD section).
   * - W2
     - Both LEFs obstruct every pin, so OpenROAD's router entered the macro to reach vterm and ibias (13 violations).
     - high
     - ``layout/write_lef.py`` cuts the obstruction back round each edge pin by its layer's spacing from the kit's technology LEF and keeps the rest of the macro obstructed on Metal1 to TopMetal2; the bond pad and the well pin are marked and left under the obstruction.
     - ``tests/test_lef_route.py`` routes one net to every edge pin of both LEFs in OpenROAD (0 violations, every pin reached, no shape inside the outline beyond a cut-out), and a planted LEF with covered pins fails it; signoff's lef item.
   * - W3
     - The extracted receiver peaks 3.65 dB at slow, and PRBS7 is judged only at ff, 1.08 V, 85 C, where the peaking is smallest.
     - medium
     - The cross-coupled pair's source capacitor is 100 fF instead of 200 fF; ``rx_gain`` prints the peaking; ``link_prbs7`` is judged at every corner and prints the eye's height and width.
     - Rows ``rx_peaking`` (at most 3 dB, every corner), ``main_function_prbs7_corners`` and ``main_function_prbs7``; ``tests/test_link.py`` and ``tests/test_rx_benches.py``; ``make crossings``.
   * - W4
     - With 10 pF on the ibias line the bias loop keeps 53 to 55 degrees, and the datasheet gives no limit.
     - medium
     - The level shift is 2 um instead of 8 um: 73.8 degrees at 10 pF, and the loop alone holds 60 degrees to 20 pF. Start-up within 200 ns holds only to 2.5 pF, so the datasheet allows 2.5 pF; a start-up aid for a longer line is not built.
     - Row ``rx_loop_phase_margin`` with 10 pF at every corner; rows ``rx_bias_startup`` and ``rx_bias_settled`` with 2.5 pF; ``make crossings``.
   * - W5
     - ``pair_link_unequal`` loads the codes that the trim picks at tt, not at its own corner.
     - low
     - It loads 000 and 100, the codes that ``pair_trim_unequal`` picks at ff, 1.08 V, 85 C.
     - Row ``pair_link_unequal``.
   * - W6
     - A commit on the edge where sweep mode begins could be read as reaching both pads.
     - low
     - The datasheet states that it reaches the swept pad alone and stores that pad's half of the shift register.
     - Row ``pair_loader_bench``: ``pair_loader_sim`` reads both shadow registers on that edge for each side.
   * - W7
     - CI took 2207 s and 2287 s, over its 30 minutes, before PRBS7 at three corners and the routing test.
     - medium
     - Step limits of the reflection and link decks set by measured accuracy, parameters altered in place instead of parsing again, the model bench's four simulations side by side, and both configurations run side by side. No row, corner, sample or fault was dropped.
     - The wall time that ``.ci/run`` prints (README, Results); bench times in ``doc/design_notes.md``.
   * - X1
     - The kit's 2 kV junctions alone add about 54 fF at slow and 47 fF at fast to c000, and the termination trim will add its off switches.
     - high
     - c000 is held to 295 fF at every corner on the macro and the pair (320 fF less 15 fF for the trim's legs and 10 fF of margin); room came from the clamps' wiring and from 10 um instead of 14 um switches under the bank's off units, which brought the level back from 1.75 kV to the full 2 kV (c000 at most 279.3 fF on the macro and 285.2 fF on the pair, slow).
     - Rows ``bank_budget_short`` and ``pair_budget_short`` (at most 295 fF) with ``bank_range_short`` and ``pair_range_short`` at every corner.
   * - X4
     - The 2 kV level would rest on a pulse rule that the project does not hold, and nothing bounds the pad's voltage during the discharge.
     - medium
     - The kit's own 2 kV esd PCell, drawn and measured by the same script, is the rule; the datasheet gives the pad's voltage at the level's peak and the rail clamp that the chip must provide, and says that the kit's readable files state no gate-oxide limit.
     - ``layout/measure_rules.py``'s comparison with the kit's cells; ``esd_drop``; the datasheet's ESD section.
   * - X5
     - PRBS7 at three corners, the routing test and the termination trim would push CI past 30 minutes.
     - medium
     - As W7, leaving the termination trim its 5 minutes.
     - The wall time that ``.ci/run`` prints.
   * - Y1
     - Datasheet omitted centring on vterm and start-up's later sag, gave the 16 um clamps' code 000 and a single-draw mismatch minimum.
     - medium
     - Stated as measured.
     - ``bank_range_short`` (CI run, 97c9f25); link draw of e8dead6; centring and sag: no bench.
