Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification and the plan.
A second reading of the plan added R1 and R2. The first cut was then read as at a design review, which
added R3 to R8, and the plan for the drawn core was reviewed once more, which added P1 to P5.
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
     - ``layout/draw_core.py`` stops unless ``fp_refpad`` is one net; ``core:lvs:fp_refpad`` stands pending.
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
     - The reference sits under a copy of the input device at the pair's current density, closed through a PMOS level shift, so its drain follows the tail node; 1.07 kohm loads and 5 x 64 um tail units keep the next stage's tail saturated. The bias loop is compensated by 1 pF.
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
