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
| tabrel_integrator | `spice/tabrel_integrator.spice` | Telescopic-cascode amplifier less its input device, C1 (1 pF cap_cmim), plate switches |
| tabrel_comparator | `spice/tabrel_comparator.spice` | Preamplifier, strobed regenerative latch, SR output latch on dvdd |
| tabrel_dac | `spice/tabrel_dac.spice`, `layout/tabrel_dac.py` | Drawn core: reference mirrors, ±Iref sources with cascodes, 6-bit trims, steering switches, WE reset switch, amplifier input device, C2 and the auto-zero switch |
| tabrel_bias | `spice/tabrel_bias.spice` | Cascode mirrors from vn for the integrator and the comparator |
| tabrel_clkdrv | `spice/tabrel_clkdrv.spice` | Seven level shifters with true and complement outputs, break-before-make delays, reset state while dvdd is absent |
| tabrel_control | `rtl/tabrel_control.sv` | Phases, decimator, code, ready and ovr |

`spice/tabrel_channel.spice` wires the five analog blocks. The phase sequence is in `doc/timing.rst`.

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
| ready | out | dvdd | One-cycle strobe when code is updated |
| ovr | out | dvdd | The last code was 0 or OSR - 1 |
| avdd, dvdd, vss | supply | | 3.0 to 3.6 V, 1.08 to 1.32 V, and the one ground of both |

Positive input current flows out of the electrode into `we` and raises the code.

## Results

Every figure in the table comes from the last clean-clone `.ci/run` of 22 December 2026 (4,057 s, both configurations SIGNOFF OPEN and PASS as listed in `signoff/pending`), which ran `signoff run signoff/tabrel.toml` and `signoff run signoff/tabrel_dac.toml` whole. In every bench `tabrel_dac` is simulated extracted from its layout (capacitance only); the integrator, comparator, bias and clock driver are simulated as schematics with estimated wire loads, and the control runs in Icarus (as kit cells in the power bench). All runs use `method=gear reltol=1e-4 chgtol=5e-14`.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| function (worst code error of -150, 0, +150 nA, G=1, OSR=64) | ±3 codes | 0.875 | 0.875 | 0.875 | function |
| gain_modulation | ±2 codes | 0 | 0 | 0 | gainmod |
| offset_untrimmable | ±1 nA | 0.364 nA | 0.307 nA | 0.476 nA | shunted |
| noise at 1 kHz, estimate from .noise | ≤ 1 pA/√Hz | 0.284 | 0.275 | 0.296 | noise |
| stability_integrate | ≥ 60° | 116.6° | 119.7° | 112.6° | stability |
| stability_autozero | ≥ 60° | 74.8° | 75.1° | 75.0° | stability |
| power | ≤ 35 µW | 22.6 µW | | | power (typical corner only) |
| startup, worst of three supply orders | ≤ 50 µs | 26.8 µs | 27.3 µs | 27.1 µs | startup |
| release_charge of `tabrel_dac` (own row) | ±0.5 fC | 0.088 fC | 0.052 fC | 0.116 fC | release, `signoff/tabrel_dac.toml` |
| trim_step_monotonic (own row), 5 samples at tt | > 0 LSB | 0.468 to 0.944 LSB | | | blk_dac |
| offset_trimmed, gain_error_trimmed | ±4 codes, ±2% | not built | | | trim |

The function codes were 8, 32 and 56 at every corner, and both gain-modulation conversions read 56. Power at tt is 18.0 µW analog and 4.5 µW logic. The amplifier's DC gain was 91.5, 92.8 and 83.3 dB at tt, ss_cold and ff_hot.

Untrimmed, with both trims at 32 (trim bench, the same run; samples 1 and 4 reran one and two stalled conversions at the default charge tolerance):

| Corner or sample | Codes at -150, 0, +150 nA | Offset, codes (residue-corrected) | Gain error (residue-corrected) | +Iref - -Iref | Trim range in hand |
|---|---|---|---|---|---|
| tt | 31, 127, 225 | -0.5 (-0.43) | +1.44% (+0.54%) | +0.002% | 7.14% |
| ss_cold | 31, 127, 225 | -0.5 (-0.45) | +1.44% (+0.64%) | +0.000% | 7.06% |
| ff_hot | 32, 128, 225 | +0.5 (-0.35) | +0.92% (+0.44%) | +0.019% | 7.24% |
| tt, samples 1 to 5 | 31 to 32, 127 to 128, 224 to 225 | -0.5 to +0.5 (-0.89 to -0.07) | +0.92 to +1.44% (+0.25 to +0.66%) | -0.67 to +0.54% | at least 6.85% |

The untrimmable parts at the five tt samples, from `signoff sim` runs with those rows given five samples: the shunted offset was 0.350 to 0.376 nA (limit 1 nA), WE leakage -0.13 to +0.11 pA (budget 50 pA), and the comparator's input offset -9.8 to +14.3 mV (`blk_comparator_offset`, 1.5 mV steps). A comparator offset moves the integrator's final level, so it moves the code by the offset times C1 over the 200 fC of one LSB: 0.07 codes at 14 mV.

The drawn `tabrel_dac` (layout script `layout/tabrel_dac.py`, 61,638 µm²) passes signoff's DRC and LVS, and the planted layout fault (az routed under the g strap without azb) moves its release charge to -5.4 to -6.4 fC at the three corners, where the row catches it. From `signoff extract`, az couples 0.017 fF and azb 0.029 fF into the amplifier gate.

![tabrel_dac layout](doc/tabrel_dac_layout.png)

Records outside the rows, each from `signoff sim signoff/tabrel.toml BENCH`:

- Electrode (tt, schematic core): an OSR=64 code at +150 nA moves from 55 to 58 over Rs of 2 to 30 kohm and Cdl of 30 to 300 pF.
- History (tt, schematic core): after an input step from -150 to +150 nA the next code is 1 below the settled one. After a +300 nA conversion (1.8 pC left on Cdl) the next three read +2, +2 and +1 codes off with `ovr` low, so the two conversions that follow one with `ovr` set must be discarded.
- Boundary (extracted core, G=1, OSR=4 back to back): WE dips by 119, 104 and 131 mV and rises by 19, 14 and 27 mV across Rs at conversion boundaries (tt, ss_cold, ff_hot), while the potential across Cdl moves by at most 2.7 mV.
- WE leakage (blk_leakage, extracted core): 0.013 pA at tt, -0.014 pA at ss_cold and 5.5 pA at ff_hot, against 50 pA in the charge budget.
- Crossings of process, supply and temperature beyond the three corners are recorded in `doc/crossings.rst`; no block stopped working there.

Rows that are not met, and parts that are not built yet, are listed in `signoff/pending` with their reasons.

## Setting up and running

The project needs, on the PATH: `signoff` (the project's sign-off command), ngspice 45 with XSPICE and its Icarus bridge, Icarus Verilog, Yosys with `read_slang`, KLayout with the PDK's PCells, GNU Make and Python 3 with pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`.

```
make convert    # one conversion of -150, 0 and +150 nA at the typical corner; prints the codes
make layout     # the drawn tabrel_dac, build/layout/tabrel_dac.gds
make plots      # the layout picture doc/tabrel_dac_layout.png, from the built GDS
make test       # unit tests, then signoff run on signoff/tabrel.toml and signoff/tabrel_dac.toml, whole
```

`.ci/run` installs what CI needs and runs `make test`. The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Repository

| Path | Contents |
|---|---|
| `spice/` | Block subcircuits and the channel |
| `rtl/` | Conversion control |
| `layout/` | KLayout scripts that draw `tabrel_dac` with the kit's PCells and picture it |
| `bench/` | Channel benches, block benches (`bench/block/`), the co-simulation bank and the phase-table bench |
| `tabrel/` | Ideal-code formula, code reader and the kit-cell netlister |
| `signoff/` | Sign-off configuration, the locked limits' copy and the pending list |
| `tests/` | Unit tests, their cases, and the planted faults (`tests/faults/`) |
| `doc/` | Design review, design failures, crossings, phase timing, CPU time and the layout picture |
