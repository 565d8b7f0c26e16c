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
                    │ d                                          ▲
                    └────────────► tabrel_control (SystemVerilog) ┘
                                     clk rst_n gain osr shunt ─► code ready ovr

 electrode: we ── Cdl 100 pF ∥ Rct 100 Mohm ∥ Ifaradaic ── Rs 10 kohm ── counter-electrode drive
```

| Block | File | Contents |
|---|---|---|
| tabrel_integrator | `spice/tabrel_integrator.spice` | Telescopic-cascode inverting amplifier, C1 and C2 (1 pF cap_cmim each), compensated auto-zero switch, plate switches |
| tabrel_comparator | `spice/tabrel_comparator.spice` | Preamplifier, strobed regenerative latch, SR output latch on dvdd |
| tabrel_dac | `spice/tabrel_dac.spice` | Reference mirrors, ±Iref sources with cascodes, 6-bit trims, steering switches, WE reset switch |
| tabrel_bias | `spice/tabrel_bias.spice` | Cascode mirrors from vn for the integrator and the comparator |
| tabrel_clkdrv | `spice/tabrel_clkdrv.spice` | Seven level shifters with true and complement outputs, break-before-make delays, reset state while dvdd is absent |
| tabrel_control | `rtl/tabrel_control.sv` | Phases, decimator, code, ready and ovr |

`spice/tabrel_channel.spice` wires the five analog blocks. The phase sequence is in `doc/timing.rst`.

## Results

Every figure below comes from the schematic (transistors with estimated wire loads), simulated in ngspice at the typical corner (tt, 3.3 V, 1.2 V, 27 C). Where the control acts, it is co-simulated in Icarus, and the power bench runs it as kit cells. The clean-clone `signoff run` gave the same figures and met the measured rows at ss_cold and ff_hot as well (power is judged at tt only). Each names the `signoff sim signoff/tabrel.toml BENCH --corner tt` run that made it. Mismatch, the crossings of the corners, the drawn core and the model are not in these figures yet.

| Row | Limit | tt | Run |
|---|---|---|---|
| function_typical | ±3 codes | 0.875 codes (codes 8, 32 and 56 against 7.875, 31.5 and 55.125) | function |
| gain_modulation | ±2 codes | 0 codes (56 at G=1 and at G=4) | gainmod |
| offset_untrimmable | ±1 nA | 0.269 nA | shunted |
| noise (estimate from .noise) | ≤ 1 pA/√Hz | 0.287 pA/√Hz | noise |
| noise_stretch (estimate from .noise) | ≤ 0.5 pA/√Hz | 0.287 pA/√Hz | noise |
| power | ≤ 35 µW | 20.2 µW (15.7 from avdd, 4.4 from dvdd) | power |
| stability_integrate | ≥ 60° | 114.0°, loop unity gain at 70.4 kHz | stability |
| stability_autozero | ≥ 60° | 75.6°, amplifier DC gain 92.1 dB at its trip point | stability |
| startup | ≤ 50 µs | 16.2 µs, WE within 1.4 mV of vref once avdd is up | startup |
| offset_trimmed, gain_error_trimmed | ±4 codes, ±2% | not built; untrimmed, -0.5 codes and +0.92% (codes 31, 127 and 224) | trim |
| model_agreement | ±2 codes | not built | |
| logic_bench, logic_reset | 0 | not built | |
| flow_setup_slack, flow_hold_slack, flow_drc, flow_antenna | ≥ 0 ns, 0 | not built | |

Rows that are not met, and parts that are not built yet, are listed in `signoff/pending` with their reasons.

## Setting up and running

The project needs, on the PATH: `signoff` (the project's sign-off command), ngspice 45 with XSPICE and its Icarus bridge, Icarus Verilog, Yosys with `read_slang`, GNU Make and Python 3 with pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`.

```
make convert    # one conversion of -150, 0 and +150 nA at the typical corner; prints the codes
make test       # unit tests, then signoff run on signoff/tabrel.toml, whole
```

`.ci/run` installs what CI needs and runs `make test`. The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Repository

| Path | Contents |
|---|---|
| `spice/` | Block subcircuits and the channel |
| `rtl/` | Conversion control |
| `bench/` | Channel benches, block benches (`bench/block/`), the co-simulation bank and the phase-table bench |
| `tabrel/` | Ideal-code formula, code reader and the kit-cell netlister |
| `signoff/` | Sign-off configuration, the locked limits' copy and the pending list |
| `tests/` | Unit tests and their cases |
| `doc/` | Design review, design failures, phase timing and CPU time |
