# faintpad datasheet

faintpad is a single-ended 2.5 Gb/s receive pad macro for IHP SG13G2, for link chips in wire-bonded packages. It contains a low-capacitance bond pad, a grounded-gate NMOS and a gate-tied PMOS clamp, a 50 ohm rppd termination to vterm, a 3-bit MIM bank that compensates the bond wire's inductance, and a CML input stage that drives the next CML stage on the die. The bank is set at production test with a small SystemVerilog loader (fp_loader), which has a serial load and a sweep mode for the tester.

A bond of inductance L in front of a 50 ohm termination looks like a short 50 ohm line once the pad carries a shunt capacitance of L/Z0^2, about 0.4 pF per nH. The bank adds 0.2 pF per code step on top of the macro's own 0.26 pF, so every bond from 0.8 to 3.6 nH has a code within about half a step of its match. The pad keeps its own share small by patterning Metal1 to Metal5 over a P+ plate in an N-well, both floating behind rhigh, so the metal, the P+/N-well junction and the N-well/substrate junction add in series.

## Pins

Macro faintpad (the pad core fp_core with its receiver fp_rx), 237.37 x 95.9 um:

| pin | type | direction | range | layer, place | use |
|---|---|---|---|---|---|
| pad | analog | in | 0 V to vdd | TopMetal2 plate | bond pad, 60 x 60 um opening |
| vterm | analog | in | vdd - 0.2 V | Metal2, top edge | termination and receiver reference, carries the 50 ohm termination's current |
| ibias | analog | in | 100 uA into the pin | Metal3, top edge | receiver bias |
| outp, outn | analog | out | about 0.92 V common mode at tt | Metal4, right edge | CML output into the next stage's differential pair |
| code0, code1, code2 | digital | in | 0 V or vdd | Metal3, left edge | bank code from fp_loader, code2 is the MSB; 1 switches units in |
| vdd | supply | | 1.08 to 1.32 V | Metal2 rail, right edge, and Metal3, top edge | supply; the top-edge pin above the clamps takes the PMOS clamp's discharge and must join the chip's vdd and its rail clamp by the shortest path |
| vss | ground | | 0 V | Metal2 rail, bottom edge | ground and substrate |
| nwell | none | | | Metal1, inside | the pad's N-well, biased inside; leave unconnected |

Trim loader (fp_loader, synchronous to clk, rst_n asynchronous):

| pin | direction | use |
|---|---|---|
| clk | in | tester clock, 50 MHz or less |
| rst_n | in | active-low reset |
| sdi | in | serial code, MSB first, taken on each rising clk while shift is high |
| shift | in | shift enable |
| commit | in | stores a code in the shadow register |
| sweep | in | sweep mode while high |
| strobe | in | a rising strobe steps the working code in sweep mode |
| sdo | out | MSB of the shift register |
| code[2:0] | out | bank code, 100 after reset |

| register | reset | written by |
|---|---|---|
| shift register | 000 | sdi while shift is high |
| shadow register | 100 | commit (shift register outside sweep mode, working code in sweep mode) |
| working code | 000 | 000 on entering sweep mode, +1 on each rising strobe in sweep mode, wrapping from 111 to 000 |

code[2:0] shows the working code in sweep mode and the shadow register otherwise. Sweep mode begins at the first rising clk that samples sweep high and ends at the first that samples it low. A commit on the edge where it begins stores the shift register, and a commit on the edge where it ends stores the working code.

The inputs may change from the rising edge of clk to 4 ns after it, and must then hold until the next rising edge (20 ns clock, zero hold at the pins, 0.25 ns of setup and 0.1 ns of hold uncertainty, both Liberty corners with a 5 % derate). The routed loader has 70 cells of sg13g2_stdcell in 1146.7 um^2 (`loader_flow`).

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| vdd | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| vterm | | vdd - 0.2 | | V |
| ibias | | 100 | | uA |
| ibias line capacitance | | | 2.5 | pF |
| bond inductance | 0.8 | 1 to 3 | 3.6 | nH (1 nH per mm, Q of 20 at 1.25 GHz) |
| data rate | | 2.5 | | Gb/s NRZ |
| swing at the pad | | 200 | | mV peak to peak, centred on vterm |
| source | | 50 ohm, 200 ps 10-90 % | | |
| loader clock | | | 50 | MHz |

The receiver compares the pad with vterm, so the signal must be centred on vterm, and an offset of its mean comes off the output's margin.

The figures below are taken at the corners tt (1.2 V, 27 C), slow (ss, res and cap wcs, 1.08 V, -40 C) and fast (ff, res and cap bcs, 1.32 V, 85 C), with vterm = vdd - 0.2 V and ibias = 100 uA. The reflection benches drive the pad from a 50 ohm source with a 200 mV step of 200 ps (10-90 %) through a 1 ns line and the bond. The next CML stage is an identical fp_rx on its own supply with 10 fF per output.

## Results

Every row of the specification and the project's own rows, as `.ci/run` ran them on 2026-12-26 (commit 97c9f25, 1200 s of wall time on 8 cores). Minimum and maximum are over the three corners, the mismatch samples and each row's own supply or temperature points, and typical is the tt value of the nominal sample. The netlist column says what was simulated. Every drawn cell is simulated from its extracted layout, capacitance only: the core, the receiver, the whole macro and the pair. The model rows come from the real-number model, whose parameters the model bench measures on that same extracted macro at the same corner. The loader rows come from their RTL in Icarus and from the routed netlists of the OpenROAD flow. Every row is met. The minima of the mismatch rows are the worst of 8 fixed seeds and no bound on the spread: the same receiver read 168.88 mV over another draw at ff, 1.08 V, 85 C (Receiver response and bias line).

The table was generated by `doc/results_table.py` from that run's `values.csv` files.

| Row | Description | Limit | Minimum | Typical | Maximum | Unit | Netlist | Configuration |
|---|---|---|---|---|---|---|---|---|
| reflect_1mm | peak reflected step through a 1 mm bond after trim | at most 15 | 2.673 | 2.673 | 5.351 | % | extracted macro | faintpad |
| reflect_3mm | peak reflected step through a 3 mm bond after trim | at most 15 | 8.014 | 8.014 | 8.233 | % | extracted macro | faintpad |
| reflect_3mm_stretch | stretch goal for the 3 mm bond | at most 10 (stretch) | 8.014 | 8.014 | 8.233 | % | extracted macro | faintpad |
| return_loss_3mm | worst return loss from DC to 1.25 GHz through a 3 mm bond at the trimmed code | at least 10 | 16.44 | 17.98 | 18.79 | dB | extracted macro | faintpad |
| pad_cap_ratio | capacitance of the pad over that of the solid reference pad, both at 0.6 V | at most 0.5 | 0.2804 | 0.2804 | 0.2804 |  | extracted | faintpad |
| bank_flatness | (largest - smallest) / smallest bank capacitance at code 111 over pad voltages 0 to 1.2 V | at most 10 | 0 | 0 | 0 | % | extracted macro | faintpad |
| shunt_monotonic | smallest rise of the pad's shunt capacitance from one code to the next, over pad voltages of 0 to 1.2 V; 1 fF is the resolution of the measurement | at least 1 | 182 | 202.8 | 222.3 | fF | extracted macro | faintpad |
| bank_range_short | shunt capacitance at the pad at code 000, at VTERM and 1.25 GHz; a 0.8 nH bond needs 0.32 pF | at most 320 | 269.9 | 275.5 | 279.7 | fF | extracted macro | faintpad |
| bank_range_long | shunt capacitance at the pad at code 111, at VTERM and 1.25 GHz; a 3.6 nH bond needs 1.44 pF | at least 1440 | 1555 | 1707 | 1848 | fF | extracted macro | faintpad |
| main_function_typical | smallest sign-corrected peak differential output over the judged bits | at least 150 | 220.9 | 220.9 | 220.9 | mV | extracted macro | faintpad |
| main_function | the same at every corner | at least 150 | 186.9 | 220.9 | 257.9 | mV | extracted macro | faintpad |
| main_function_mismatch | the same at the typical corner over fixed-seed mismatch samples | at least 150 | 219.2 |  | 237 | mV | extracted macro | faintpad |
| power | receiver and bias power while the pattern is received | at most 3 | 0.7224 | 0.7224 | 0.7224 | mW | extracted macro | faintpad |
| clamp_leak_stretch | largest clamp leakage with the pad at 0 V or at the supply | at most 1 (stretch) | 8.723e-05 | 0.0007849 | 0.005123 | uA | extracted | faintpad |
| model_agree_icarus | largest difference of the reflected peak, model in Icarus against transistors, over the eight codes, 3 mm bond | at most 1.5 | 0.0974 | 0.1161 | 0.1364 | pp | model | faintpad |
| model_agree_verilator | the same with the model in Verilator | at most 1.5 | 0.0974 | 0.1161 | 0.1364 | pp | model | faintpad |
| model_trim_proof | worst reflected peak after trim on the model, bonds of 1 to 3 mm with inductance 20% either way | at most 15 | 9.653 | 9.653 | 9.768 | % | model | faintpad |
| model_trim_choice | largest distance, in codes, between the model's choice and the transistor-level best, at each length checked | at most 1 | 0 | 0 | 0 |  | model | faintpad |
| loader_bench | failures of the loader's self-checking testbench around the model | at most 0 | 0 | 0 | 0 |  | RTL and model | faintpad |
| loader_reset | output bits unknown after reset in Icarus, other inputs unknown during reset | at most 0 | 0 | 0 | 0 |  | RTL | faintpad |
| loader_routed | violations left by the detailed router in the OpenROAD flow | at most 0 | 0 | 0 | 0 |  | routed netlist | faintpad |
| loader_setup_slow | worst setup slack, slow Liberty, 5 % derate | at least 0 | 14.14 | 14.14 | 14.14 | ns | routed netlist | faintpad |
| loader_hold_slow | worst hold slack, slow Liberty, 5 % derate | at least 0 | 0.3619 | 0.3619 | 0.3619 | ns | routed netlist | faintpad |
| loader_setup_fast | worst setup slack, fast Liberty, 5 % derate | at least 0 | 15.08 | 15.08 | 15.08 | ns | routed netlist | faintpad |
| loader_hold_fast | worst hold slack, fast Liberty, 5 % derate | at least 0 | 0.0913 | 0.0913 | 0.0913 | ns | routed netlist | faintpad |
| rx_gain_typical | differential gain at 1.25 GHz into the next CML stage plus 10 fF per side | at least 2.2 | 2.367 | 2.367 | 2.367 |  | extracted receiver | faintpad |
| rx_gain | the same at every corner | at least 1.6 | 1.98 | 2.367 | 2.745 |  | extracted receiver | faintpad |
| main_function_low_supply | smallest sign-corrected peak differential output, ff at 1.08 V and 85 C | at least 150 | 189.5 |  | 189.5 | mV | extracted macro | faintpad |
| main_function_prbs7 | the same over one whole PRBS7 period (x^7 + x^6 + 1), ff at 1.08 V and 85 C | at least 150 | 183.9 |  | 183.9 | mV | extracted macro | faintpad |
| main_function_prbs7_corners | the same over one whole PRBS7 period at every corner, where the receiver's peaking differs most | at least 150 | 181.2 | 217.9 | 253.4 | mV | extracted macro | faintpad |
| main_function_low_supply_mismatch | the same over fixed-seed mismatch samples | at least 150 | 188.1 |  | 202.1 | mV | extracted macro | faintpad |
| rx_peaking | largest differential gain up to 2.5 GHz over the gain at 1 MHz, into the next CML stage plus 10 fF per side | at most 3 | 0.8576 | 1.279 | 1.998 | dB | extracted receiver | faintpad |
| rx_saturation | smallest Vds - Vdsat of the input pair, the cross-coupled pair and their tails, pad at vterm + 0.1 V and vterm - 0.1 V | at least 0 | 37.12 | 201.2 | 201.2 | mV | extracted receiver | faintpad |
| rx_next_saturation | smallest Vds - Vdsat of the next stage's input pair and its tail at balance and at both polarities of its input swing, and of its cross-coupled pair and that pair's tails at balance | at least 0 | 30.22 | 127.2 | 129.4 | mV | extracted receiver | faintpad |
| rx_tail_accuracy | largest error of the tail current against five times ibias over the pad swing | at most 5 | 1.065 | 1.065 | 2.015 | % | extracted receiver | faintpad |
| rx_next_saturation_low_supply | the next stage's headroom at 1.08 V and 85 C, which the three corners do not reach | at least 0 | 36.06 | 102.7 | 102.7 | mV | extracted receiver | faintpad |
| rx_saturation_high_supply | the receiver's headroom at 1.32 V and -40 C | at least 0 | 213.9 | 241.2 | 257.3 | mV | extracted receiver | faintpad |
| rx_input_cap | receiver input capacitance at 1.25 GHz, inn at vterm | at most 30 | 25.75 | 25.75 | 25.75 | fF | extracted receiver | faintpad |
| rx_bias_startup | time from the start of a 20 ns supply ramp until the tail first reaches 99 % of its settled current, 2.5 pF on the ibias line | at most 200 | 37.98 | 133.9 | 133.9 | ns | extracted receiver | faintpad |
| rx_bias_settled | settled tail current after start-up against five times ibias | at most 5 | 0.3209 | 0.531 | 1.998 | % | extracted receiver | faintpad |
| rx_bias_overshoot | overshoot of the tail current on a 5 % ibias step with 2.5 pF on the ibias line; it measures the step fed through the 1 pF compensation capacitor, not the loop's phase margin | at most 20 | 5.768 | 5.879 | 6.007 | % | extracted receiver | faintpad |
| rx_loop_phase_margin | phase margin of the tail bias loop by double injection at its break, 10 pF on the ibias line, the next stage as load | at least 60 | 73.75 | 73.83 | 73.91 | deg | extracted receiver | faintpad |
| rx_loop_gain | gain of the tail bias loop at DC (1 kHz), from the same double injection | at least 10 | 23.45 | 25.35 | 27.2 | dB | extracted receiver | faintpad |
| pair_loader_bench | failures of the pair loader's self-checking testbench around two channel models | at most 0 | 0 | 0 | 0 |  | RTL and model | faintpad |
| pair_loader_reset | output bits unknown after reset in Icarus, other inputs unknown during reset | at most 0 | 0 | 0 | 0 |  | RTL | faintpad |
| pair_loader_routed | violations left by the detailed router in the OpenROAD flow | at most 0 | 0 | 0 | 0 |  | routed netlist | faintpad |
| pair_loader_setup_slow | worst setup slack, slow Liberty, 5 % derate | at least 0 | 13.34 | 13.34 | 13.34 | ns | routed netlist | faintpad |
| pair_loader_hold_slow | worst hold slack, slow Liberty, 5 % derate | at least 0 | 0.3284 | 0.3284 | 0.3284 | ns | routed netlist | faintpad |
| pair_loader_setup_fast | worst setup slack, fast Liberty, 5 % derate | at least 0 | 14.74 | 14.74 | 14.74 | ns | routed netlist | faintpad |
| pair_loader_hold_fast | worst hold slack, fast Liberty, 5 % derate | at least 0 | 0.0774 | 0.0774 | 0.0774 | ns | routed netlist | faintpad |
| pair_trim_1mm | larger of the two pads' peak reflected steps after each pad's own trim, 1 mm bonds | at most 15 | 2.669 | 2.669 | 5.383 | % | extracted pair | faintpad |
| pair_trim_3mm | the same with 3 mm bonds | at most 15 | 8.012 | 8.012 | 8.228 | % | extracted pair | faintpad |
| pair_trim_unequal | the same with 1 mm on pad_p and 3 mm on pad_n, each pad at its own code | at most 15 | 8.012 | 8.012 | 8.228 | % | extracted pair | faintpad |
| pair_range_short | larger of the two pads' shunt capacitance at code 000, at VTERM and 1.25 GHz, with the other pad resting behind its own bond and line | at most 320 | 274.1 | 280.2 | 285.3 | fF | extracted pair | faintpad |
| pair_budget_short | the same within the pad-node budget | at most 295 | 274.1 | 280.2 | 285.3 | fF | extracted pair | faintpad |
| bank_budget_short | pad-node capacitance of the macro at code 000 at VTERM and 1.25 GHz, within the pad-node budget | at most 295 | 269.9 | 275.5 | 279.7 | fF | extracted macro | faintpad |
| pair_return_loss | worst differential return loss from DC to 1.25 GHz through 3 mm bonds at the codes that the trim picks | at least 10 | 16.44 | 17.85 | 18.57 | dB | extracted pair | faintpad |
| pair_link | smallest sign-corrected peak differential output, 2.5 Gb/s alternating pattern with 200 mV peak to peak differential at the pads, 3 mm bonds | at least 150 | 196.9 | 232.8 | 271.9 | mV | extracted pair | faintpad |
| pair_link_mismatch | the same at the typical corner over fixed-seed mismatch samples | at least 150 | 219.4 |  | 238.7 | mV | extracted pair | faintpad |
| pair_link_prbs7 | the same over one whole PRBS7 period (x^7 + x^6 + 1), ff at 1.08 V and 85 C | at least 150 | 190.6 |  | 190.6 | mV | extracted pair | faintpad |
| pair_link_skew | the alternating pattern with pad_n's source 20 ps after pad_p's, ff at 1.08 V and 85 C | at least 150 | 198.8 |  | 198.8 | mV | extracted pair | faintpad |
| pair_link_unequal | the alternating pattern through 1 mm on pad_p at code 000 and 3 mm on pad_n at code 100, the codes that the trim picks at ff, 1.08 V and 85 C | at least 150 | 202.3 |  | 202.3 | mV | extracted pair | faintpad |
| pair_common_mode_flips | judged bits read wrong when the common mode of both pads steps up by 100 mV and back during the alternating pattern | at most 0 | 0 |  | 0 |  | extracted pair | faintpad |
| pair_common_mode | smallest sign-corrected peak differential output over the same pattern and step | at least 150 | 184.6 |  | 184.6 | mV | extracted pair | faintpad |
| reflect_1mm | peak reflected step through a 1 mm bond after trim, routed core extracted | at most 15 | 2.682 | 2.682 | 5.286 | % | extracted core and receiver | core |
| reflect_3mm | peak reflected step through a 3 mm bond after trim, routed core extracted | at most 15 | 8.021 | 8.021 | 8.244 | % | extracted core and receiver | core |
| reflect_3mm_stretch | stretch goal for the 3 mm bond, routed core extracted | at most 10 (stretch) | 8.021 | 8.021 | 8.244 | % | extracted core and receiver | core |
| return_loss_3mm | worst return loss from DC to 1.25 GHz through a 3 mm bond at the trimmed code, routed core extracted | at least 10 | 16.42 | 18.04 | 18.88 | dB | extracted core and receiver | core |
| pad_cap_ratio | extracted pad over extracted solid reference pad, both at 0.6 V | at most 0.5 | 0.2804 | 0.2804 | 0.2804 |  | extracted | core |
| bank_flatness | (largest - smallest) / smallest bank capacitance at code 111 over pad voltages 0 to 1.2 V, bank extracted | at most 10 | 0 | 0 | 0 | % | extracted bank | core |
| clamp_leak_stretch | largest clamp leakage with the pad at 0 V or at the supply, clamps extracted | at most 1 (stretch) | 8.723e-05 | 0.0007849 | 0.005123 | uA | extracted | core |
| rx_gain_drawn | differential gain at 1.25 GHz into the next CML stage plus 10 fF per side, receiver extracted | at least 1.6 | 1.98 | 2.367 | 2.745 |  | extracted receiver | core |
| main_function_drawn | smallest sign-corrected peak differential output of the 2.5 Gb/s link through a 3 mm bond, macro extracted | at least 150 | 186.9 | 220.9 | 257.9 | mV | extracted macro | core |
| pair_link_drawn | smallest sign-corrected peak differential output of the 2.5 Gb/s link with 200 mV peak to peak differential through 3 mm bonds, pair extracted | at least 150 | 196.9 | 232.8 | 271.9 | mV | extracted pair | core |

## Receiver response and bias line

The cross-coupled pair's sources are joined by 100 fF and 4 kohm, so the receiver's gain rises above its DC value by at most 2.01 dB up to 2.5 GHz (peaking, `rx_peaking`, at most 3 dB):

| corner | gain at 1 MHz | gain at 1.25 GHz | peaking | input capacitance |
|---|---|---|---|---|
| tt | 2.41 | 2.367 | 1.28 dB | 25.75 fF |
| slow | 3.06 | 2.745 | 2.00 dB | 25.71 fF |
| fast | 1.96 | 1.980 | 0.86 dB | 25.51 fF |

The peaking is largest at slow, 1.32 V and -40 C (2.01 dB). These figures are from `signoff sim signoff/faintpad.toml rx_gain --corner CORNER` on commit 06b654b, extracted receiver. With this receiver the link's worst bit at ff, 1.08 V, 85 C read 189.95 mV, and 168.88 mV over the 8 mismatch samples of the draw of commit e8dead6 (`signoff sim signoff/faintpad.toml link --corner fast --at vdd=1.08 --at vterm=0.88`, extracted macro).

The ibias pin sits at 0.80 V at slow, 0.89 V at tt and 0.97 V at fast. The line that feeds it may carry at most 2.5 pF. The tail bias loop alone holds at least 60 degrees of phase margin up to 20 pF (61.9 degrees at fast, 58.5 at 25 pF), and `rx_loop` judges it at 10 pF (73.8 to 73.9 degrees, 23.4 to 27.2 dB at DC). The limit comes from start-up: with 2.5 pF the tail first reaches 99 % of its current 133.9 ns after the start of the supply ramp at tt, 53.7 ns at slow and 38.0 ns at fast (`rx_bias`, at most 200 ns, commit 7a3a952), and 191.3 ns at ff MOS with wcs passives, 1.08 V, 85 C, the crossing where 3 pF started slowest (`signoff sim signoff/crossings/process.toml rx_bias --corner ff_passives_wcs --at vdd=1.08 --at vterm=0.88`, commit 7a3a952). There 3 pF takes 204 ns (`make crossings`, commit 37a164d), and at fast 3.5 pF takes 286 ns and 10 pF 377 ns. At fast the tail then falls several percent below its final current while the ibias line charges, and settles within 1 % only much later. The loop figures are from `rx_loop` with the line's capacitance changed, extracted receiver, commit 06b654b (`doc/design_notes.md`, "Bias loop with 10 pF on the ibias line").

## PRBS7 eye

`link_prbs7` sends one whole PRBS7 period (x^7 + x^6 + 1) through a 3 mm bond at each corner, and `measure/link.py` folds the differential output's zero crossings over the 127 judged bits onto the bit grid. The eye's width is one bit less the spread of those crossings, and its height is the lowest one less the highest zero sampled half a bit after the middle of that spread.

| corner | worst bit | eye height | eye width |
|---|---|---|---|
| tt | 217.94 mV | 437.14 mV | 0.929 UI |
| slow | 253.38 mV | 524.95 mV | 0.904 UI |
| fast | 181.15 mV | 363.06 mV | 0.951 UI |
| ff, 1.08 V, 85 C | 183.9 mV | 369.36 mV | 0.95 UI |

These are from `signoff sim signoff/faintpad.toml link_prbs7 --corner CORNER` (`make plots`) on the circuit of commit 97c9f25, extracted macro, the same circuit as the results table above. One corner takes about 150 s of CPU time (a calibration run over the first 20 bits and the run through the loader).

## Trim at production test

The tester measures the reflected step at the pad through the package and the bond, the same way the benches do. It sends a step of the stated edge through a matched 50 ohm path, takes the reflected wave less its own level just before the step arrives, and reads the largest magnitude over the 3 ns after arrival, in percent of the incident step. The code is set through the loader:

1. Assert rst_n, or start from any state outside sweep mode.
2. Raise sweep. After the next rising clk the bank shows code 000.
3. Measure the reflected peak, then raise strobe for one clock and lower it again. The bank shows the next code after the rising clk that sees strobe high. Repeat until all eight codes are measured. The eighth strobe wraps the code back to 000.
4. Keep the code with the smallest peak. Among codes within 0.05 points of that peak, keep the one whose step, less its settled level as a copy of the incident edge, has the smallest peak. Without this rule a termination error ties the codes at short bonds, because every code then settles to the same 4 to 5 % level.
5. Strobe up to the chosen code and raise commit for one clock. The shadow register takes the code that the bank showed before that clock edge, whether or not it was measured, and also when a strobe rises in the same cycle.
6. Lower sweep. The bank then follows the shadow register.

The shadow register does not survive reset or power-down. In the field the code is loaded serially: three clocks with shift high and sdi carrying the code MSB first, then one clock with commit high. The link bench loads code 101 this way, with sweep held low, before it receives the pattern.

At tt the transistor-level benches pick code 000 at 1 mm, 011 at 2 mm and 101 at 3 mm. The model picks 001 at 1 mm and the same codes at 2 and 3 mm, and `loader_sim` commits exactly these through the loader. At 1 mm codes 000 and 001 lie 0.02 points apart on the transistors (2.73 and 2.75 %), and the model reads code 000 0.1 to 0.2 points high, because one series R and C at 1.25 GHz describes the unswitched pad node less well than the switched units. The minimum is shallow everywhere. At 3 mm codes 011 to 101 lie within 0.25 points, so a tester whose repeatability is worse than about 0.05 points will pick among neighbours, which costs at most a few tenths of a point.

## Bond range

The bank covers 0.8 to 3.6 nH at every corner: code 000 reads at most 279.7 fF (0.32 pF needed for 0.8 nH) and code 111 at least 1555 fF (1.44 pF needed for 3.6 nH) on the extracted macro (results table). On the model, whose record was made on the core with the schematic receiver, the procedure keeps the peak under 9.8 % over that whole range at every corner and crossing in `doc/model_record.md`, with the worst at 3.6 nH. Outside the range the macro still works but the peak grows. Below 0.8 nH the procedure stays at code 000 or 001. Code 000 matches a bond of about 0.69 nH (275.5 fF at tt is L/Z0^2 there), and shorter bonds see too much capacitance, but the peak stays near 2 % at tt and at 4 to 6 % at the other corners, where the termination error dominates. Above 3.6 nH code 111 is too little, and the peak rises by about 0.5 points for each 0.2 nH, to about 12 % at 4.5 nH and 13.5 % at 5 nH (model, tt and every case of the record).

At slow the termination reads about 54 ohm, and its settled reflection can tie with the bank's dip. With a 1.955 nH bond the procedure keeps code 011 (peak 5.21 %) where code 001 gives 6.57 %, but code 011's step less its settled level peaks at 7.68 % against 4.80 % for code 001, so the code chosen partly cancels the termination's error rather than the bond. The return loss at code 011 is 26.3 dB, well inside the 10 dB limit (`signoff sim signoff/faintpad.toml return_loss --corner slow --samples 0 --at bond_mm=1.955`, 2026-12-25, commit 9c2c94e). The termination trim of the plan, which comes after the pair, removes this case.

## Pad capacitance

Drawn and extracted at 0.6 V and 1.25 GHz (`pad_cap`, tt), the pad reads 57.5 fF against 205.2 fF for a solid Metal1 to TopMetal2 pad with the same opening, a ratio of 0.280. The kit's own bondpad PCell, drawn at its defaults (Metal3 to TopMetal2) with the same 64.2 um plates, reads 90.2 fF, so the pad is 0.638 of the pad an integrator would otherwise place. With the P+ plate and the N-well held at AC ground the same pad reads 63.2 fF, so the two series junctions save 5.7 fF and the patterned lower metals do the rest. The P+/N-well junction (about 3.4 pF) is far larger than the metal-to-plate capacitance, so it takes little part. The N-well/substrate junction is drawn as ddnwpsub in fp_corewell, with the area and perimeter that the layout script prints.

Of the macro's shunt capacitance at code 000 (275.5 fF at tt, at vterm, `bank_cv` in the CI run above), the pad takes 57.5 fF and the receiver's input 25.75 fF (`rx_input_cap`, extracted). The rest, about 192 fF, is the clamps, the seven bank units switched off, the termination and the pad-node wiring of the drawn core.

## ESD

The pad is designed for 2 kV HBM, a 1.33 A peak for about 150 ns through 1.5 kohm. The kit's own 2 kV ESD diodes (diodevss_2kv and diodevdd_2kv, drawn by its esd PCell) are the reference: each clamp's drain junction has at least their pad-side junction, and every forward and return path has at least the metal width and the cuts that their cells carry per ampere. No HBM or CDM rating is claimed from simulation, because the kit's models have no snapback; these rules stand in for one. The level is bounded by the pad node's budget: c000 must stay within 295 fF at every corner (320 fF less 15 fF for the termination trim's legs and 10 fF of margin). At 2 kV the pair reads 285.2 fF at slow (`pair_trim_1mm`, extracted pair, commit 83a67a4) and the macro 279.3 fF (`bank_cv`, extracted macro). With the bank's earlier 14 um switches the pair read 300.7 fF at 2 kV, and the level had been 1.75 kV.

The clamps are a grounded-gate NMOS to vss and a gate-tied PMOS to vdd, each a single 1.26 um finger of 0.13 um whose drain runs on as a 1.26 um by 27.78 um strip (35.00 um2, 58.08 um, 231 contacts), the shape of the kit's own strip. Each sits in a closed guard ring of four contact columns (P+ to vss round the NMOS, N+ in N-well to vdd round the PMOS). Metal2 runs along each strip over three Via1 columns, and the pad's TopMetal1 comes down to it through one Metal2 to TopMetal1 stack at the strip's top end.

`layout/measure_rules.py` draws nothing itself: it reads the kit's two cells as drawn by `make layout` and measures them with the same code as the macro. Per 1.33 A the kit's cells carry:

| path in the kit's cell | Metal1 | Metal2 | contacts | Via1 | junction |
|---|---|---|---|---|---|
| pad to diodevss_2kv's strip | 1.53 um | 3.56 um | 231 | 72 | 35.00 um2, 58.08 um |
| pad to diodevdd_2kv's strip | 1.80 um | 3.56 um | 231 | 72 | 35.00 um2, 58.08 um |
| ring to the vss or vdd pin | 1.56 um | 3.60 um | 606 | 144 | |

Metals and cuts that the kit's cells do not draw follow their highest one, scaled by the process specification's DC figures (SG13G2 Process Specification, section 2.15: Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, TopMetal2 16 mA/um; Cont 0.3 mA, Via1 to Via4 0.4 mA, TopVia1 1.4 mA, TopVia2 10 mA per cut). At 1.33 A the kit's cells run 375 mA/um in Metal2 and 18.5 mA per Via1 cut, about 190 and 46 times those DC figures. A stacked rail counts as one: a path may leave a metal wherever another carries it at its own width.

The forward paths of the macro and of both pads of the pair meet that rule at 2 kV (make layout, commit 83a67a4):

| forward path, pad to each drain | narrowest metal | cuts | junction |
|---|---|---|---|
| to the NMOS clamp | Metal1 1.80 um, Metal2 to Metal5 3.60 um, TopMetal1 8.00 um, TopMetal2 10.0 um | Cont 231, Via1 162, Via2 to Via4 91, TopVia1 21, TopVia2 12 | 35.00 um2, 58.08 um |
| to the PMOS clamp | the same | the same | the same |
| needed at 2 kV | Metal1 1.53 (NMOS) and 1.80 (PMOS), Metal2 to Metal5 3.56, TopMetal1 0.47 um | Cont 231, Via1 to Via4 72, TopVia1 21, TopVia2 3 | 35.00 um2, 58.08 um |

The returns meet the rule too. The NMOS clamp's runs from its ring through the core's vss vertical and the bank's stacked vss strap to the vss pin (Cont 851, at least 606; Metal1 2.50 um, at least 1.56). The PMOS clamp's runs from its ring through 294 Via1 onto the core's 3.6 um vdd vertical, 217 Via2 onto a 3.6 um Metal3 riser and up to a vdd pin on the top edge above the clamps (at least 3.60 um, 144 Via1 and 144 Via2), in faintpad and for each core of faintpad_pair. That pin, and not the right edge's, must reach the chip's vdd and its rail clamp by the shortest path: the receiver's 2 um rail to the right edge carries far less than the kit's cells.

A positive discharge to vss leaves through the PMOS clamp's drain diode into vdd and then through a rail clamp between vdd and vss, which the chip must provide beside the macro. It must carry the 1.33 A peak for 150 ns. Its clamping voltage adds whole to the pad's voltage, and the receiver's thin-oxide gates, behind their 50 ohm rppd and 2 um grounded-gate NMOS, see nearly all of it. The kit's documents that can be read on this machine (its README, model files and rule descriptions) state no gate-oxide breakdown or ESD voltage for the thin oxide, and its process specification and layout rules are PDF files that could not be searched here. The rail clamp must therefore hold vdd to vss, at 1.33 A, at least 2.8 V (the forward path and the return, estimated below) plus the PMOS clamp's forward drop under the thin oxide's limit that the integrator takes from the foundry. The kit's own rail clamp nmoscl_2 reads 28.0 V in its model, which has no snapback, so that figure cannot show whether it holds.

At 1.33 A (`esd_drop`, tt, commit 83a67a4, clamps extracted) the kit's models give the figures below. They are the models' own and no more: the MOS junction model turns linear above about 1 V, and the kit's diode models carry several ohm of series resistance.

| at 1.33 A | pad above vdd (positive) | pad below vss (negative) |
|---|---|---|
| clamp's drain diode, models | 20.3 V | 21.8 V |
| kit's 2 kV diode, models | 12.1 V | 8.8 V |
| forward path, hand estimate | 1.1 V | 1.1 V |
| return to the pin, hand estimate | 1.7 V | 4.0 V |
| kit's rail clamp nmoscl_2, models | 28.0 V | |

The path figures are estimates by hand from Magic's typical sheet and cut resistances in the kit's extraction rules (Metal2 to Metal5 88 mohm/sq, TopMetal1 18 mohm/sq, Via1 to Via4 9 ohm, TopVia1 2.2 ohm, TopVia2 1.1 ohm, Cont 17 ohm a cut) over the 1.75 kV drawing, because the project's extraction holds capacitance only, and are scaled to 1.33 A. The 2 kV drawing's longer strips and wider riser can only lower them. Most of each return is the long run to its pin: the Metal3 riser to the top edge (1.2 ohm) and the bank's vss strap (1.9 ohm).

The termination's path carries 4.54 mA by the process specification's current figures against its 4 mA signal peak. Clamp leakage at 85 C and 1.32 V is at most 0.0051 uA (`clamp_leak`, fast, commit 83a67a4, clamps extracted).

## Noise

The receiver's input-referred noise at the pad is an estimate from a small-signal .noise run of the whole macro as received (`rx_noise`: 3 mm bond, code 101, the source and the bond noiseless, the next stage as load), referred to the pad through the pad-to-output gain at each frequency. ngspice has no periodic noise analysis, and the receiver is a static CML stage, so the estimate holds for its bias point.

| corner | density at 1.25 GHz | rms, 1 MHz to 2.5 GHz | pad-to-output gain at 1.25 GHz | output rms |
|---|---|---|---|---|
| tt | 5.21 nV/sqrt(Hz) | 262 uV | 2.36 | 619 uV |
| slow | 4.30 nV/sqrt(Hz) | 216 uV | 2.64 | 652 uV |
| fast | 6.02 nV/sqrt(Hz) | 301 uV | 2.02 | 582 uV |

The figures are from `signoff sim signoff/faintpad.toml rx_noise --corner CORNER`, one run at each corner on 2026-12-25 (commit ba8324f), on the extracted macro with the drawn receiver and its cross-coupled pair. The band stops at the bit rate, the first null of the NRZ spectrum, and noise below 1 MHz only moves the offset over many bits. The cross-coupled pair adds its own noise and the narrower input pair has less gm, so the input-referred noise is about a quarter higher than the plain stage's (206 uV at tt). At 0.30 mV rms at worst against the 100 mV amplitude at the pad, the receiver's own noise is still far from limiting the link. The bench does not run in CI, because no row holds it.

## Plots

The plots are made by `make plots` (`doc/plots.py`) from `signoff sim` runs at tt on 2026-12-26 (the circuit of commit 97c9f25), on the extracted macro with the 2 kV clamps and the drawn receiver.

![reflected step, 1 mm](reflect_1mm.png)

![reflected step, 3 mm](reflect_3mm.png)

![return loss, 3 mm](return_loss_3mm.png)

![shunt capacitance](shunt_cap.png)

The link plot is the PRBS7 output eye at tt, slow and fast, from the `link_prbs7` runs named under PRBS7 eye (`make plots` runs them at the three corners).

![link](link.png)

## Differential pad pair

faintpad_pair places two pad cores, mirrored about one fp_rx that compares pad_p with pad_n, for a differential link. Each pad has its own 50 ohm termination to vterm and its own bank, so each pad is trimmed against its own bond. The pair is 385.0 x 95.9 um, and its pads are 235.0 um apart centre to centre.

| pin | type | direction | range | layer, place | use |
|---|---|---|---|---|---|
| pad_p, pad_n | analog | in | 0 V to vdd | TopMetal2 plates | bond pads, 60 x 60 um openings |
| vterm | analog | in | vdd - 0.2 V | Metal2, top edge | both terminations and the receiver reference |
| ibias | analog | in | 100 uA into the pin | Metal3, bottom edge | receiver bias |
| outp, outn | analog | out | about 0.92 V common mode at tt | Metal4, bottom edge | CML output, outp high when pad_p is above pad_n |
| code_p0 to code_p2 | digital | in | 0 V or vdd | Metal3, left edge | pad_p's bank code, code_p2 is the MSB |
| code_n0 to code_n2 | digital | in | 0 V or vdd | Metal3, right edge | pad_n's bank code, code_n2 is the MSB |
| vdd | supply | | 1.08 to 1.32 V | Metal3, bottom edge, and Metal3, top edge above each core | supply; the top-edge pins take the PMOS clamps' discharges |
| vss | ground | | 0 V | Metal2, bottom edge | ground and substrate |
| nwell_p, nwell_n | none | | | Metal1, top edge | the pads' N-wells; leave unconnected |

The pair's loader, fp_pair_loader, has the pins of fp_loader and one more, side. It holds one shadow register and one working code for each pad, both shadows 100 after reset.

| pin | direction | use |
|---|---|---|
| side | in | pad that a sweep trims (0 for pad_p), read on the edge where sweep mode begins |
| sdi, shift | in | serial load of six bits, code_p first, MSB first |
| commit | in | outside sweep mode stores both codes; in sweep mode stores the swept pad's working code alone |
| code_p[2:0], code_n[2:0] | out | bank codes |

From the edge where sweep mode begins to the edge where it ends, commit and strobe reach only the swept pad, and the other pad keeps its code. A commit on the edge where sweep mode begins therefore stores the swept pad's half of the shift register (code_p's three bits for pad_p, code_n's for pad_n) in that pad's shadow register alone, and a commit on the edge where it ends stores the swept pad's working code. The tester trims pad_p with side low and then pad_n with side high, each by the procedure above with the other pad's source resting at vterm, and then measures both pads once more. The routed pair loader has 156 cells in 2498.4 um^2 with the same input window as fp_loader (`pair_loader_flow`).

The pair's rows (pair_*) are in the results table above. At tt the trim picks 000 on each pad at 1 mm and 101 at 3 mm, the single pad's codes. The link rows load 101 on both pads. The unequal-bond case runs at ff, 1.08 V and 85 C, where `pair_trim_unequal` picks 000 for pad_p (1 mm) and 100 for pad_n (3 mm), and it loads those two codes. Its worst bit then reads 206.6 mV (`signoff sim signoff/faintpad.toml pair_link_unequal --corner fast --at vdd=1.08 --at vterm=0.88` on commit a313c42); the 205.7 mV in the results table was read with 000 and 101 loaded. The pair's LEF is made in the same way as the single macro's (see Layout), with its pins on the edges.

![faintpad_pair](faintpad_pair_layout.png)

## Layout

![faintpad](faintpad_layout.png)

The macro is drawn by the scripts under `layout/` (one file a block, `layout/draw_all.py` draws them all) and is clean in the kit's DRC, with its recommended pad rules, and in LVS. It is 237.37 um wide and 95.9 um high. The core sits at the lower left with the bank below the pad, the clamps and the termination to the pad's right, and the receiver at the lower right. The code inputs enter on Metal3 at the left edge, vterm, ibias and the clamps' vdd pin at the top edge, and the outputs and vdd leave at the right edge.

Keep out of the whole macro on every routing layer, Metal1 to TopMetal2, except where a pin meets the edge. The pad's lower metals are sparse on purpose, and a wire under the pad would add up to 150 fF at the pad and couple noise into it. The LEF abstract (`make lef`, written by `layout/write_lef.py`) obstructs the whole outline on those layers apart from one cut-out for each signal and supply pin. Such a pin is the part of its metal within 2 um of the edge, and the obstruction on the pin's own layer is cut back round it by that layer's spacing in the kit's technology LEF, taken for a wide neighbour over the cut-out's depth (0.22 um on Metal1, 0.24 um on Metal2 to Metal5, 1.64 um on TopMetal1, 2 um on TopMetal2). A router therefore reaches each pin across the edge and goes no further in. For example, vterm is a 1.0 x 2.24 um piece of Metal2 at the top edge, inside a 1.48 x 2.24 um opening in the Metal2 obstruction.

The bond pad belongs to the wire bond, not to a router. Its TopMetal2 plate is the pad pin, stays under the obstruction and carries the property connection "bond". The nwell pin exists only for simulation, stays under the obstruction and carries the property connection "open", and must be left unconnected. In OpenROAD the global and detailed routers reach every edge pin of both LEFs from an IO pin 40 um outside the macro, with no violation and no wire inside the outline beyond a pin's cut-out (`tests/test_lef_route.py` on commit 61c3f11).

The loader is not drawn with the macro. It goes through the kit's OpenROAD flow as a block of its own (`loader_flow`): 70 cells of sg13g2_stdcell in 1146.7 um^2, hold buffers included, on a 100 um square core, which the flow's power ring needs, routed with no violation.
