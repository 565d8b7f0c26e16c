# Tabrel

Tabrel is one potentiostat channel for an implantable neurochemical-sensing chip, built as a hard macro on IHP SG13G2. It holds the working electrode (WE) at the virtual ground of a current integrator and converts the redox current, full scale ±200 nA, with a current-mode first-order incremental delta-sigma modulator. The 1-bit switched-current DAC feeds the integrating node for one clock cycle in every G and steers to a shunt at vref otherwise, so the range is set by duty cycle (gain modulation) and not by scaling the reference. A conversion lasts G·OSR cycles of the 2 MHz clock, and the ideal code is (OSR-1)/2·(1 + G·Iin/Iref).

The analog blocks run on sg13_hv devices at 3.0 to 3.6 V, the logic on sg13g2_stdcell at 1.08 to 1.32 V, from 0 to 70 C.

## Block diagram

```
          avdd                                                       dvdd
 iref ─► tabrel_dac ──── vn ───► tabrel_bias ── ibamp, ibcmp
         │ ±Iref sources, 6-bit trims, steering and WE reset switches
         │         ▲ up dn rstwe                 trim_p[5:0] trim_n[5:0]
 we ─────┴──► tabrel_integrator (amplifier, C1, C2, auto-zero) ◄── az rstp int
                    │ vout                                       ▲
                    ▼                                            │
              tabrel_comparator ◄── stb ────────────────── tabrel_clkdrv (1.2 V to 3.3 V)
              tabrel_window ◄── int                              ▲
                    │ d, over                                    │
                    └────────────► tabrel_control (SystemVerilog) ┘
                                     clk rst_n gain osr shunt ─► code ready ovr

 electrode: we ── Cdl 100 pF ∥ Rct 100 Mohm ∥ Ifaradaic ── Rs 10 kohm ── counter-electrode drive
```

| Block | File | Contents |
|---|---|---|
| tabrel_integrator | `spice/tabrel_integrator.spice` | Telescopic-cascode amplifier less its input device, C1 (1 pF cap_cmim), plate switches |
| tabrel_comparator | `spice/tabrel_comparator.spice` | Preamplifier, strobed regenerative latch, one isolating inverter, latch on dvdd set by PMOS pull-ups through avdd-gated NMOS |
| tabrel_window | `spice/tabrel_window.spice` | Continuous-time window detector on vout at about vmid ± 350 mV, enabled while integrating, and the latch that closes the WE reset switch as it trips |
| tabrel_dac | `spice/tabrel_dac.spice`, `layout/tabrel_dac.py` | Drawn core: reference mirrors, ±Iref sources with cascodes, 6-bit trims, steering switches, WE reset switch, amplifier input device, C2 and the auto-zero switch |
| tabrel_bias | `spice/tabrel_bias.spice` | Cascode mirrors from vn for the integrator and the comparator |
| tabrel_clkdrv | `spice/tabrel_clkdrv.spice` | Seven level shifters with true and complement outputs, break-before-make delays, reset state while dvdd is absent |
| tabrel_control | `rtl/tabrel_control.sv` | Phases, decimator, code, ready, ovr and the WE hold after an overload |

The comparator, bias, window detector and clock driver also have first drawn cuts (`layout/CELL.py`), each checked on its own by `signoff/CELL.toml` with DRC, LVS and one row on the extracted cell. The channel still simulates those four from their schematics, and `make test` runs none of their configurations (`doc/design_review.rst`, R73 and R74).

`spice/tabrel_channel.spice` wires the six analog blocks. The drawn core is simulated from a reduction of Magic's extracted netlist (`make extracted`, `tabrel/reduce.py`): parallel strips and resistor segments merged, capacitors under 0.1 fF moved to ground except those on g, we, vout and x. Each Newton iteration of the channel then costs 4% more than with the schematic core, against 44% with Magic's netlist (`doc/cpu_time.rst`). The phase sequence is in `doc/timing.rst`.

## Pins

| Pin | Direction | Supply | Meaning |
|---|---|---|---|
| we | analog | avdd | Working electrode, held at vref by the integrator |
| vref | in | avdd | Electrode potential, the reset level of WE and the DAC shunt: 1.5 V nominal, 1.2 to 1.8 V |
| vmid | in | avdd | Reset level of vout and the comparator threshold, 1.65 V |
| iref | in | avdd | 200 nA reference current, sunk by the macro |
| trim_p[5:0], trim_n[5:0] | in | avdd | Static trim codes of the +Iref and -Iref arrays; 32 is mid-scale |
| clk | in | dvdd | 2 MHz clock |
| rst_n | in | dvdd | Reset, active low |
| gain[7:0] | in | dvdd | G - 1, so G runs from 1 to 256 |
| osr[7:0] | in | dvdd | OSR - 1; OSR below 4 gives no code |
| shunt | in | dvdd | Holds the DAC on the shunt for the whole conversion (untrimmable-offset test) |
| code[7:0] | out | dvdd | Number of decisions of 1 in the last conversion (a 1 when vout is below vmid) |
| ready | out | dvdd | One-cycle strobe when code and ovr are updated, two cycles after the conversion ends |
| ovr | out | dvdd | The last conversion was out of range: vout left the window while integrating, or a short hold after an overload came before it; WE is held on vref to the end of an overloaded conversion |
| avdd, dvdd, vss | supply | | 3.0 to 3.6 V, 1.08 to 1.32 V, and the one ground of both |

Positive input current flows out of the electrode into `we` and raises the code.

## Results

The datasheet, `doc/datasheet.rst`, gives every result with its limit, margin and run, the offset and gain before and after trim, and the main curves. The table below is written from the same run by `python3 -m tabrel.datasheet`, from the spec folders that `signoff run` leaves in `build/signoff/`. In every bench `tabrel_dac` is simulated extracted from its layout (capacitance only). The integrator, comparator, bias and clock driver are simulated as schematics with estimated wire loads, and the control runs in Icarus (as kit cells in the power bench). All runs use `method=gear reltol=1e-4 chgtol=5e-14` with the KLU matrix solver, except the stability, noise and DAC block decks, which take Sparse 1.3 for their nodesets and noise analyses.

<!-- results: written by python3 -m tabrel.datasheet -->
Figures from the clean-clone .ci/run of 25 December 2026 on commit fff5ace (5,474 s, SIGNOFF PASS for both configurations).

| Row | Limit | tt | ss_cold | ff_hot | 5 samples at tt | Worst margin | Simulated on |
|---|---|---|---|---|---|---|---|
| offset_trimmed | ±4 codes | 0.5 | 0.5 | -0.5 |   | 3.5 | transistors, extracted core |
| offset_trimmed_mismatch | ±4 codes |   |   |   | -0.5 to 0.5 | 3.5 | transistors, extracted core |
| gain_error_trimmed | ±2 % | 0.3922 | 0.3922 | 0.3922 |   | 1.608 | transistors, extracted core |
| gain_error_trimmed_mismatch | ±2 % |   |   |   | -0.1307 to 0.915 | 1.085 | transistors, extracted core |
| offset_untrimmable | ±1 nA | 0.4907 | 0.3961 | 0.6359 |   | 0.3641 | transistors, extracted core |
| gain_modulation | ±2 codes | 0 | 0 | 0 |   | 2 | transistors, extracted core |
| noise | ≤ 1 pA/rtHz | 0.285 | 0.2762 | 0.2968 |   | 0.7032 | transistors, extracted core |
| noise_stretch (stretch) | ≤ 0.5 pA/rtHz | 0.285 | 0.2762 | 0.2968 |   | 0.2032 | transistors, extracted core |
| power | ≤ 35 uW | 28.21 |   |   |   | 6.792 | transistors, extracted core |
| function_typical | ±3 codes | 0.875 |   |   |   | 2.125 | transistors, extracted core |
| function | ±3 codes | 0.875 | 0.875 | 0.875 |   | 2.125 | transistors, extracted core |
| stability_integrate | ≥ 60 deg | 116.8 | 119.9 | 112.8 |   | 52.78 | transistors, extracted core |
| stability_autozero | ≥ 60 deg | 74.76 | 75.06 | 74.99 |   | 14.76 | transistors, extracted core |
| startup | ≤ 50 us | 35.57 | 36.58 | 35.37 |   | 13.42 | transistors, extracted core |
| model_agreement | ±2 codes | 0 | -1 | -1 |   | 1 | model against transistors, extracted core |
| logic_bench | ≤ 0 | 0 |   |   |   | 0 | RTL and model |
| logic_reset | ≤ 0 | 0 |   |   |   | 0 | RTL |
| flow_setup_slack | ≥ 0 ns | 123.4 |   |   |   | 123.4 | routed control |
| flow_hold_slack | ≥ 0 ns | 0.1919 |   |   |   | 0.1919 | routed control |
| flow_drc | ≤ 0 | 0 |   |   |   | 0 | routed control |
| flow_antenna | ≤ 0 | 0 |   |   |   | 0 | routed control |
| stops_plus | ≤ 0 runs | 0 |   |   |   | 0 | transistors, extracted core |
| stops_vref | ≤ 0 runs | 0 |   |   |   | 0 | transistors, extracted core |
| range_end_flags | ≤ 0 conversions |   |   |   |   | 0 | transistors, extracted core |
| range_end_codes | ±3 codes |   |   |   |   | 2 | transistors, extracted core |
| overload_hold_flag | ≤ 0 conversions | 0 | 0 | 0 |   | 0 | transistors, extracted core |
| overload_hold_next_flag | ≤ 0 conversions | 0 | 0 | 0 |   | 0 | transistors, extracted core |
| overload_hold_next | ≤ 2 codes | 0.5 | 0.5 | 0.5 |   | 1.5 | transistors, extracted core |
| overload_hold_electrode | ≤ 50 mV | 3.504 | 3.511 | 3.503 |   | 46.49 | transistors, extracted core |
| overload_flag_short | ≤ 0 conversions | 0 | 0 | 0 |   | 0 | transistors, extracted core |
| overload_flag | ≤ 0 conversions | 0 | 0 | 0 |   | 0 | transistors, extracted core |
| overload_flag_gain | ≤ 0 conversions | 0 | 0 | 0 |   | 0 | transistors, extracted core |
| overload_false_flag | ≤ 0 conversions | 0 | 0 | 0 |   | 0 | transistors, extracted core |
| overload_next | ≤ 2 codes | 0 | 0 | 0 |   | 2 | transistors, extracted core |
| overload_next_gain | ≤ 2 codes | 0 | 0 | 0.5 |   | 1.5 | transistors, extracted core |
| overload_electrode | ≤ 50 mV | 3.177 | 3.153 | 3.29 |   | 46.71 | transistors, extracted core |
| overload_electrode_gain | ≤ 50 mV | 1.315 | 1.235 | 1.415 |   | 48.59 | transistors, extracted core |
| supply_dvdd_alone | ≤ 5 uA | 0.06602 | 0.007867 | 1.938 |   | 3.062 | transistors, extracted core |
| supply_avdd_alone | ≤ 10 uA | 5.324 | 5.353 | 5.289 |   | 4.647 | transistors, extracted core |
| window_trip_high | 250 to 450 mV | 352.7 | 383.6 | 324.1 |   | 66.42 | window block, schematic |
| window_trip_low | -450 to -250 mV | -353.4 | -384.6 | -324.3 |   | 65.37 | window block, schematic |
| window_trip_high_mismatch | 250 to 450 mV |   |   |   | 332.4 to 362.9 | 82.42 | window block, schematic |
| window_trip_low_mismatch | -450 to -250 mV |   |   |   | -356.6 to -349 | 93.44 | window block, schematic |
| window_false_trips | ≤ 0 trips | 0 | 0 | 0 |   | 0 | window block, schematic |
| swing_high | ≤ 250 mV | 65.13 | 66.57 | 99.05 |   | 151 | transistors, extracted core |
| swing_low | ≥ -250 mV | -174.4 | -159.9 | -189.2 |   | 60.8 | transistors, extracted core |
| swing_trips | ≤ 0 trips | 0 | 0 | 0 |   | 0 | transistors, extracted core |
| swing_flags | ≤ 0 conversions | 0 | 0 | 0 |   | 0 | transistors, extracted core |
| overload_clamp_electrode | ≤ 50 mV | 14.68 | 15.29 | 14.61 |   | 34.71 | transistors, extracted core |
| overload_clamp_flag | ≤ 0 conversions | 0 | 0 | 0 |   | 0 | transistors, extracted core |
| window_clamp_missed | ≤ 0 events | 0 | 0 | 0 |   | 0 | window block, schematic |
| window_clamp_dropped | ≤ 0 events | 0 | 0 | 0 |   | 0 | window block, schematic |
| window_clamp_stuck | ≤ 0 events | 0 | 0 | 0 |   | 0 | window block, schematic |
| window_flag_dropped | ≤ 0 events | 0 | 0 | 0 |   | 0 | window block, schematic |
| window_false_clamps | ≤ 0 events | 0 | 0 | 0 |   | 0 | window block, schematic |
| window_switch_pass | ≤ 0 events | 0 | 0 | 0 |   | 0 | window block, schematic |
| trim_step_monotonic | ≥ 0 LSB |   |   |   | 0.4642 to 0.8564 | 0.4642 | DAC block, extracted core |
| dac_imbalance | ±6 % | 0.001904 | 2.2e-05 | 0.02475 |   | 5.975 | DAC block, extracted core |
| trim_reach_low | ≤ -8 % | -8.319 | -8.25 | -8.257 |   | 0.2498 | DAC block, extracted core |
| trim_reach_high | ≥ 7.75 % | 8.05 | 7.982 | 7.995 |   | 0.2323 | DAC block, extracted core |
| trim_step_mean_high | ≤ 0.275 % | 0.2601 | 0.2614 | 0.2631 |   | 0.01191 | DAC block, extracted core |
| trim_step_mean_low | ≥ 0.225 % | 0.2598 | 0.2577 | 0.258 |   | 0.03265 | DAC block, extracted core |
| amplifier_dc_gain | ≥ 80 dB | 91.5 | 92.78 | 83.18 |   | 3.182 | transistors, extracted core |
| amplifier_swing_low | ≥ 0 mV | 141.9 | 138.2 | 147.7 |   | 138.2 | transistors, extracted core |
| amplifier_swing_high | ≥ 0 mV | 141.3 | 118.1 | 147.2 |   | 118.1 | transistors, extracted core |
| release_charge | ±0.5 fC | 0.06939 | 0.1326 | -0.01091 |   | 0.3674 | extracted tabrel_dac alone |

Offset and gain before and after trim:

| Corner or sample | Offset before, model (codes) | Gain error before, model | trim_p, trim_n | Offset after, transistors (codes) | Gain error after, transistors | Model less transistors after trim |
|---|---|---|---|---|---|---|
| tt | -0.03 | -0.03% | 32, 32 | +0.5 (-0.47) | +0.39% (-0.08%) | +0.70 nA, +0.05% |
| ss_cold | -0.05 | -0.03% | 32, 32 | +0.5 (-0.42) | +0.39% (-0.11%) |   |
| ff_hot | -0.04 | -0.04% | 32, 32 | -0.5 (-0.39) | +0.39% (-0.13%) |   |
| tt, sample 1 | -0.16 | +0.05% | 33, 32 | -0.5 (-0.43) | -0.13% (-0.16%) | +0.69 nA, +0.08% |
| tt, sample 2 | -0.26 | +0.09% | 33, 32 | +0.5 (-0.50) | +0.39% (-0.12%) | +0.66 nA, +0.07% |
| tt, sample 3 | -0.10 | -0.09% | 33, 32 | +0.5 (-0.44) | +0.39% (-0.28%) | +0.78 nA, +0.07% |
| tt, sample 4 | +0.10 | -0.65% | 30, 31 | +0.5 (-0.27) | +0.39% (-0.33%) | +0.49 nA, +0.21% |
| tt, sample 5 | -0.30 | +0.30% | 34, 32 | +0.5 (-0.24) | +0.92% (-0.01%) | +0.44 nA, +0.05% |
<!-- end of results -->

The table above holds every row, the window, swing, negative-end, short-conversion, long-hold, clamp, stop and supply rows among them. The negative-end rows convert -200, -190 and -180 nA at G=1, OSR=16 and OSR=64, each after a conversion at the same input, with the benches' 10 kohm, 100 pF electrode. The datasheet's limits of use give the flag's bounds beyond full scale, and a faster electrode (3 kohm, 30 pF) with which -190 nA at OSR=16 is still flagged at ff_hot.

The planted faults are `[[fault]]` entries of the two configurations, each run by `signoff run` on a patched copy of the project:

| Fault | Patch | Row that catches it |
|---|---|---|
| Trim bit 5 of the +Iref array with the 40 um length of the main source (moves the DAC current that the model takes) | `tests/faults/trim_leg_length.patch` | dac_imbalance |
| Load cascode gate tied to the load's own bias | `tests/faults/cascode_bias.patch` | amplifier_swing_low |
| WE hold taken from the overload flag as it stood before the edge, one cycle after the trip is counted | `tests/faults/hold_late.patch` | logic_bench |
| az routed under the g strap without azb | `tests/faults/az_unpaired.patch` | release_charge (`signoff/tabrel_dac.toml`) |

The drawn `tabrel_dac` (layout script `layout/tabrel_dac.py`, 61,638 µm²) passes signoff's DRC and LVS. From `signoff extract`, az couples 0.017 fF and azb 0.029 fF into the amplifier gate.

![tabrel_dac layout](doc/tabrel_dac_layout.png)

Records outside CI are kept in `doc/records.rst` (on the model: transfer curve, range against G, electrode and history), `doc/trim.rst` (the trim search, and its run on transistors), `doc/crossings.rst` (block benches beyond the three corners) and `doc/cpu_time.rst`. Rows that are not met, and parts that are not built yet, are listed in `signoff/pending` with their reasons.

## Setting up and running

The project needs, on the PATH: `signoff` (the project's sign-off command), ngspice 45 with XSPICE and its Icarus bridge, Icarus Verilog, Verilator 5, Yosys with `read_slang`, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, KLayout with the PDK's PCells, GNU Make and Python 3.11 with pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`. `make plots` also needs matplotlib.

```
make convert    # one conversion of -150, 0 and +150 nA at the typical corner; prints the codes
signoff sim signoff/tabrel.toml conversion --corner tt --at conversion_input=-190n --at conversion_osr=16   # one input at a chosen G and OSR, twice after a short conversion; codes, flags and swing
make layout     # the drawn tabrel_dac, build/layout/tabrel_dac.gds
make blocks-signoff   # first drawn cuts of the comparator, bias, window detector and clock driver, each through its own configuration (signoff/CELL.toml)
make model      # the channel model under the control, in Icarus and in Verilator
make test       # signoff run on signoff/tabrel.toml with the unit tests beside it (their output after it), then on signoff/tabrel_dac.toml
make unit       # the unit tests alone
make records    # records on the model at tt, kept in doc/records/
make trim-transistors   # the trim search on transistors at tt (89 minutes on 8 cores, alone, on 985c384)
signoff sim signoff/tabrel.toml stop_sweep --corner tt   # 2,592 comparator decisions over inputs, G and vref, counted in runs that stop (about 70 minutes)
make plots      # the layout picture and the records' plots, from the built GDS and a signoff run
```

`.ci/run` installs what CI needs and runs `make test`. The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Repository

| Path | Contents |
|---|---|
| `spice/` | Block subcircuits and the channel |
| `rtl/` | Conversion control |
| `model/` | Real-number model of the channel and the bench that runs it under the control |
| `flow/` | Configuration and constraints of the OpenROAD flow of the control |
| `layout/` | KLayout scripts that draw `tabrel_dac` with the kit's PCells and picture it |
| `bench/` | Channel benches, block benches (`bench/block/`), the model's decks (`bench/model/`), the logic benches (`bench/logic/`) and the co-simulation bank |
| `tabrel/` | Ideal-code formula, code reader, kit-cell netlister, model characterisation, trim search, command benches (trim, model, logic, flow, records) and the datasheet tables and plots |
| `signoff/` | Sign-off configuration, the locked limits' copy and the pending list |
| `tests/` | Unit tests, their cases, and the planted faults (`tests/faults/`) |
| `doc/` | Datasheet, design review, design failures, trim, records, crossings, phase timing, CPU time and the plots |
