# faintpad

faintpad is a single-ended 2.5 Gb/s receive pad macro for IHP SG13G2, made for a link chip in a wire-bonded package. It combines a low-capacitance bond pad, ESD clamps, a 50 ohm rppd termination, a 3-bit MIM bank that is trimmed at production test against the bond wire's inductance, and a CML input stage. A small SystemVerilog loader holds the trim code.

```
 50 ohm source --- bond L, R --- pad --+-- fp_pad     patterned Metal1-5 over P+ in N-well
                                       +-- fp_clamps  grounded-gate NMOS, gate-tied PMOS, 2 kV HBM drains
                                       +-- fp_term    rppd 50 ohm to vterm
                                       +-- fp_bank    7 unit MIMs with bottom-plate switches <-- code[2:0] <-- fp_loader
                                       +-- fp_rx      50 ohm and ggNMOS per gate, NMOS pair, rppd loads, tail --> outp, outn
```

The bond wire (1 nH per mm, Q of 20) looks like a short 50 ohm line once the pad carries a shunt capacitance of L/Z0^2, about 0.4 pF per mm. The bank spans the bonds of 0.8 to 3.6 nH, so the pad itself must stay small. We pattern the lower metals of the pad over a P+ plate in an N-well, each biased through rhigh, so the metal-to-plate capacitance, the P+/N-well junction and the N-well/substrate junction add in series ("Design on the Low-Capacitance Bond Pad for High-Frequency I/O Circuits in CMOS Technology", Section II). Drawn and extracted, the pad reads 57.5 fF at 0.6 V against 205.2 fF for a solid full-stack pad of the same opening (`pad_cap`, tt, the run below). With the plate and the well held at AC ground the same pad reads 63.2 fF, so the series junctions save 5.7 fF, and patterning the lower metals into sparse bar stacks does the rest.

## Results

The figures below were made by `signoff run` on both configurations inside `.ci/run` on 2026-12-26 (commit 97c9f25), over the corners tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, res and cap wcs) and fast (ff, 1.32 V, 85 C, res and cap bcs), with 8 fixed-seed mismatch samples of the link. Every drawn cell is simulated from its extracted layout (capacitance only): the pad, clamps, termination, bank, the routed core, the receiver fp_rx, the whole macro faintpad and the pair faintpad_pair. `doc/datasheet.md` has every row with its minimum, typical and maximum.

| row | limit | worst | corner | netlist |
|---|---|---|---|---|
| reflected step after trim, 1 mm bond | at most 15 % | 5.35 % | fast | extracted macro |
| reflected step after trim, 3 mm bond | at most 15 % (stretch 10 %) | 8.23 % | fast | extracted macro |
| return loss to 1.25 GHz, 3 mm bond, trimmed code | at least 10 dB | 16.4 dB | fast | extracted macro |
| pad over reference pad at 0.6 V | at most 0.5 | 0.280 | tt | extracted pads |
| bank spread at code 111, 0 to 1.2 V | at most 10 % | 0 % | every corner | extracted macro |
| smallest capacitance step between codes | at least 1 fF | 182 fF | fast | extracted macro |
| pad-node capacitance at code 000 | at most 320 fF (budget 295 fF) | 279.7 fF | slow | extracted macro |
| pad-node capacitance at code 111 | at least 1440 fF | 1555 fF | fast | extracted macro |
| worst bit of the 2.5 Gb/s link, typical | at least 150 mV | 221 mV | tt | extracted macro |
| worst bit of the link, every corner | at least 150 mV | 187 mV | fast | extracted macro |
| worst bit of the link, mismatch | at least 150 mV | 219 mV | tt, sample 2 | extracted macro |
| worst bit of the link, ff at 1.08 V and 85 C | at least 150 mV | 190 mV | fast | extracted macro |
| the same with PRBS7 | at least 150 mV | 184 mV | fast | extracted macro |
| PRBS7 at tt, slow and fast | at least 150 mV | 181 mV | fast | extracted macro |
| the link at ff, 1.08 V and 85 C over 8 mismatch samples (the worst of 8 fixed seeds and no bound on the spread: the same receiver read 168.88 mV over another draw) | at least 150 mV | 188 mV | fast, sample 2 | extracted macro |
| receiver and bias power | at most 3 mW | 0.72 mW | tt | extracted macro |
| clamp leakage at 85 C and 1.32 V (stretch) | at most 1 uA | 0.0051 uA | fast | extracted clamps |
| receiver gain at 1.25 GHz, typical | at least 2.2 | 2.367 | tt | extracted receiver |
| receiver gain at 1.25 GHz, every corner | at least 1.6 | 1.98 | fast | extracted receiver |
| receiver's peaking, largest gain to 2.5 GHz over DC gain | at most 3 dB | 2.00 dB | slow | extracted receiver |
| receiver pairs and tails saturation margin | at least 0 mV | 37.1 mV | slow | extracted receiver |
| next stage's pairs and tails saturation margin | at least 0 mV | 30.2 mV | slow | extracted receiver |
| the same at 1.08 V and 85 C | at least 0 mV | 36.1 mV | slow | extracted receiver |
| receiver margin at 1.32 V and -40 C | at least 0 mV | 213 mV | fast | extracted receiver |
| tail current against five times ibias | at most 5 % | 2.0 % | slow | extracted receiver |
| receiver input capacitance | at most 30 fF | 25.8 fF | tt | extracted receiver |
| bias start-up (tail first reaches 99 %), 2.5 pF on the ibias line | at most 200 ns | 134 ns | tt | extracted receiver |
| settled tail after start-up | at most 5 % | 2.0 % | slow | extracted receiver |
| overshoot on a 5 % ibias step | at most 20 % | 6.0 % | slow | extracted receiver |
| phase margin of the tail bias loop, 10 pF on the ibias line | at least 60 deg | 73.8 deg | fast | extracted receiver |
| gain of the tail bias loop at DC | at least 10 dB | 23.4 dB | slow | extracted receiver |
| model against transistors, 8 codes, 3 mm, Icarus | at most 1.5 points | 0.136 points | slow | model |
| the same in Verilator | at most 1.5 points | 0.136 points | slow | model |
| peak after trim on the model, 1 to 3 mm, L within 20 % | at most 15 % | 9.77 % | fast | model |
| model's code against the transistors', 1, 2 and 3 mm | at most 1 step | 0 steps | tt | model |
| failures of the loader's testbench | 0 | 0 | tt | RTL and model |
| unknown outputs after reset | 0 | 0 | tt | RTL |
| route violations of the loader | 0 | 0 | | routed |
| setup slack, slow and fast Liberty, 5 % derate | at least 0 ns | 14.14 ns | slow | routed |
| hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.09 ns | fast | routed |

The pair's rows are the project's own, from the same run:

| row | limit | worst | corner | netlist |
|---|---|---|---|---|
| each pad's reflected step after its own trim, 1 mm bonds | at most 15 % | 5.38 % | fast | extracted pair |
| the same, 3 mm bonds | at most 15 % | 8.23 % | fast | extracted pair |
| the same, 1 mm on pad_p and 3 mm on pad_n | at most 15 % | 8.23 % |
| larger pad's capacitance at code 000 | at most 320 fF (budget 295 fF) | 285.3 fF | slow | extracted pair | fast | extracted pair |
| differential return loss to 1.25 GHz, 3 mm bonds, trimmed codes | at least 10 dB | 16.4 dB | fast | extracted pair |
| worst bit of the differential link, every corner | at least 150 mV | 197 mV | fast | extracted pair |
| the same over 8 mismatch samples | at least 150 mV | 219 mV | tt, sample 4 | extracted pair |
| PRBS7 at ff, 1.08 V and 85 C | at least 150 mV | 191 mV | fast | extracted pair |
| 20 ps of skew between the sources, same corner | at least 150 mV | 199 mV | fast | extracted pair |
| unequal bonds at the codes the trim picks there (000 and 100), same corner | at least 150 mV | 202 mV | fast | extracted pair |
| 100 mV common-mode step, same corner | at least 150 mV, no bit flipped | 185 mV, 0 flipped | fast | extracted pair |
| the pair link on the drawn pair alone (core.toml) | at least 150 mV | 197 mV | fast | extracted pair |
| failures of the pair loader's testbench | 0 | 0 | tt | RTL and model |
| unknown outputs after reset, pair loader | 0 | 0 | tt | RTL |
| route violations, setup and hold slack of the pair loader | 0, at least 0 ns | 0, 13.34 ns, 0.077 ns | | routed |

faintpad ends SIGNOFF PASS: every row above is met on the extracted macro with the 2 kV clamps and the receiver whose cross-coupled pair is joined by 100 fF. core ends SIGNOFF OPEN with the LVS of the two reference pads, which signoff refuses for a cell with no device and which stand in `signoff/pending` with a 'tool:' reason. Every drawn cell, the receiver, the macro and the pair included, is clean in DRC and LVS, the LEF items of faintpad and faintpad_pair pass, and both LEFs route in OpenROAD (`tests/test_lef_route.py`). Rows that the specification does not name (the link at ff and 1.08 V, PRBS7, the budget rows, every receiver row and every pair row) are the project's own. The planted faults were all caught: code0 and code2 swapped in the core's wiring (LVS of fp_core), code_p and code_n crossed in the pair's top (LVS of faintpad_pair), the tail mirror at 1:1 in the drawing and schematic together (`rx_gain`, 0.63 at fast), one termination bar left out of the drawing and both schematics (`model_trim_proof`, 19.5 % at slow), a sweep commit that takes the code after a strobe of the same cycle (`loader_bench`, 8 failures) and a sweep commit that reaches both pads' loaders (`pair_loader_bench`, 852 failures).

That `.ci/run`, in a fresh clone with an empty HOME and a read-only copy of the shared documents beside it, took 1200 s of wall time on 8 cores, as it printed at its end: 2 minutes to set up, build and test, then both configurations side by side (core ended after 6.4 minutes, faintpad after 18). Its five longest benches, in seconds of run time summed over corners and samples while the two configurations shared the cores, were `link` (1378 s, 20 runs), `pair_trim_3mm` (520 s), `model` (478 s), `pair_link` (454 s, 11 runs) and `pair_trim_unequal` (433 s). A second `.ci/run` on commit 618ec77 (the same circuit, with the documents, plots and crossing record after it) took 1189 s with the same verdicts. The runs before this work took 2207 s and 2287 s, and `doc/design_notes.md` (CI run time) says where the time went and what changed.

## Corner crossings

`make crossings` (outside CI) runs each block's shortest bench once at ss, 1.08 V, 85 C; ff, 1.08 V, 85 C; ff, 1.32 V, -40 C; ss, 1.32 V, -40 C; ss MOS with res and cap bcs; ff MOS with res and cap wcs; ff MOS with res wcs at 1.32 V and 85 C; and ff MOS with res and cap wcs at 1.08 V, all on the extracted macro with the drawn receiver. `doc/crossings.md` holds signoff's own table for each case, from the run of 2026-12-26 on the circuit of commit 97c9f25 (the 2 kV clamps, the bank's 10 um switches, the receiver's 100 fF source capacitor and 2 um level shift, `rx_bias` at 2.5 pF; 80 simulations, 9 minutes on eight cores). Every row that the specification holds over its ranges is met at every crossing, and so is every project row that carries its own range. c000 reads at most 282.6 fF (ss, 1.08 V, 85 C) against the 295 fF budget, the link's worst bit is smallest at ff, 1.08 V, 85 C (189.5 mV), the next stage's headroom at ff MOS with wcs passives (20.6 mV), and start-up is slowest at ff MOS with wcs passives and 1.08 V (191.3 ns against 200 ns). The peaking reads 0.86 to 2.01 dB and the bias loop 70.5 to 77.0 degrees with 10 pF. The receiver rows that hold at tt alone read 2.02 to 2.74 for the 2.2 gain, below 2.2 only at ff, 1.08 V, 85 C (2.02), which is no miss of the specification.

## Running it

The project needs `signoff`, the sign-off command installed on this machine. Its last line is the verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN says that everything that failed is on the pending list. It also needs ngspice 45 with d_cosim and the ivlng bridge, Icarus Verilog 13, Verilator 5, the IHP SG13G2 PDK under `$PDK_ROOT`, OpenROAD, Yosys and the OpenROAD flow scripts under `$FLOW_HOME` (default /opt/orfs/flow), make and Python 3 with venv, and KLayout for the layout. `make setup` installs the Python packages of `requirements.txt` (NumPy, pytest, KLayout, matplotlib and cocotb) into build/venv.

Set up and run everything (build, tests, sign-off of every configuration in `signoff/`):

    bash .ci/run

Run the tests alone (they need the layout, which `make layout` draws into build/gds):

    make test

While designing, one bench at one corner runs as `signoff sim signoff/faintpad.toml trim_3mm --corner tt`. Outside CI, `make crossings` and `make model-record` write their records into doc/, and `make plots` remakes the datasheet's plots from runs at tt.

## Ports

The macro faintpad is 237.37 um wide and 95.9 um high. Its pins sit on the edges, except the pad, which is the bond pad itself, and the well pin.

| port | direction | layer and place | use |
|---|---|---|---|
| pad | in | TopMetal2, the 64.2 um plate over the 60 um opening | bond pad |
| vterm | in | Metal2, top edge | termination and receiver reference, vdd - 0.2 V |
| ibias | in | Metal3, top edge | 100 uA bias current into the receiver |
| outp, outn | out | Metal4, right edge | CML output to the next stage |
| code0, code1, code2 | in | Metal3, left edge | bank code from fp_loader, code2 is the MSB |
| vdd | supply | Metal2 rail, right edge, and Metal3, top edge above the clamps | 1.2 V (1.08 to 1.32 V); the top-edge pin takes the PMOS clamp's discharge |
| vss | supply | Metal2 rail along the bottom edge | ground, which is also the substrate |
| nwell | none | Metal1, inside | the pad's N-well, biased inside through rhigh; left unconnected |

The nwell port exists because Magic extracts no junction between the pad's N-well and the substrate. fp_macrowell, the level that every bench places, adds it as ddnwpsub with the drawn area and perimeter. The LEF marks the pin to leave open.

The loader's tester interface is synchronous to clk (50 MHz or less), with rst_n asynchronous.

| port | direction | use |
|---|---|---|
| clk, rst_n | in | clock and active-low reset |
| sdi, shift | in | serial code, MSB first, taken while shift is high |
| commit | in | stores the shift register (or, in sweep mode, the working code) in the shadow register |
| sweep | in | sweep mode while high |
| strobe | in | each rising strobe steps the working code in sweep mode |
| sdo | out | MSB of the shift register |
| code[2:0] | out | bank code: the working code in sweep mode, the shadow register otherwise, 100 after reset |

## Trim loader

`rtl/fp_loader.sv` holds a 3-bit shift register, the shadow register that drives the bank, and a working code for sweep mode. Entering sweep mode loads 000 into the working code, and each rising strobe steps it by one, wrapping from 111 to 000. A strobe that rises on the entry edge is not counted, so every sweep starts its measurements at 000. A commit in sweep mode stores the working code that the bank showed before that clock edge, whether or not it was measured, also when a strobe rises in the same cycle. Sweep mode begins at the first clock edge that samples sweep high and ends at the first that samples it low, so a commit on the edge where it begins stores the shift register, and one on the edge where it ends stores the working code. Leaving sweep mode without a commit returns the bank to the shadow register. Reset clears the shift register, the working code, the sweep state and the strobe edge detector, and sets the shadow register to 100, so an untrimmed part sits mid-range.

`loader_sim` is a cocotb testbench (`benches/loader_tester.py`, top `benches/fp_loader_bench.sv`) of the loader driving the bank of the channel model in Icarus. It first characterises the extracted macro at typical, as the model bench does. A reference of the loader in Python is stepped on every clock and compared with the RTL's outputs at every cycle. The directed cases are a serial load, reset in the middle of a shift and in sweep mode, strobes outside sweep mode and during a shift, commits in sweep mode with and without a strobe in the same cycle, commits on the edges where sweep mode begins and ends, leaving and re-entering sweep mode, nine strobes that wrap, and a strobe held high into sweep entry. The tester's trim procedure then sweeps the eight codes at 1, 2 and 3 nH, measures each on the model, steps round to the best and commits it, and the committed code is measured again. `loader_reset` (`benches/loader_reset.sv`) resets the loader from power-up, mid-shift, after a commit and in sweep mode with every other input unknown, and once more releasing reset with sweep and strobe held high, and counts unknown output bits. The link bench loads code 101 through the same loader in d_cosim, with sweep held low.

`loader_flow` (`benches/loader_flow.sh`, `flow/fp_loader/`) takes the loader through the kit's stock OpenROAD flow with sg13g2_stdcell. The tester may change any input at the rising clock edge, so the SDC gives the inputs no minimum delay and a maximum of 4 ns, with 0.25 ns of setup and 0.1 ns of hold uncertainty on the 20 ns clock. The flow repairs timing once the clock tree is built, with the SDC read again (`flow/fp_loader/post_cts.tcl`), and inserts the hold buffers that the zero input delay needs. Each corner is then timed on its own Liberty and its own parasitics, extracted with the platform's rules and scaled 11 % up at slow and down at fast, with a 5 % derate. The routed loader has 70 cells in 1146.7 um^2.

## Trim

At production test the tester steps through all eight codes in sweep mode and keeps the one with the smallest reflected peak. The reflected step is the wave at the line input less the incident wave (centred on vterm), taken less its own level just before the step arrives. Among codes within 0.05 points of the smallest peak we keep the one whose step, less its settled level as a copy of the incident edge, has the smallest peak. Without that rule, the slow corner's 4 to 5 % termination error makes the best codes at 1 mm tie. The benches, the model bench and the loader's testbench all call `choose()` in `measure/reflect.py`. The datasheet gives the tester's sequence.

## Model

`model/fp_channel_model.sv` is a real-number model of the reflection bench: the source, the line as forward and backward waves, the bond (L and the series R of a Q of 20 at 1.25 GHz), and the pad node with the termination and one shunt branch (a series R and a capacitance that depends on the pad voltage) standing for pad, clamps, bank and receiver together. It steps 0.5 ps with trapezoidal integration, and solves the charge of the nonlinear capacitor exactly in each segment of its table. The source's edge, amplitude and impedance and the line's impedance and delay come from its parameter file, as the model bench reads them from the reflection deck (`benches/reflect_sweep.inc`). The same sources build for Icarus and for Verilator (`make model`), and `tests/test_model.py` holds the model to ngspice decks of the same ideal circuit within 0.02 points, also with a 30 ohm source on a 60 ohm, 0.7 ns line.

The `model` bench (`model/bench.py`) runs at each corner. It measures the admittance of the extracted macro at the pad, with the extracted receiver as its next stage, at 1 MHz for the termination and at 1.25 GHz for each code at pad voltages of 0 V to vdd in 0.1 V steps, and writes the parameter file. It then runs the transistor-level reflection at every code for 1, 2 and 3 mm (the trim benches' own deck), the same 24 cases on the model in both simulators, and the trim procedure on the model from 1 to 3 mm in 0.1 mm steps with the inductance at 0.8, 1.0 and 1.2 times nominal (in Verilator). The rows judge the agreement at 3 mm, and the bench prints it at 1 mm too, where the model reads code 000 up to 0.2 points high, because one series R and C at 1.25 GHz describes the unswitched pad node less well than the switched units.

`make model-record` runs the model bench at the three corners and the seven crossings and the trim on each model over 0.8 to 3.6 nH in 0.05 nH steps, and writes `doc/model_record.md`. That record was made on the core with the schematic receiver and was not remade for the drawn macro.

## Receiver

fp_rx runs a 10.8 um NMOS pair at about 0.41 mA into 0.99 kohm rppd loads, with a cross-coupled NMOS pair of 8 um across the outputs. Each cross device has a tail of its own (about 45 uA), and the two sources meet through a 100 fF MIM and a 4 kohm rppd. Above about 0.4 GHz the capacitor joins them and the pair cancels part of the loads' conductance, well short of all of it, where the stage would latch, so it raises the gain without a larger drop in the loads. At DC only the resistor joins them, the pair cancels 0.20 to 0.26, and the DC gain stays near the plain stage's, so a long run of equal bits does not push the next stage's pair out of saturation. With 200 fF the response peaked 3.6 dB at slow, and 100 fF holds it to 2.01 dB at every corner (`rx_gain`, extracted, commit 06b654b; datasheet, Receiver response and bias line). Each gate sits behind a 50 ohm rppd and a 2 um grounded-gate NMOS to vss, a secondary stage against the thin-oxide gate. The clamps at the pad are a grounded-gate NMOS and a gate-tied PMOS, each one 1.26 um finger whose drain is a 1.26 um by 27.78 um strip, the kit's 2 kV ESD diode strip at the 2 kV design level, each in a closed guard ring. No HBM or CDM figure is claimed, because the kit's models have no snapback (see ESD below).

The tails are 37 fingers of 9.6 by 0.3 um for the pair and 4 for each cross device, mirrored from the reference's 9 fingers, whose current returns through a one-finger 4.8 um bleed diode that carries about 3.4 % of ibias; 45 fingers over 9 centre the bleed's spread over the corners, so the loads carry five times ibias within 2.5 %. ibias flows through a copy of the input device at the pair's current density before it reaches the reference, so the reference's drain sits at the tail's own voltage over corners and over the pad swing, and a PMOS level shift closes the mirror one Vsg above that drain. The copy's gate takes the input common mode through two 100 kohm rhigh resistors. The short tail fingers keep the tail's Vdsat low with little drain junction on the tail node, which would spoil the bootstrap of the pair's Cgs and add input capacitance.

The level shift closes a loop through the ibias pin and the mirror's gate, compensated by 1 pF of MIM from ibias to the level shift's drain. fp_rx brings the loop's break out as two pins, bias_drive (the level shift's drain, the bleed diode and the MIM) and bias_gate (the gates of the reference, the tail and the decoupling gate), and every parent joins them. `rx_loop` breaks the loop there by double injection, with 10 pF on the ibias line, and rows hold the phase margin (at least 60 degrees) and the loop gain at DC (at least 10 dB) at every corner. The level shift is 2 um wide, which keeps its zero with the 1 pF well below the loop's unity gain and gives 73.8 to 73.9 degrees at 10 pF (the 8 um shift gave 51 to 58). `rx_bias` starts the receiver from a zero supply with 2.5 pF on the line, the most that the datasheet allows, and steps ibias by 5 %. Above that the start-up slows sharply (204 ns at 3 pF at ff MOS with wcs passives, 1.08 V, 85 C, and 286 ns at 3.5 pF at fast, against 200 ns allowed), because the 1 pF lifts the bias early and the line then charges on what the mirror leaves of ibias (`doc/design_notes.md`, "Bias loop with 10 pF on the ibias line"). The step's overshoot (about 6 % at 2.5 pF) measures the feed-through of the 1 pF, not the loop's stability.

The receiver benches run on the extracted receiver. `rx_gain` finds the input pair, the cross-coupled pair and their tails of each receiver by their terminals in the netlist that ngspice lists (`measure/devices.py`), and reads the tail current from the supply pin, since extraction renumbers the devices. The kit's rhigh model warns about vmax in every run, at ngspice's first direct Newton attempt on the common-mode node. That attempt fails over to gmin stepping, and the figures do not move with `.option noopiter`, so the warning is harmless.

Without the cross-coupled pair the gain follows the loads' drop, which the next stage's tail headroom at slow bounds, and the plain stage drawn read 2.06 and 34.5 fF at tt against the project's rows of 2.2 and 30 fF (`doc/design_notes.md`, "Drawn receiver"). With it, the pair narrowed and the loads shortened: on the schematic the typical gain is 2.76 and the input capacitance 21.6 fF (the `rx_gain` deck with the schematic in place of the extraction, `doc/design_notes.md`), and drawn and extracted the receiver reads 2.36 and 25.4 fF at tt (results table), with 28 mV of headroom for the next stage's tail at slow, against 15 mV before. A first cross-coupled pair on one shared tail met the same two rows but raised the DC gain so far that the next stage's pair left saturation at ff MOS with wcs passives, 1.08 V and 85 C ("Next stage at ff MOS with wcs passives"); its tails are now split and joined as above. The receiver's input-referred noise rose by about a quarter (datasheet).

## Bank

The bank has seven 12 um cap_cmim units, each with its own 10 um bottom-plate switch and a 0.15/2 um PMOS pull-up, in one row ordered by bit as 2-1-2-0-2-1-2, with a dummy MIM at each end whose plates both sit on vss. Each unit adds 16.5 to 16.7 fF of off load on its bottom plate (extracted, tt). The `bank_flatness` row reads exactly 0 % because the kit's MIM model has no voltage coefficient and the on switches hold the bottom plates, so `bank_cv` also prints the spread of the whole pad node at code 111 over 0 to 1.2 V (`node_spread_pct`, under 1 %).

## Layout

![faintpad](doc/faintpad_layout.png)

The layout is drawn with klayout.db and the kit's PCells, one file a block under `layout/` as the netlists are, with the shared layers, shapes, via stacks, rings and labels in `layout/shapes.py`. `layout/draw_all.py` draws them all, and `make layout` writes them to build/gds: fp_pad, the reference pads fp_refpad and fp_kitpad, fp_clamps, fp_term, fp_bank, the routed core fp_core, the receiver fp_rx, the macro faintpad and the pair faintpad_pair (see Differential pad pair). In faintpad the core sits at the lower left with the bank below the pad, and the receiver to its right on the same bottom edge, so the bank's vss strap runs on into the receiver's vss rail. The pad node leaves the pad's lead on TopMetal1 along the tops of the clamps' stacks and drops through a Metal2 to TopMetal1 stack into the receiver's protected input. vterm runs on Metal2 from the termination's bus to the top edge and to the receiver's reference input. The picture is made by `make layout-picture` (`layout/plot_layout.py`), with each layer in its own colour.

The clamps sit in closed guard rings of four contact columns, P+ to vss round the NMOS and N+ in N-well to vdd round the PMOS. The termination's heads land on a 2.27 um Metal2 bus, which carries 4.54 mA by the process specification's figures against the 4 mA signal peak (SG13G2 Process Specification, section 2.15: 2 mA/um on Metal2 to Metal5, 0.4 mA per Via1 to Via4).

### ESD

The pad is designed for 2 kV HBM (1.33 A). The rule is the kit's own 2 kV ESD diodes: `make layout` draws diodevss_2kv and diodevdd_2kv with the kit's esd PCell (build/gds/kit_*.gds), and `layout/measure_rules.py` measures them with the same code as our paths. Per 1.33 A they carry 1.53 and 1.80 um of Metal1, 3.56 um of Metal2, 231 contacts and 72 Via1 cuts from pad to strip, 1.56 um of Metal1, 3.60 um of Metal2, 606 contacts and 144 Via1 cuts from ring to rail, and 35.00 um2 and 58.08 um of junction. Layers they do not draw follow the process specification's DC figures (Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1 15, TopMetal2 16 mA/um; Cont 0.3 mA, Via1 to Via4 0.4 mA, TopVia1 1.4 mA, TopVia2 10 mA a cut), which the script prints beside each figure. For every forward path (pad to each clamp's drain) and return path (ring to the macro's vss or vdd pin) of faintpad and of both pads of faintpad_pair, the script prints the narrowest width on each metal, the current the path carries with every metal at the kit's width per ampere, the fewest cuts of each via layer that every way from start to end must pass (contacts and TopVia2 included), the current per um and per cut at the level's peak, and each clamp's junction. `make layout` stops when one is short of the kit's. Every path holds. The PMOS clamps return through a vdd pin of their own on the top edge above the clamps, since the receiver's 2 um rail to the right edge's vdd pin carries far less.

| path (faintpad, 2 kV) | narrowest metal | cuts | needed |
|---|---|---|---|
| pad to each clamp's drain | Metal1 1.80 um, Metal2 to Metal5 3.60 um, TopMetal1 8.00 um | Cont 231, Via1 162, Via2 to Via4 91, TopVia1 21, TopVia2 12 | Metal2 3.56 um, Cont 231, Via 72, TopVia1 21, TopVia2 3 |
| NMOS ring to vss pin | Metal1 2.50 um, stacked strap (carries 1.37 A) | Cont 851 | Metal1 1.56 um, Cont 606 |
| PMOS ring to the top-edge vdd pin | Metal2 3.60 um, Metal3 3.60 um (carries 1.33 A) | Cont 851, Via1 294, Via2 217 | Metal2 and Metal3 3.60 um, Via1 and Via2 144 |
| pad to termination | 2.27 um | Via1 64, Via2 64, Via3 64, Via4 64, TopVia1 16 | 4 mA by the DC figures |

The receiver's input pair is a common centroid (AABB BBAA) with dummies at both ends and the cross-coupled pair's two devices beside it in the same row, each with its source strap down to its own tail bus, the 4 kohm between the straps and the 100 fF MIM above them; the tail pieces of all three tails are interdigitated with the reference and the bleed diode along the bottom, the loads sit side by side, and the protection sits beside the gates inside its own P+ ring. The whole receiver is inside a substrate ring.

Every drawn cell is clean in the kit's DRC with the recommended pad rules and matches its schematic in LVS (`signoff/core.toml`). fp_core is checked against a flat schematic of all its devices, and faintpad against fp_core and fp_rx placed in its schematic, so its LVS checks the wiring between them. fp_refpad and fp_kitpad have no device, which signoff's LVS refuses, so the script checks that each stack is one net. The kit's Pad.d1R check does not see an Activ that the P+ plate hides from the opening, so the script measures the distance itself (12.0 um in fp_pad, 11.28 um in fp_core, where the NMOS clamp's ring is nearest). Magic extracts no junction between the pad's N-well and the substrate, so the script prints the drawn well (5223.41 um2 and 303.08 um), which fp_padwell, fp_corewell and fp_macrowell carry as ddnwpsub and `tests/test_padwell_size.py` holds.

`layout/write_lef.py` writes the LEF abstract of faintpad (`make lef`, build/lef/faintpad.lef) from the drawn macro. The pad's lower metals are sparse on purpose, so an integrator's router must keep out of the whole macro, since wires under the plates would add up to 150 fF at the pad. The abstract therefore obstructs the whole outline on Metal1 to TopMetal2 and opens only the pins at the edge. For each signal and supply port the writer takes the metal under its label within 2 um of the outline as the pin and cuts the obstruction on that layer back round it by the layer's spacing, which it reads from the kit's technology LEF (sg13g2_tech.lef under libs.ref/sg13g2_stdcell). Since a wire enters across the edge, it runs beside the obstruction for at most the cut-out's depth, and the obstruction counts as a wide shape, so the spacing table gives 0.24 um on Metal2 to Metal5. The rest of the pin's metal stays under the obstruction. The writer stops when such a port's metal does not reach the edge, or when a cut-out would uncover any metal but the pins. The bond pad keeps its whole TopMetal2 plate as its pin, under the obstruction, with the property connection "bond", and the nwell pin likewise with connection "open". signoff's lef item checks the abstract against the drawing.

`tests/test_lef_route.py` reads the kit's technology LEF and each LEF into OpenROAD, places the macro in a die 40 um larger on each side, puts an IO pin on the die's edge facing each edge pin and routes one net to each on one thread (`global_route -allow_congestion`, then `detailed_route`). It requires no violation, every pin reached and no routed shape inside the outline beyond a pin's cut-out. The detailed router refuses a signal net on a POWER or GROUND pin (DRT-0307), so the test sets vdd and vss to signal pins in its own copy of the library and routes them as the signal nets rail_vdd and rail_vss. Both LEFs pass (9 pins of faintpad and 12 of faintpad_pair, a few seconds each, on commit 61c3f11). A planted LEF with its pins under the obstruction, as the first writer made them, fails: the router reaches each of its pins by running 0.3 um into the macro, with no violation reported, which only the check on routed shapes catches.

Our own rule measurement, `layout/measure_rules.py`, runs in `make layout` on every drawn cell. In the macro every N+ area outside a well lies within 12.0 um of a substrate tie (LU.b, 20 um), the largest distance being in the receiver. Beside wide lines the least space is 0.35 um on Metal1 (0.22 um), 0.40 um on Metal2 and 0.8 um on Metal5 (0.24 um, and 0.6 um for lines over 10 um), and TopMetal2 has no wide line with a neighbour within reach.

## Differential pad pair

faintpad_pair is the differential version for a link whose far end drives a pair. It holds two pad cores, pad_p and pad_n, each with its own 50 ohm termination to vterm, so each pad stays matched to its own single-ended wave (100 ohm differential, with the common mode terminated too), and one fp_rx between them that compares pad_p with pad_n. outp is high when pad_p is above pad_n. The two cores are mirror images about the axis between the receiver's inputs, so the two pad routes are the same 105 um of 3 um TopMetal1 and their extracted pad nodes differ by 0.009 fF (118.674 and 118.665 fF, `signoff extract signoff/core.toml faintpad_pair` on 2026-12-25 at commit ea1d4cf, layout extraction). One loader, fp_pair_loader, holds a code for each pad.

```
 source p --- bond --- pad_p --+-- fp_core (pad, clamps, term to vterm, bank) <-- code_p <--+
                               +-- fp_rx inp                                       fp_pair_loader <-- tester
 source n --- bond --- pad_n --+-- fp_core (mirrored)                      <-- code_n <--+
                               +-- fp_rx inn --> outp, outn
```

![faintpad_pair](doc/faintpad_pair_layout.png)

The pair is 385.0 um wide and 95.9 um high. Its pins are on the edges, except the two bond pads and the well pins.

| port | direction | layer and place | use |
|---|---|---|---|
| pad_p, pad_n | in | TopMetal2, each pad's plate | bond pads of the pair |
| vterm | in | Metal2, top edge | both terminations and the receiver's reference, vdd - 0.2 V |
| ibias | in | Metal3, bottom edge | 100 uA bias current into the receiver |
| outp, outn | out | Metal4, bottom edge | CML output, outp high when pad_p is above pad_n |
| code_p0 to code_p2 | in | Metal3, left edge | pad_p's bank code from fp_pair_loader, code_p2 is the MSB |
| code_n0 to code_n2 | in | Metal3, right edge | pad_n's bank code |
| vdd | supply | Metal3, bottom edge, and Metal3, top edge above each core | 1.2 V (1.08 to 1.32 V); the top-edge pins take the PMOS clamps' discharges |
| vss | supply | Metal2, bottom edge | ground and substrate |
| nwell_p, nwell_n | none | Metal1, top edge | each pad's N-well; left unconnected |

fp_pairwell, the level that the pair's benches place, adds each well's junction to the substrate as ddnwpsub with the drawn size (5223.41 um2 and 303.08 um each), which `tests/test_padwell_size.py` holds. The LEF (build/lef/faintpad_pair.lef) is written as the single macro's, with every signal and supply pin opened at the edge, the bond pads marked "bond" and both well pins marked to leave open.

`rtl/fp_pair_loader.sv` has the single loader's tester interface plus side, and places two fp_loader. The serial load shifts six bits, code_p first and MSB first, and a commit outside sweep mode stores both codes. side is read on the edge where sweep mode begins and names the pad that the sweep trims (0 for pad_p). From that edge to the edge where sweep mode ends, commit and strobe reach only the swept pad's loader, so the other pad keeps its code through the whole sweep. Reset sets both codes to 100. The routed pair loader has 156 cells of sg13g2_stdcell in 2498.4 um^2 (`pair_loader_flow` in the CI run of the Results section).

The tester trims pad_p and then pad_n, each by the single pad's procedure with the other pad's source resting at vterm:

1. Reset, or start from any state outside sweep mode. Hold side low and raise sweep. pad_p shows code 000 after the next rising clk.
2. Measure pad_p's reflected peak at each of the eight codes, stepping with strobe, keep the best as for the single pad, strobe round to it and commit it. Lower sweep.
3. Set side high and raise sweep, so pad_n shows 000. Sweep and commit pad_n in the same way, then lower sweep and side.
4. Measure each pad once more. Each must read the peak that its own sweep found, which shows that the second sweep left pad_p's code alone.

`pair_loader_sim` runs this procedure in cocotb on two channel models with 1 and 3 nH bonds, with a Python reference of the pair loader's rules compared on every clock. Its directed cases trim both pads and measure both again, load the two codes serially and read them back on sdo, trim both again with 111 111 waiting in the shift register, change side during a sweep, commit in sweep mode with each side, load serially between the two sweeps, reset during the second sweep and commit on the edges where sweep mode begins and ends. On the edge where each pad's sweep begins, the case reads both loaders' shadow registers: the swept pad's takes its half of the shift register and the other pad's keeps its code. `pair_loader_reset` and `pair_loader_flow` run the single loader's scripts (`benches/loader_reset.sh` and `benches/loader_flow.sh`) on the pair loader, whose flow settings (`flow/fp_pair_loader/config.mk`) take fp_loader's and change only the design and its sources. `benches/loader_sim.py` runs either testbench.

The pair's benches place the extracted pair. `pair_trim_1mm`, `pair_trim_3mm` and `pair_trim_unequal` sweep each pad in turn with the other pad's source at rest, pad_n's sweep holding pad_p at the reset code 100. The tester holds pad_p at its trimmed code there instead, and at tt holding code 000 instead moved pad_n's peaks by at most 0.0006 points (`signoff sim signoff/faintpad.toml pair_trim_unequal --corner tt` with the hold code edited, 2026-12-25, extracted core and receiver with the schematic top). `pair_trim_3mm` also runs the differential reflection of all 64 code pairs with antiphase sources and reports the return loss at the pair of codes that the trim picks. `pair_link` loads code 101 on both pads through fp_pair_loader in d_cosim and sends 100 mV on each pad in antiphase through 3 mm bonds, 24 bits of which 16 are judged (135 and 127 for PRBS7). The skew, unequal-bond and common-mode cases run at ff, 1.08 V and 85 C, where the single pad's link margin is smallest. There `pair_trim_unequal` picks 000 for pad_p and 100 for pad_n (at tt 000 and 101), and `pair_link_unequal` loads those codes. Its worst bit reads 206.6 mV with them (`signoff sim signoff/faintpad.toml pair_link_unequal --corner fast --at vdd=1.08 --at vterm=0.88` on commit a313c42), while the 206 mV in the table above was read with 000 and 101. The common-mode case steps both sources 100 mV up and back down six bits later, and counts judged bits whose output changes sign.

## Files

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block; fp_core is the flat schematic of the drawn core, faintpad places fp_core and fp_rx, faintpad_pair places two fp_core and one fp_rx, and fp_padwell, fp_corewell, fp_macrowell and fp_pairwell are the unlisted levels that add the N-well junction |
| layout/ | the drawing script, our own rule measurement, the LEF writer and the picture script |
| benches/ | ngspice decks of each row (benches/core/ holds core.toml's reflection decks, which place the core and the receiver), the loader's d_cosim wrapper, its reset test, cocotb testbench and flow script, and the crossing and model-record scripts |
| rtl/ | fp_loader.sv and fp_pair_loader.sv, which places two fp_loader |
| model/ | the channel model in SystemVerilog, its harness, the characterisation and the model bench |
| flow/ | the OpenROAD flow settings of both loaders, their constraints and the repair after the clock tree |
| measure/ | the reflection, trim, link and device-finding measurements that the benches run |
| tests/ | tests of those measurements, the model, the LEF writer and the layout's own checks, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | both configurations, the locked limits, the process crossings and the pending list |
| doc/ | datasheet and its plots, design review table, design notes, crossing and model records, the plot and table scripts and the layout picture |
